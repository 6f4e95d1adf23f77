# One M_GF finger in an isolated p-well: deep nwell under an nwell ring, the
# kit's generator for the device, a p-tap beside it. Extracted and checked in
# the working directory. Run by doc/runs/isolbox/run.sh:
#   magic -dnull -noconsole -rcfile $MAGICRC nmos_in_dnwell.tcl

proc label_on_metal1 {name x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c metal1
}

if {[catch {
    load iso_trial -silent
    units microns

    # device: diffusion -0.59..0.59 by -2.595..2.405, gate contact on top
    box values 0 0 0 0
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
        [dict create w 5 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
    # the gate contact's own metal1 is under the M1.d minimum area
    box values -0.25 2.52 0.25 2.78
    paint m1

    # p-tap on the left, diffusion -2.07..-1.63 by -2.07..2.07
    box values -2.0 -2.0 -1.7 2.0
    sg13g2::subconn_draw

    # deep nwell 1.24 um beyond every diffusion (nmosi.b), then the kit's ring
    box values -3.4 -3.9 1.9 3.7
    sg13g2::deep_nwell_draw
    # Magic's nmosi.d wants nwell 0.62 um inside the deep nwell edge, and the
    # kit's ring reaches only 0.365 um in: widen it inward.
    foreach {x1 y1 x2 y2} {-3.4 -3.9 -2.78 3.7  1.28 -3.9 1.9 3.7  -3.4 -3.9 1.9 -3.28  -3.4 3.08 1.9 3.7} {
        box values $x1 $y1 $x2 $y2
        paint nwell
    }

    label_on_metal1 D 0.36 0 0.52 0.2
    label_on_metal1 S -0.52 0 -0.36 0.2
    label_on_metal1 G -0.1 2.6 0.1 2.7
    label_on_metal1 BODY -1.9 0 -1.8 0.2
    label_on_metal1 RING -1.0 -3.9 -0.8 -3.8

    select top cell
    extract style ngspice(lvs)
    extract all
    ext2spice lvs
    ext2spice -o iso_trial.spice

    # with parasitic capacitance, as a layout extraction for the benches
    extract style ngspice()
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o iso_trial_rc.spice

    drc style drc(full)
    drc check
    drc catchup
    set why_list [drc listall why]
    puts "drc_error_kinds = [expr {[llength $why_list] / 2}]"
    foreach {why boxes} $why_list {
        puts "drc: $why at $boxes"
    }
} err]} {
    puts stderr "nmos_in_dnwell: $err"
}
quit -noprompt
