# Sizes of the adaptive TIA, the one input of the schematic and the layout
# Written by hand until `woosize size` exists. "Hand sizes of the adaptive
# TIA" gives each choice and its reason. Units are um, and w is a MOS
# device's total width over its ng fingers (the kit's convention).
#
# Every inverter device has one finger width (nmos 2 um, pmos 4 um), so that
# all inverters self-bias at one V_M and differ only in finger count.
# W3 = W1 + W2 holds as inv2 and load3 having as many fingers as inv1 and
# load1 together. M_GF and M_LF share L and finger width (5 um), with
# W_GF / W_LF = 15 / 12 = 1.25. R_G0 and R_L0 are 4 and 5 rppd units in
# series, so R_L0 / R_G0 = 1.25 = R_on,LF / R_on,GF, contact heads included.
set tia_sizes {
    inv1_n  {w 16.0 l 0.25 ng 8}
    inv1_p  {w 32.0 l 0.25 ng 8}
    load1_n {w 8.0  l 0.25 ng 4}
    load1_p {w 16.0 l 0.25 ng 4}
    inv2_n  {w 24.0 l 0.25 ng 12}
    inv2_p  {w 48.0 l 0.25 ng 12}
    inv3_n  {w 16.0 l 0.25 ng 8}
    inv3_p  {w 32.0 l 0.25 ng 8}
    load3_n {w 24.0 l 0.25 ng 12}
    load3_p {w 48.0 l 0.25 ng 12}
    mgf     {w 75.0 l 0.5 ng 15}
    mlf     {w 60.0 l 0.5 ng 12}
    rg0     {w 1.0 l 1.665 b 0 units 4}
    rl0     {w 1.0 l 1.665 b 0 units 5}
}
