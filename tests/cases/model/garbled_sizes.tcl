# A sizes file cut short inside its dict
set tia_sizes {
    inv1_n  {w 16.0 l 0.25 ng 8}
    inv1_p  {w 32.0 l 0.25 ng 8
