* The bench's first operating point, by gmin stepping from nothing, with VDD
* read into ss_vdd_v. Its VCORE, IN and OUT become the .nodeset values of
* first_op.spice, so every later operating point converges directly. The reset
* that applies them keeps the mismatch sample but drops the save list.
save v(vdd) v(vcore) v(in) v(out)
op
let ss_vdd = v(vdd)
set ss_vdd_v = "$&ss_vdd"
let first_vcore = v(vcore)
let first_in = v(in)
let first_out = v(out)
alterparam first_vcore_v = $&first_vcore
alterparam first_in_v = $&first_in
alterparam first_out_v = $&first_out
reset
