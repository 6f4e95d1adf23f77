# The benches of the adaptive TIA and what they cost

Every bench of `signoff run` runs on the extracted layout, about 3,000
nodes and 5,800 resistors, and each one first finds the V_C of its gain
settings as the V_C generator's servo would (the architecture's section
"Gain settings"). That search is where the time goes. On this netlist one
Newton iteration costs about 6.5 ms, most of it in the PSP devices, and an
operating point found from nothing takes 150 to 500 of them, because
direct Newton fails and ngspice falls back to gmin stepping. Each halving
of the search is an `ac` at 1 MHz, and each `ac` finds its own operating
point. The benches of commit 2c4b0bb made about 140 operating points in an
ac run, so a run took over three minutes against the 20 s of the
architecture's section "Budgets", and CI would have needed about two hours
on two cores.

We changed two things, and the figures stayed where they were.

## The first operating point and the ones after it

Each bench's control script starts with `xschem/tb/first_op.ctl`. It finds
one operating point from nothing, reads VDD from it, and writes its VCORE,
IN and OUT into the parameters of the deck's `.nodeset` line
(`xschem/tb/first_op.spice`). A `reset` applies them. From then on every
operating point of the run starts at those three voltages, and Newton
converges directly. ngspice keeps the run's mismatch sample across
`alterparam` and `reset`, so a Monte Carlo run stays one sample. The reset
drops the save list, which each bench therefore gives after it.

The three nets were chosen with `sh doc/runs/op_levers.sh`, which counts
the Newton iterations of an operating point at every corner for each
lever. On the ac run folder of the tt report of the CI run of 839238d on
cores 0 and 1 it reads (one operating point from nothing at V_C = 0.75 V
in the first four columns, the mean over seven V_C from 0.1 to 1.0 V
after the reset in the last four):

| corner | defaults | noopiter | gminfactor 30 | nodeset at 0 V | VCORE | VCORE, OUT | VCORE, IN, OUT | VCORE, NREF |
|---|---|---|---|---|---|---|---|---|
| tt | 369 | 268 | 185 | 371 | 22 | 22 | 22 | 371 |
| ss_1v08_m40 | 149 | 48 | 143 | 151 | 30 | 30 | 30 | 34 |
| ss_1v08_125 | 14 | 158 | 14 | 261 | 17 | 17 | 17 | 261 |
| ff_1v32_m40 | 505 | 404 | 204 | 507 | 50 | 62 | 120 | 470 |
| ff_1v32_125 | 256 | 155 | 140 | 258 | 16 | 16 | 16 | 256 |
| sf_1v20_27 | 373 | 272 | 173 | 376 | 372 | 30 | 30 | 372 |
| fs_1v20_27 | 368 | 267 | 368 | 370 | 22 | 22 | 22 | 355 |

VCORE alone misses at sf_1v20_27, and a nodeset on NREF makes direct
Newton fail at most corners even at its exact value. With VCORE, IN and
OUT the nodeset misses at some V_C at ff_1v32_m40, where the mean of 120
holds a few fallbacks. ngspice's own levers save less: `noopiter` saves
the 100 iterations of the failing direct attempt but costs 144 at
ss_1v08_125, where direct Newton works, and a `gminfactor` of 30 halves
the count at four corners and leaves it at fs_1v20_27. Where a nodeset
misses, ngspice falls back to gmin stepping and finds the same point, so
a miss costs time and nothing else.

The first operating point itself carries the nodeset at 0 V. It still goes
the whole way by gmin stepping and lands on the same point as a deck
without the line: `op_levers.sh` reads the same V_OUT for both to ten
digits at every corner (to 1e-11 V at tt).

## The setting search

`xschem/tb/setting_search.ctl` finds each setting on the same grid as
before, 1/4096 of [VC_MIN, VC_MAX] = [0.1 V, VDD - 0.1 V], and gives the
same step. |Z_T| falls as V_C rises, so any bracket whose low end reads
above the target and whose high end reads at or below it closes on the
step that twelve halvings of the whole range give. The search only
chooses its probes better:

- A setting starts from the last setting's bracket. The settings come in
  falling order, so the last bracket's ends that read above the new target
  bound it from below.
- With only the low end read, the search strides up from it by the gap
  between the last two settings, doubling the stride until it passes the
  target.
- With both ends read, it interpolates in dB. An end that has held twice
  counts at half its distance from the target, so that a bent curve does
  not keep the probes on one side.

