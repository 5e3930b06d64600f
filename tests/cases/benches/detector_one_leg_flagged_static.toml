# A 1 mS leak on stage 8's tail at pol 0's operating point alone: FLAG is set before that leg's
# ramp, which counts as a false flag and gives no excursion for the leg; pol 1 still gives one.
bench = "detector"
replace = [["\n  op\n", "\n  if $p = 0\n    alter @vg[pwl] = [ 0 1m 1 1m ]\n  end\n  op\n"]]
says = "FLAG is set with no leak (pol 0): a false flag, and no excursion for this leg"
name = "false_flags"
figure = 1
