# woosize

A gm/ID and equation-based sizing tool in Tcl for inverter-based
shunt-feedback transimpedance amplifiers (TIAs) on IHP SG13G2, and the
receiver front end that proves it: the adaptive TIA of "Constant-bandwidth
adaptive transimpedance amplifier" (Sanz, Garcia del Pozo, Celma, Sarmiento),
whose gain tunes with one control voltage V_C while its bandwidth stays put
over supply and temperature. For optical-link and sensor-readout designers on
shuttle runs.

## Two commands

    make          # netlist (xschem), layout (Magic + KLayout) and a tt figure report
    make test     # the tests (tcltest)

`make` starts from design/tia.sizes.tcl, the one sizes file of both views,
and ends with build/netlist/tia.spice, build/gds/tia.gds and
build/report/tt.txt (the figures of the ac, noise and op benches at tt, on
the extracted layout).

## Tools the project needs

On PATH: tclsh 8.6 with tcllib, make, xschem, magic, netgen, ngspice,
klayout (and a Python with its `klayout` module in $PYTHON_EXE), and
`signoff`, the project's sign-off command (`signoff help`). The kit is
ihp-sg13g2 under $PDK_ROOT; the Makefile sets PDK=ihp-sg13g2 itself.

## Sign-off

    signoff run signoff/tia.toml

runs DRC, LVS and extraction of the layout, every row of the specification
(signoff/tia.limits.toml, locked) on the extracted netlist at every corner,
the mismatch Monte Carlo rows and the planted faults. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed
is on signoff/pending, the one list of what is not met or not built yet.
CI (.ci/run) runs the build, `make test` and `signoff run signoff/tia.toml`
whole, and prints signoff/pending.

## Where things are

| path | what |
|---|---|
| design/tia.sizes.tcl | every device's W, L, fingers, and R_G0, R_L0 |
| xschem/tia.sch, tia.sym | the cell `tia` (ports IN OUT VC VDD VSS) |
| xschem/tb/ | the benches (ac, noise, op) and their ngspice control scripts |
| layout/ | Magic Tcl, one cell a file; finish_gds.py adds what Magic leaves out |
| woosize/lib/measure.tcl | bench figures from the benches' vectors |
| signoff/ | the sign-off configuration, the locked specification, pending |
| docs/sizing.md | the hand sizes, the reading of the letter's Fig. 1, a hand calculation at tt |
| docs/review.md | each design-review finding and what answers it |
| tests/ | tcltest suites (tests/all.tcl), their cases and planted faults |
