# Stage 8's tail leak at 1.1 times the leak that set FLAG on the ramp, applied 1 ns into the
# stream: FLAG must rise before the stream ends, so false_flags counts it.
bench = "detector"
replace = [
  ["* (1 - {data})", ""],
  ["set tstream = 63.5n", "set tstream = 63.5n\nlet x = 1.1 * $gflag\nset gpos = \"$&x\"\nalter @vg[pwl] = [ 0 0 1n 0 1.01n $gpos 1u $gpos ]"],
]
says = "FLAG at its end: 1"
name = "false_flags"
at_least = 1
