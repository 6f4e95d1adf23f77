# woosize

A gm/ID and equation-based sizing tool in Tcl for inverter-based
shunt-feedback transimpedance amplifiers (TIAs) on IHP SG13G2, and the
receiver front end that proves it: the adaptive TIA of "Constant-bandwidth
adaptive transimpedance amplifier" (Sanz, Garcia del Pozo, Celma, Sarmiento),
whose gain tunes with one control voltage V_C while its bandwidth stays put
over supply and temperature. For optical-link and sensor-readout designers on
shuttle runs. The TIA's inverters run from VCORE, a core rail that the cell
regulates from VDD, so that the fast corners do not set the gm of the loop.

## Two commands

    make          # tables, sizes, netlist (xschem), layout (Magic + KLayout) and a tt figure report
    make test     # the tests (tcltest); builds the device tables first

`make` starts from design/tia.sizes.tcl, the one sizes file of both views,
and ends with build/netlist/tia.spice, build/gds/tia.gds and
build/report/tt.txt (the figures of every bench at
tt, on the extracted layout). The predict bench reads the device tables,
so `make` builds them first.

## Device tables

    make tables   # gm/ID and triode tables of sg13_lv_nmos and sg13_lv_pmos
    make plots    # gnuplot views of them, and of the sign-off run's vectors, in build/plots

`make tables` runs `woosize characterise` over the grid of char/grid.tcl
(five corners, three temperatures, seven lengths) into build/tables, one
ngspice run a folder and a thread, on every core (`TABLE_JOBS=N` to set the
count). A table is read back with

    tclsh woosize/woosize.tcl table --device sg13_lv_nmos --corner tt --temp 27 \
        --l 0.25 --fw 2 --vgs 0.6 --vds 0.6 --vsb 0.3

The document "Device tables" gives the grid, the columns and the figures
the design takes from the tables.

## Prediction

    tclsh woosize/woosize.tcl predict --corner ss --res wcs --vdd 1.08 --temp -40 --setting 62.5

prints, for the sizes of design/tia.sizes.tcl, the core rail's VCORE and
reference current at that corner, the V_C of the setting and Z_T,
bandwidth, peaking, w0, Q and the input noise at 500 MHz, from the
letter's equations and from a four-node model of the loop on VCORE, side
by side.
The predict bench of `signoff run` holds the model against an .ac of the
extracted layout at every corner. "Sizes and prediction of the adaptive
TIA" gives the model, its checks and where it misses.

## Sizing

    make size     # woosize size --targets design/tia.targets.tcl --out build/size
    make size SIZE_JOBS=2   # the same with two search workers (default: every core)

`woosize size` sizes the TIA against all seven corners of the
specification at once. design/tia.targets.tcl holds the settings, the
photodiode and load, the specification's rows and corners, and the
choices that are the designer's: inverter lengths and finger widths, the
finger counts and ratios to try, stage 3's scale, R_LF / R_GF, the
feedback devices' L and finger width, the allowances by which the
extracted layout has read worse than the model, and the core rail's
choices with the reference margins to try. For each candidate it sizes
the rail's reference resistor and pass device first, then takes the
least R_G0 that keeps the high-gain setting inside V_C's range and the
least M_GF that reaches the low-gain setting, M_LF tracking M_GF. The
rows become constraints in the order gain, peaking, bw_ratio, noise and
bandwidth wherever some candidate meets them, and the least worst
shortfall of the rest wins; where every row is met, the least current
wins. The outcome is the same for any number of workers. It writes build/size/tia.sizes.tcl, a plain SPICE netlist
build/size/tia.spice and the model's figures of every setting at every
corner, build/size/predict.csv, and prints a `missed:` line for every
row that the chosen sizes miss. design/tia.sizes.tcl is its committed
copy, and `signoff run` holds the two equal. "The corner study of the
adaptive TIA" gives what the sizes and the other remedies do at every
corner.

## Core rail

    make rail-loop   # the rail's loop gain and phase margin on the schematic, every corner

The cell `core_rail` inside `tia` regulates VCORE from VDD: a replica of
the unit inverter held by a gate driver to a constant-gm reference in
rppd, a pmos pass device and cap_cmim decoupling. "The core rail of the
adaptive TIA" gives the circuit, its sizes and its figures at every
corner; `signoff run` holds its rows (signoff/rail.limits.toml) on the
extracted layout.

## Tools the project needs

On PATH: tclsh 8.6 with tcllib, make, xschem, magic, netgen, ngspice,
gnuplot, klayout (and a Python with its `klayout` module in $PYTHON_EXE), and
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
whole, then `make plots` and `make mc N=2`, and prints signoff/pending.

## Monte Carlo

    make mc                                # 200 mismatch samples of the ac bench at tt, seed 0, extracted layout
    make mc N=50 SEED=3 CORNER=ss_1v08_m40 VIEW=schematic MC_JOBS=3

