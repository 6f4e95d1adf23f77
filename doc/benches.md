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

The three nets were chosen by `sh doc/runs/op_levers.sh`, which counts the
iterations of an operating point at every corner for each choice. VCORE
alone misses at sf_1v20_27, and a nodeset on NREF makes direct Newton fail
at most corners even at its exact value. ngspice's own levers are no help
either: `noopiter` saves the 100 iterations of the failing direct attempt
but costs 140 at ss_1v08_125, where direct Newton works, and a larger
`gminfactor` helps at one V_C and hurts at the next. Where a nodeset
misses, ngspice falls back to gmin stepping and finds the same point, so a
miss costs time and nothing else.

The first operating point itself carries the nodeset at 0 V. It still goes
the whole way by gmin stepping and lands on the same point as a deck
without the line, at every corner (the `defaults` column of
`op_levers.sh` reads the same V_OUT to ten digits).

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
a start as close without it. The ten V_C values
of the ac bench at tt are identical, digit for digit, to those of the
2c4b0bb run.

We also measured a `.dc` sweep of V_C as a cheaper bracket
(`sh doc/runs/dc_bracket.sh`, on the ac run folder of the tt report of
commit 44f158f). The difference of two sweeps 0.4 uA apart in input
current reads |Z_T| at 1 kHz to 0.0001 dB, but 1 MHz reads 0.0003 to
0.0011 dB lower, and a sweep continued from 0.1 V reads 0.007 dB off at
0.6 V. Near the high-gain setting one grid step moves |Z_T| by about
0.002 dB, so a .dc bracket could not give the bisection's step, and with
cheap operating points it would not save much.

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
- after: commit 44f158f, `sh tools/bench_ci.sh 2,3` (19:48 to 20:25 UTC),
  while the run before used cores 0 and 1. SIGNOFF OPEN.

CI's stage minutes on two cores:

| stage | budget | before | after |
|---|---|---|---|
| tables | 4 | 3.1 | 3.0 |
| plots | | 0.1 | 0.1 |
| build (`make`, with the tt report) | 8 | 14.6 | 6.2 |
| tests | 5 | 2.4 | 2.1 |
| `signoff run signoff/tia.toml` | 30 | 127.0 | 24.9 |
| CI in all | 60 | 147.4 | 36.3 |
| CPU minutes of CI | | 284 | 65 |

CPU minutes of each bench's runs in `signoff run`, from `sh
tools/bench_runs.sh build/signoff` in each clone (the time from a run's
deck to its log's last line, one single-threaded run a core):

| bench | runs | before | after | longest run before, s | after, s |
|---|---|---|---|---|---|
| ac | 37 | 148.0 | 19.1 | 388 | 50 |
| noise | 7 | 30.0 | 2.7 | 429 | 32 |
| op | 7 | 23.3 | 0.7 | 312 | 10 |
| psrr | 7 | 19.8 | 1.6 | 262 | 19 |
| loadstep | 7 | 13.9 | 13.5 | 144 | 124 |
| predict | 7 | 4.8 | 1.0 | 67 | 10 |
| startup | 7 | 3.3 | 2.9 | 42 | 28 |
| railop | 7 | 2.2 | 0.6 | 31 | 7 |
| every bench | 86 | 245.4 | 42.1 | | |
| the fault no_startup (startup) | 7 | 4.4 | 3.4 | 47 | 45 |
| the tt report of `make` (every bench once) | 8 | 20.8 | 4.3 | 275 | 126 |

The startup bench now runs two transients and still costs less. The op
bench also moved to KLU, which it alone did not use. The load step is now
the second cost after the ac runs: its 6.2 us transient at steps of at
most 0.5 ns is what it is, and nothing here changes it. An ac run still
takes 24 to 50 s against the architecture's 20 s, most of it in the 20
sweeps of 216 points that measure the settings.

Every row of the specification table, before and after, from `tclsh
doc/runs/compare_values.tcl` on the two runs' values.csv. Each line
gives the largest difference over the seven corners, or over the 30
samples for the Monte Carlo rows:

| row | largest difference | tolerance of this work |
|---|---|---|
| tz_high_gain, tz_low_gain | 0 dB | 0.02 dB |
| bw_every_setting | 0.007 % | 0.5 % |
| bw_ratio, bw_ratio_mc | 0.005 % | 0.5 % |
| noise_500m | 0.001 % | 0.5 % |
| peaking | 0.0016 dB | 0.05 dB |
| peaking_mc | 0.0012 dB | 0.05 dB |
| power, rail_drop, rail_reference | 0.0002 % | |
| psrr_100m | 0.0003 dB | |
| w0_prediction, q_prediction | 0.02 and 0.007 points of % | |
| rail_startup | 0.064 us at ff_1v32_m40, 0.00012 us elsewhere | |
| rail_ringing | 6e-7 points of %, numerical noise | |

The worst figures, and so the rows met and missed, are the same in both
runs. The move of rail_startup at ff_1v32_m40 is discussed in "The core
rail of the adaptive TIA", section "Start-up, load step and supply
rejection". Note also that two extractions of the same GDS split the
wiring's resistor network differently (the same 5,826 resistors and
their sum, other node names), which alone moved bw_every_setting by
0.014 % and peaking by 0.0011 dB at tt between two runs of this work.