The grid's ends are never simulated, as in the bisection, so a target out
of reach keeps its far end and stops at VC_MIN or VC_MAX exactly (design
review R3). `tests/search.test` holds the search to the bisection of
2c4b0bb, kept as `tests/cases/search/bisection.ctl`, on a linear stand-in
and on one with the TIA's knee, at 1.08, 1.20 and 1.32 V: the ten settings
in a bench's order, targets out of order, and targets 0.01 dB inside and
past both ends.

Ten settings now take 38 to 44 probes instead of 120: the 37 ac runs of
the CI run of 44f158f log 59 to 65 analyses each, the first operating
point, 20 sweeps and the probes. We did not bracket the
settings around woosize's predicted V_C: a deck cannot run the model at
its own corner and mismatch sample, and the last setting's bracket gives
a start as close without it. Every setting's V_C, in
every run of every bench, mismatch samples included, is the same digit
for digit in the logs of the CI runs before and after on cores 0 and 1.

We also measured a `.dc` sweep of V_C as a cheaper bracket
(`sh doc/runs/dc_bracket.sh`, on the ac run folder of the tt report made
on the working tree of commit 44f158f). The difference of two sweeps 0.4 uA apart in input
current reads |Z_T| at 1 kHz to 0.0001 dB, but 1 MHz reads 0.0003 to
0.0011 dB lower, and a sweep continued from 0.1 V reads 0.007 dB off at
0.6 V. One grid step moves |Z_T| by about 0.002 dB at 0.6 V, where it is
flattest in this range, and by about 0.01 dB at the high-gain setting, so
that error is most of a step there and several steps where the curve is
flat. A .dc bracket would still need .ac probes at its ends, and with
cheap operating points it would save little.

| V_C, V | 0.6 | 0.6625 | 0.725 | 0.7875 |
|---|---|---|---|---|
| .dc, 0.2 uA either side | 64.4929 | 64.0093 | 61.2050 | 52.4408 |
| .dc, 2 uA either side | 64.4927 | 64.0081 | 61.2026 | 52.4399 |
| .dc from 0.1 V in steps of 1/64 | 64.4997 | 64.0081 | 61.2021 | 52.4399 |
| .ac at 1 kHz | 64.4929 | 64.0094 | 61.2050 | 52.4408 |
| .ac at 1 MHz | 64.4926 | 64.0091 | 61.2046 | 52.4397 |

## The start from the held zero-current state