runs the ac bench through `signoff sim` over N mismatch samples and
writes build/mc/CORNER (build/mc/CORNER_schematic for the schematic), with
samples.csv, one row a sample, and summary.txt, the mean, sigma, worst and
count over the limit of bw_ratio and peaking. It is not part of
`signoff run`. "Mismatch Monte Carlo of the adaptive TIA" gives the
200-sample runs.

    sh tools/bench_ci.sh 0,1     # CI on a clean clone beside the project, pinned to cores 0 and 1

is the benchmark of CI's budget: it prints CI's stage minutes and the CPU
minutes of each bench's runs (tools/bench_runs.sh). Every bench finds the
V_C of its gain settings on the extracted netlist, and every operating
point after a bench's first starts from that one. "The benches of the
adaptive TIA and what they cost" gives how, and the minutes before and
after.

After a sign-off run, `make plots` also draws build/plots/bode.png, |Z_T|
at every gain setting from the ac bench's vectors at tt and at the corner
of least bandwidth in build/signoff/tia/spec/values.csv, and beside it
bode.txt, the record of the run and corners (tools/plots_benches.sh). A
missing or garbled vector file stops it with its name. `PLOTS_RUN="..."`
names the run on the plot when it is not the sign-off run of HEAD. The
datasheet links doc/bode.png, so we update it by copying bode.png and
bode.txt to doc/ before tools/datasheet.sh runs. `make plots` draws the
eye of the prbs bench (eye.png, eye.txt) the same way.

The prbs bench sends a 2^7-1 PRBS of 1 uA pulses at 1.25 Gb/s through the
TIA at the high- and low-gain settings, once without noise for the eye
opening and once with a noise current sized from `.noise` for the jitter.
Its pattern is generated by tools/prbs_pattern.tcl into
xschem/tb/prbs7_pattern.spice. "The PRBS eye of the adaptive TIA" gives the
bench, the check of its noise sources and its figures at every corner.

## Where things are

| path | what |
|---|---|
| design/tia.targets.tcl | the targets and choices of `woosize size` |
| design/tia.sizes.tcl | every device's W, L, fingers, and R_G0, R_L0, as `woosize size` writes them |
| xschem/tia.sch, tia.sym | the cell `tia` (ports IN OUT VC VCORE VDD VSS) |
| xschem/core_rail.sch, core_rail.sym | the core rail inside `tia`; its bias nets NREF and NB are labelled in the top cell |
| xschem/tb/ | the benches (ac, noise, op, predict, railop, startup, loadstep, psrr, prbs, and rail_loop for `make rail-loop`), their ngspice control scripts, the setting search and the first operating point that they share, and the prbs bench's pattern (generated by tools/prbs_pattern.tcl) |
| layout/ | Magic Tcl, one cell a file; finish_gds.py adds what Magic leaves out |
| woosize/woosize.tcl | the `woosize` command (characterise, table, triode, predict, size) |
| woosize/lib/ | one job a file: ngspice runs, tables, characterisation, the triode fit, the TIA's operating point and model, the core rail's model, the nodal solver, response figures, bench figures and the eye, the sizing search, the emitted netlist |
| char/ | the characterisation grid and its ngspice deck template |
| signoff/ | the sign-off configuration, the locked specification, pending |
| doc/sizing.md | the reading of the letter's Fig. 1, the hand design and its calculation at tt, the model of `woosize predict` against simulation |
| doc/corner_study.md | the remedies against the corners, the recorded attempts and the crossings |
| doc/core_rail.md | the core rail: circuit, sizes, figures at every corner, loop, mismatch, and the TIA's rows on it |
| doc/design_review.rst | the review table (RST): each design-review finding, its severity, fix and the test or run that answers it |
| doc/datasheet.md | conditions and the specification table of a signoff run, and its plots (generated by tools/datasheet.sh) |
| doc/bode.png, bode.txt | \|Z_T\| at every gain setting from a sign-off run's ac vectors, and the record of its run and corners (generated by tools/plots_benches.sh) |
| doc/characterisation.md | the device tables: grid, columns, design figures, benchmark |
| doc/prbs.md | the prbs bench: pattern, eye and jitter, the noise sources and their check, figures at every corner, time steps and cost |
| doc/benches.md | the benches' setting search and first operating point, the start from the held zero-current state, and what CI costs |
| doc/monte_carlo.md | the 200-sample mismatch runs of `make mc` at tt and the two extreme corners |
| tools/ | the tt report of `make`, the datasheet generator, the plots, the prbs pattern's generator, the tables and CI benchmarks, the rail's loop runs and `make mc` |
| tests/ | tcltest suites (tests/all.tcl), their cases and planted faults |
