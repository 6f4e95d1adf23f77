# The hand sizes without M_LF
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

    rg0     {w 1.0 l 1.665 b 0 units 4}
    rl0     {w 1.0 l 1.665 b 0 units 5}
}