The startup bench runs twice. The first run ramps VDD from 0 V in 1 us
with every node at 0 V, as before. The second starts at full VDD with the
constant-gm loop held at zero current: `.ic` holds the labelled nets NB
(the loop's diode) and NREF (its resistor) at 0 V during the operating
point, and the transient releases them at t = 0. The same `.ic` lines
leave the ramp untouched, since the ramp starts every node at 0 V anyway.
held_settle_us is the time from the release until VCORE and OUT stay
within 5 mV and the reference current within 2 % of their .op values, the
same bands as settle_us. The core rail notes give the figures at every
corner and what the fault no_startup does to them.

## What the runs cost

The runs named here, all on clean clones beside the project with an
empty HOME and CI=true, 2026-12-23:

- before: commit 2c4b0bb, `taskset -c 0,1 bash .ci/run` (18:06 to 20:33
  UTC), while other runs of this work used cores 2 to 7. Its verdict was
  SIGNOFF FAIL, on the lock alone besides the open rows, because that
  commit predates the lock copied at the start of this work. The timing is
  not touched by that.
- after, cores 2 and 3: commit 44f158f, `sh tools/bench_ci.sh 2,3`
  (19:48 to 20:25 UTC), while the run before used cores 0 and 1. SIGNOFF
  OPEN.
- after, cores 0 and 1: commit 839238d, the same benches and code,
  `sh tools/bench_ci.sh 0,1` (20:43 to 21:18 UTC), with nothing else
  running but a few seconds of doc scripts and one test file. SIGNOFF OPEN.

CI's stage minutes on two cores:

| stage | budget | before, cores 0 and 1 | after, cores 2 and 3 | after, cores 0 and 1 |
|---|---|---|---|---|
| tables | 4 | 3.1 | 3.0 | 2.8 |
| plots | | 0.1 | 0.1 | 0.1 |
| build (`make`, with the tt report) | 8 | 14.6 | 6.2 | 5.2 |
| tests | 5 | 2.4 | 2.1 | 2.3 |
| `signoff run signoff/tia.toml` | 30 | 127.0 | 24.9 | 24.6 |
| CI in all | 60 | 147.4 | 36.3 | 34.9 |
| CPU minutes of CI | | 284 | 65 | 62 |

CPU minutes of each bench's runs in `signoff run`, from `sh
tools/bench_runs.sh build/signoff` in each clone (the time from a run's
deck to its log's last line, one single-threaded run a core):

| bench | runs | before | after, cores 2 and 3 | after, cores 0 and 1 | longest run before, s | after, s (cores 0 and 1) |
|---|---|---|---|---|---|---|
| ac | 37 | 148.0 | 19.1 | 17.5 | 388 | 43 |
| noise | 7 | 30.0 | 2.7 | 2.4 | 429 | 30 |
| op | 7 | 23.3 | 0.7 | 0.8 | 312 | 12 |
| psrr | 7 | 19.8 | 1.6 | 1.7 | 262 | 21 |
| loadstep | 7 | 13.9 | 13.5 | 14.1 | 144 | 132 |
| predict | 7 | 4.8 | 1.0 | 1.1 | 67 | 11 |
| startup | 7 | 3.3 | 2.9 | 3.1 | 42 | 32 |
| railop | 7 | 2.2 | 0.6 | 0.6 | 31 | 6 |
| every bench | 86 | 245.4 | 42.1 | 41.2 | | |
| the fault no_startup (startup) | 7 | 4.4 | 3.4 | 3.9 | 47 | 55 |
| the tt report of `make` (every bench once) | 8 | 20.8 | 4.3 | 3.5 | 275 | 107 |

The startup bench now runs two transients and still costs less. The op
bench also moved to KLU, which it alone did not use. The load step is now
the second cost after the ac runs: its 6.2 us transient at steps of at
most 0.5 ns is what it is, and nothing here changes it. An ac run still
takes 22 to 43 s (cores 0 and 1) against the architecture's 20 s, most of it in the 20
sweeps of 216 points that measure the settings.

Every row of the specification table, before and after, from `tclsh
doc/runs/compare_values.tcl` on the runs' values.csv. Each line gives the
largest difference from the run before over the seven corners, or over
the 30 samples for the Monte Carlo rows:

| row | after, cores 2 and 3 | after, cores 0 and 1 | tolerance of this work |
|---|---|---|---|
| tz_high_gain, tz_low_gain | 0 dB | 0 dB | 0.02 dB |
| bw_every_setting | 0.007 % | 0.004 % | 0.5 % |
| bw_ratio, bw_ratio_mc | 0.005 % | 0.003 % | 0.5 % |
| noise_500m | 0.001 % | 0.001 % | 0.5 % |
| peaking | 0.0016 dB | 0.0009 dB | 0.05 dB |
| peaking_mc | 0.0012 dB | 0.0008 dB | 0.05 dB |
| power, rail_drop, rail_reference | 0.0002 % | 0.0002 % | |
| psrr_100m | 0.0003 dB | 0.0001 dB | |
| w0_prediction, q_prediction | 0.02 and 0.007 points of % | 0.015 and 0.009 points of % | |
| rail_startup | 0.064 us at ff_1v32_m40, 0.00012 us elsewhere | the same | |
| rail_ringing | 6e-7 points of % | 3e-5 points of % | |

rail_ringing reads numerical noise in every run (the limit is 20 %).
The worst figures, and so the rows met and missed, are the same in both
runs. The move of rail_startup at ff_1v32_m40 is discussed in "The core
rail of the adaptive TIA", section "Start-up, load step and supply
rejection". Note also that two extractions of the same GDS split the
wiring's resistor network differently (the same 5,826 resistors and
their sum, other node names), which alone moved bw_every_setting by
0.014 % and peaking by 0.0011 dB at tt between `signoff sim signoff/tia.toml ac
--corner tt` at 19:10 UTC and the tt report at 19:35 UTC, on the working
trees that became commits 039c3ea and 44f158f, whose ac decks differ only
in comments.

The prbs bench, the faults mlf_fixed_gate and w3_half and `make mc N=2`
came next, together with the cheaper load step below. CI of commit
0912eb5 on a clean clone pinned to cores 0 and 1 (`sh tools/bench_ci.sh
0,1`) took 40.7 minutes: tables 2.9, build 5.7, tests 2.4, signoff run
28.8, plots 0.1 and `make mc N=2` 0.9. The benches of its signoff run
spent 46.1 CPU-minutes, 19.5 of them in the seven prbs runs (the longest
190 s) and 16.3 in the 37 ac runs, and the faults 14.0 CPU-minutes. The
whole of CI spent 76.3 CPU-minutes.

## The load step

The loadstep bench draws 100 uA out of VCORE with 1 ns edges at 0.2 us,
lets it go at 3.2 us, and reads ring_pct from its 6.2 us record. Its
transient took steps of at most 0.5 ns, 12,420 of them, and cost 100 to
114 s a corner, almost all of it in the transient. The record is still
6.2 us long, because the saturated rail at ss_1v08_m40 needs 3 us at each
level to recover. What changed is how ngspice chooses the steps:

    option trtol=1e-5
    tran 0.5n 6.2u 0 20n

A larger TMAX alone does not work. ngspice holds the truncation error of a
step to a fraction of each capacitor's charge, and on a rail near 1 V that
fraction is more charge than a ring of a few tenths of a millivolt moves.
After each edge the steps then double until they reach TMAX, whatever the
rail does, and the ring is sampled too coarsely. trtol scales that bound,
and cut from 7 to 1e-5 it lets the steps follow the ring and grow where
VCORE is still. A quiet rail now takes 520 to 880 steps.

We chose the setting on a rail made to ring. The runs were ngspice by hand
on copies of the tt run folder of the old deck (commit a732160), with ten
of the twelve cells of C_c deleted from `cells.spice` and the tran line
replaced. The time is ngspice's whole run on one core:

| transient | ring_pct, % | ngspice, s |
|---|---|---|
| `tran 0.5n 6.2u` (the old deck) | 14.63 | 110 |
| TMAX 0.25 ns | 14.47 | 237 |
| TMAX 2 ns | 17.66 | 32 |
| TMAX 20 ns | 23.87 | 7 |
| TMAX 20 ns, trtol 1 | 23.53 | 8 |
| TMAX 20 ns, trtol 0.001 | 14.65 | 8 |
| TMAX 20 ns, trtol 1e-5 (the new deck) | 14.43 | 11 |

Gear integration is no way out either. With `method=gear` and TMAX 20 ns
the same tt folder, with C_c as drawn, read 4.9 % on a rail that does not
ring, because VCORE swung 0.16 mV past its final value in steps that were
too long.

`tests/measure.test` runs the bench's own option and tran lines on a bare
parallel RLC at 1.1 V with zeta 0.3, which rings 37.23 %. Its dips are
0.3 mV at 70 MHz and 0.1 mV at 200 MHz, and no inner node swings more, so
only the truncation error can shorten the steps. The new lines read 37.38
and 37.63 %. The old line reads 37.54 and 40.03 % on the same decks,
and so it fails that test. Its steps of 0.5 ns are too long for a period
of 5 ns, and at TMAX 0.1 ns the 200 MHz deck reads 37.35 %.

### Before and after at every corner

Both sets of runs used `taskset -c 2 signoff sim signoff/tia.toml loadstep
--corner CORNER -j 1 --out DIR` with OMP_NUM_THREADS=1, one run after
another on core 2, on 2026-12-23. Before is commit a732160, after is
commit ede8655. A run's seconds go from its deck to its log's last write,
as `tools/bench_runs.sh` counts them.

| corner | ring_pct before, % | after, % | ring_up_pct before | after | ring_down_pct before | after | steps before | after | s before | after |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.19e-06 | 0 | 1.19e-06 | 0 | 0 | 0 | 12420 | 755 | 104.7 | 13.0 |
| ss_1v08_m40 | 2.85e-05 | 0 | 2.85e-05 | 0 | 0 | 0 | 12420 | 523 | 113.9 | 9.1 |
| ss_1v08_125 | 2.40e-06 | 3.19e-06 | 2.40e-06 | 0 | 0 | 3.19e-06 | 12420 | 877 | 108.6 | 11.4 |
| ff_1v32_m40 | 1.36e-06 | 0 | 0 | 0 | 1.36e-06 | 0 | 12420 | 723 | 109.1 | 11.9 |
| ff_1v32_125 | 1.44e-06 | 3.23e-06 | 0 | 0 | 1.44e-06 | 3.23e-06 | 12420 | 722 | 100.6 | 11.9 |
| sf_1v20_27 | 1.49e-06 | 1.20e-06 | 1.49e-06 | 0 | 0 | 1.20e-06 | 12420 | 753 | 108.3 | 13.3 |
| fs_1v20_27 | 0 | 0 | 0 | 0 | 0 | 0 | 12420 | 760 | 105.9 | 11.6 |
| all seven | | | | | | | | | 751.1 | 82.3 |

The bench now costs 0.11 of what it did. Both decks read numerical noise
at every corner, against the limit of 20 %. Outside the 300 ns after each
edge, VCORE of the two runs at each corner agrees within 2 nV, and the
largest deviation agrees within 0.25 %. At ss_1v08_m40 the droop of
0.351 mV and its recovery over the following 3 us are the same in both. We
did not rerun CI. Scaled from the 14.1 CPU minutes of the CI run of
839238d, the bench should now cost about 1.5.

### The check on a rail that rings

The rail was made to ring in a scratch clone of commit a732160, never
committed, with C_c cut from 12 cells to 2 in `design/tia.sizes.tcl` and
rebuilt with `make netlist layout`. The runs used the command above, with
the old deck, with the bench's control script of ede8655, and once with the
old deck at TMAX 0.25 ns as a reference:

| corner | old deck, % | new deck, % | new against old | TMAX 0.25 ns, % | s old | s new |
|---|---|---|---|---|---|---|
| tt | 15.42 | 15.19 | -1.5 % | | 113.7 | 11.9 |
| ff_1v32_m40 | 19.19 | 18.76 | -2.3 % | 18.85 | 117.3 | 12.8 |
| ss_1v08_125 | 2.726 | 2.703 | -0.9 % | | 118.7 | 10.4 |

The two decks agree within 2.3 %. Where the reference was run, the new
deck lies 0.5 % below it and the old one 1.8 % above, so most of the
difference is the old deck's own error. The reference took 224 s. On the
same rail the new deck read 14.58 % at ff_1v32_125, 15.45 % at sf_1v20_27,
14.78 % at fs_1v20_27 and 5.7e-05 % at ss_1v08_m40, where the rail is
saturated and does not ring.

## Planted faults

Two faults of the sign-off change the circuit itself, and a figure row of
the specification must catch each of them. A fault counts as caught only
by a row that the clean design meets at every corner (the architecture's
section "Sign-off"), so each patch was first run by hand at every corner
before its row was chosen. Each run applied its patch to commit a732160 in
a scratch worktree, rebuilt with `make netlist layout` (LVS and DRC both
passed on the patched layout) and ran on the extracted layout, 2026-12-23:

- mlf_fixed_gate: `taskset -c 3,4 signoff sim signoff/tia.toml ac -j 2
  --samples 0 --corner` with the seven corners (22:53 to 22:56 UTC).
- w3_half: `taskset -c 3,4 signoff sim signoff/tia.toml ac noise op
  railop -j 2 --samples 0 --corner` with the seven corners (22:49 to
  22:53 UTC). Its patch gained its comment line in the sizes file after
  this run, and the sizes are the same.

The clean figures beside them are those of the CI run of 839238d.

**mlf_fixed_gate** ties M_LF's gate to VDD in the schematic and in the
Magic scripts, so its gate sits 0.1 V above the top of V_C's range and
R_LF stays below its value at any setting. The loop gain falls with R_LF,
and the servo can no longer reach 62.5 dBOhm. At the high-gain setting it
stops at the bottom of V_C's range (0.1 V, M_GF off) at every corner.
At four corners the low-gain setting is still reached, and bw_ratio
reads 1.27 to 1.64. At the two ss corners and at ff_1v32_125 even R_G0
alone gives no more than 53.4 dBOhm, both settings stop at 0.1 V, and
bw_ratio reads 1. Peaking falls almost to nothing, as the
architecture's section "Sign-off" expects, so bw_ratio is the row. It is missed by 0.39 at
ff_1v32_m40.

| mlf_fixed_gate | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|
| V_C at high gain, V | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| V_C at low gain, V | 0.739 | 0.1 | 0.1 | 0.732 | 0.1 | 0.775 | 0.695 |
| tz_high_dbohm | 56.555 | 53.163 | 50.340 | 57.614 | 53.419 | 55.402 | 57.296 |
| tz_low_dbohm | 53.500 | 53.163 | 50.340 | 53.505 | 53.419 | 53.502 | 53.491 |
| bw_min_ghz | 0.0692 | 0.0698 | 0.0765 | 0.0695 | 0.0798 | 0.0716 | 0.0675 |
| bw_ratio | 1.465 | 1 | 1 | 1.639 | 1 | 1.274 | 1.600 |
| bw_ratio, clean | 1.125 | 1.073 | 1.093 | 1.161 | 1.182 | 1.127 | 1.124 |
| peaking_max_db | 0.014 | 0 | 0.082 | 0.001 | 0 | 0.007 | 0.019 |
| peaking_max_db, clean | 1.083 | 0.923 | 0.739 | 1.469 | 1.070 | 1.145 | 1.060 |

**w3_half** halves W3, the letter's M3, which the project reads as inv2
and load3 ("Sizes and prediction of the adaptive TIA", section "The
reading of Fig. 1"). Both go from 30 to 15 fingers in the sizes, and both
views rebuild from them. The servo still reaches both gain targets within
0.04 dB at every corner, and the least bandwidth moves by 9 % at most, but the peaking
rises to 3.10 to 4.56 dB at every corner against the limit of 2 dB.
noise_500m is missed too, at six corners, but met at ff_1v32_m40, so
peaking is the row. It is missed at every corner, by 1.10 dB at least
(ss_1v08_125). The rail rows hold. rail_drop reads 2.94 mV at
ss_1v08_m40 (3.77 clean), and the reference current stays within 0.2 %
of its clean value at every corner. bw_every_setting moves as well, but
the clean design misses it already.

| w3_half | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|
| peaking_max_db | 3.819 | 3.329 | 3.101 | 4.559 | 3.932 | 3.926 | 3.776 |
| peaking_max_db, clean | 1.083 | 0.923 | 0.739 | 1.469 | 1.070 | 1.145 | 1.060 |
| in_500meg_max_parthz | 12.52 | 13.12 | 15.99 | 10.12 | 12.87 | 12.45 | 12.51 |
| in_500meg_max_parthz, clean | 9.16 | 8.68 | 11.04 | 7.81 | 10.18 | 9.13 | 9.17 |
| bw_ratio | 1.087 | 1.141 | 1.122 | 1.059 | 1.050 | 1.084 | 1.088 |
| bw_min_ghz | 0.848 | 0.673 | 0.726 | 0.968 | 0.997 | 0.856 | 0.845 |
| iref_ua | 66.72 | 40.85 | 74.11 | 64.68 | 113.20 | 67.18 | 66.16 |
| power_mw at 1.32 V | 2.55 | 1.72 | 3.00 | 2.36 | 4.04 | 2.57 | 2.53 |
| power_mw at 1.32 V, clean | 3.21 | 2.17 | 3.77 | 2.97 | 5.08 | 3.24 | 3.18 |

The whole fault check then ran once on the working tree that became
commit 70f7cf4, with `taskset -c 3,4 signoff run signoff/tia.toml --only
faults -j 2 -v` (22:58 to
23:48 UTC, 2026-12-23). It caught all five faults, and took 49.6 minutes
and 55 CPU minutes:

| fault | caught by | worst figure of the fault run | corners outside | minutes |
|---|---|---|---|---|
| gf_via_open | lvs | OUT lacks R_G0's end and M_GF's drain | | 0.1 |
| q_swap | the prediction test | "Q of woosize predict is more than 20 % from the simulation" | | 0.1 |
| no_startup | rail_startup_held | 20 us at ss_1v08_m40 (at most 10) | 1 | 3.3 |
| mlf_fixed_gate | bw_ratio | 1.639 at ff_1v32_m40 (at most 1.25) | 4 | 5.5 |
| w3_half | peaking | 4.552 dB at ff_1v32_m40 (at most 2) | 7 | 2.8 |

Most of the time goes to the clean reference that the check runs first.
With `--only faults` it simulates every row of the specification on the
clean design with one core, the 30 Monte Carlo samples and the load step
included, 43 minutes. no_startup and mlf_fixed_gate ran beside it, and
w3_half started only after it. The fault runs read within 0.008 dB of
peaking and 0.0001 of bw_ratio of the hand runs above. The fault runs simulate their row alone and
run no LVS of the patched copy, so LVS of both patched layouts was
checked by hand, as said above.
