# Stage 8's tail leak at 0.9 times the leak that set FLAG on the ramp, applied 1 ns into the
# stream: FLAG must stay low to the stream's end.
bench = "detector"
replace = [
  ["* (1 - {data})", ""],
  ["set tstream = 63.5n", "set tstream = 63.5n\nlet x = 0.9 * $gflag\nset gpos = \"$&x\"\nalter @vg[pwl] = [ 0 0 1n 0 1.01n $gpos 1u $gpos ]"],
]
says = "FLAG at its end: 0"
name = "false_flags"
figure = 0
