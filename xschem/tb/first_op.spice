* starting guesses of every operating point after the first, set by first_op.ctl
.param first_vcore_v=0 first_in_v=0 first_out_v=0
.nodeset v(vcore)={first_vcore_v} v(in)={first_in_v} v(out)={first_out_v}
