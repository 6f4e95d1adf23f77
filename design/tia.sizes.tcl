# Sizes of the adaptive TIA, the one input of the schematic and the layout,
# written by hand until `woosize size` exists ("Sizes and prediction of the
# adaptive TIA" gives each choice). Units are um, w is a device's total width
# over its ng fingers, and R_G0 and R_L0 are chains of rppd units.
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
