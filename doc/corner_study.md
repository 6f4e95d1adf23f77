# The corner study of the adaptive TIA

The TIA now runs from the core rail and carries the sizes that `woosize
size` writes from design/tia.targets.tcl: inverters of L = 0.2 um with
24, 6, 30, 24 and 30 fingers (inv1, load1, inv2, inv3, load3; 2 um nmos
and 4 um pmos fingers), R_LF / R_GF = 0.5 (R_G0 of four rppd units, R_L0
of two), M_GF of 14 and M_LF of 28 fingers of 5 um at L = 0.5 um, and the
rail's reference in rppd at 1.06 times the slow-cold unit's gm. On the
extracted layout it meets every binding row at every locked corner but
bw_every_setting at the two slow corners, where it reaches 0.737 and
0.766 GHz. The analysis below shows why the letter's topology gives
about that much on this rail.

Every figure below names its run. "Predicted" is the four-node model of
`woosize size` over all ten settings, "simulated" is the benches of
`signoff run signoff/tia.toml` on the extracted layout. A table cell
reads predicted / simulated.

## Where the adopted design stands

The CI run of commit 58803a3 on a clean clone, 2026-12-23, is the
`signoff run` of the adopted design. Its binding rows, read from the run
folders of its ac and noise benches with woosize/lib/measure.tcl:

| row | limit | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|---|
| tz_high_gain | >= 62 | 62.50 | 62.51 | 62.50 | 62.50 | 62.50 | 62.50 | 62.50 |
| tz_low_gain | <= 54 | 53.51 | 53.51 | 53.50 | 53.50 | 53.48 | 53.50 | 53.50 |
| bw_every_setting | >= 0.8 | 0.854 | **0.737** | **0.766** | 0.934 | 0.926 | 0.861 | 0.851 |
| bw_ratio | <= 1.25 | 1.125 | 1.073 | 1.093 | 1.161 | 1.182 | 1.127 | 1.124 |
| peaking | <= 2 | 1.08 | 0.92 | 0.74 | 1.47 | 1.07 | 1.15 | 1.06 |
| noise_500m | <= 12 | 9.16 | 8.68 | 11.04 | 7.81 | 10.18 | 9.13 | 9.17 |

Under the 30-sample mismatch Monte Carlo at tt the same run meets
bw_ratio_mc (1.158 at worst) and peaking_mc (1.41 dB). The rail rows are
met: rail_drop 3.77 mV, rail_reference 40.9 to 113.3 uA, rail_startup
1.19 us at worst and rail_ringing at numerical noise. Of the stretch rows,
power (5.08 mW at most, at ff_1v32_125), w0_prediction (12.8 % at most)
and q_prediction (9.7 %) are met and psrr_100m is missed (5.11 to
6.43 dB). The layout is 28,015 um2 (tia.area_um2).

## How woosize size chooses

`woosize size` walks the designer's choices of design/tia.targets.tcl:
inverter lengths of 0.18, 0.2 and 0.25 um, inv1 of 8 to 32 fingers, load1
at a quarter to the whole of inv1, R_LF / R_GF from 0.5 to 1.5 in steps of
0.125, stage 3 at 0.5 to 1.5 times stage 1, and the rail's reference at
1.06 to 1.3 times the slow-cold unit's gm. For each candidate it sizes the
rail (the reference resistor's length and the pass device), finds VCORE
at every corner, takes the least R_G0 that leaves the high-gain setting
50 mV above V_C's lower bound at every corner, and the least M_GF that
reaches the low-gain setting 50 mV below the upper bound, with M_LF
tracking it. A candidate whose rail would regulate at the slow-cold
corner, and so miss rail_drop, is left out. The model then gives every
row at every corner, and each figure is judged with an allowance, a scale
and an offset that cover what the extracted layout has read worse than
the model.

The rows are then taken in the order tz_high_gain, tz_low_gain, peaking,
bw_ratio, noise_500m and bw_every_setting. Each row that some candidate
meets at every corner, together with the rows kept before it, becomes a
constraint. Among the candidates that meet every constraint, the least
worst shortfall of the other rows wins. A shortfall is measured against
the row's range: the bandwidth and the noise against their limits,
bw_ratio against its 0.25 above one, peaking against its 2 dB, and the
gain rows against the 8 dB between them. So a bw_ratio of 1.30 counts as
20 % short, as much as a bandwidth of 0.64 GHz. Where every row is met,
the least supply current at tt wins. We take peaking and bw_ratio before
the bandwidth because a response that peaks or moves with the gain hurts
every link, while a bandwidth a few percent short at one corner costs
least.

The search runs in two passes. The first takes every length, inv1, load1
and R_LF / R_GF with stage 3 equal to stage 1 and the reference at 1.06,
and the second gives the six best of the first every other stage-3 scale
and reference (refine_count). Each pass is shared among worker processes
(`-j N`, every core by default, `SIZE_JOBS` in make), and the outcome does
not depend on their number: the candidates come back in their own order
and the objective picks the first of equals. `sh doc/runs/size_benchmark.sh`
times `make size` at one worker and at every core and compares the
outputs byte for byte. Its run of 2026-12-23 on the 8-core machine, with
R_ref in rppd and 706 candidates, took 277.1 s at one worker and 112.5 s
at eight, with equal outputs. Other runs shared the cores at the time, and
each worker reads the tables afresh in each pass, so eight workers gain
2.5 times, not eight.

The allowances come from `tclsh doc/runs/allowances.tcl VALUES SIZES`,
which prints the model against a signoff run. Against the extracted layout
of attempt 2 the model read the bandwidth at least 0.935 times low, the
bandwidth ratio up to 0.086 low, the peaking up to 0.39 dB low (at
ff_1v32_m40) and the noise up to 1.10 times low. The targets carry {0.93 0},
{1 0.09}, {1.2 0.25} and {1.11 0} for these.

## The recorded attempts

Each attempt is a change of sizes or layout that went through a whole
`signoff run`, on a working copy of the project on 2026-12-22. The hand
design is the starting point (signoff run of 2026-12-22 before this study,
"Sizes and prediction of the adaptive TIA"). Its figures, predicted /
simulated:

| row | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|
| bw_every_setting, GHz | 1.082 / 1.062 | 0.626 / 0.614 | 0.697 / 0.685 | 1.525 / 1.522 | 1.206 / 1.209 | 1.083 / 1.062 | 1.086 / 1.066 |
| bw_ratio | 1.202 / 1.268 | 1.064 / 1.154 | 1.084 / 1.172 | 1.336 / 1.355 | 1.266 / 1.328 | 1.203 / 1.267 | 1.203 / 1.269 |
| peaking, dB | 1.26 / 2.29 | 0.23 / 0.69 | 0.26 / 0.79 | 2.32 / 4.27 | 1.16 / 2.32 | 1.31 / 2.34 | 1.25 / 2.26 |
| noise_500m, pA/rtHz | 8.82 / 9.96 | 11.89 / 12.90 | 13.86 / 15.41 | 6.49 / 7.35 | 9.18 / 10.61 | 8.85 / 9.97 | 8.80 / 9.92 |

**Attempt 1: sizes from `woosize size`, the hand layout.** The first
allowances came from the hand design's extraction (bandwidth {0.97 0},
ratio {1 0.09}, peaking {1.85 0.25}, noise {1.16 0}), and the search then
took the candidate of greatest worst margin. It chose L = 0.18 um, 10, 5,
15, 10 and 15 fingers, R_LF / R_GF = 1 (four units each) and M_GF and M_LF
of 13 fingers (65 um):

| row | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|
| bw_every_setting, GHz | 1.197 / 1.216 | 0.559 / 0.559 | 0.760 / 0.766 | 1.706 / 1.780 | 1.438 / 1.520 | 1.205 / 1.222 | 1.197 / 1.216 |
| bw_ratio | 1.208 / 1.306 | 1.035 / 1.112 | 1.089 / 1.178 | 1.351 / 1.405 | 1.315 / 1.406 | 1.209 / 1.305 | 1.208 / 1.306 |
| peaking, dB | 0.57 / 1.62 | 0.00 / 0.09 | 0.01 / 0.38 | 1.32 / 3.66 | 0.52 / 2.17 | 0.61 / 1.68 | 0.55 / 1.60 |
| noise_500m, pA/rtHz | 7.71 / 8.75 | 11.51 / 12.55 | 11.46 / 12.93 | 5.92 / 6.72 | 7.94 / 9.18 | 7.70 / 8.73 | 7.71 / 8.72 |

The noise improved and the peaking fell at four corners, but the
extraction still added more than 2 dB of peaking at ff_1v32_m40 to what
the model predicted. Peaking_mc reached 2.18 dB and bw_ratio_mc 1.333.

**Attempt 2: the same sizes, a layout with low-resistance signal nets.**
To find the extraction's extra peaking, the extracted netlist of the hand
design at ff_1v32_m40 was simulated with parts of its parasitics removed
(the ac bench's deck, ngspice by hand):

| extracted netlist | bw_min_ghz | bw_ratio | peaking_max_db |
|---|---|---|---|
| as extracted | 1.522 | 1.355 | 4.27 |
| every coupling and wire capacitance removed | 1.677 | 1.337 | 4.56 |
| every wire resistance divided by 1000 | 1.432 | 1.383 | 2.35 |
| wire resistance of IN, N1, N2 and OUT divided by 1000 | 1.427 | 1.377 | 2.35 |
| wire resistance of OUT alone divided by 1000 | 1.423 | 1.401 | 3.01 |
| wire resistance of VDD and VSS divided by 1000 | 1.532 | 1.359 | 4.31 |
| wire resistance of VC divided by 1000 | 1.522 | 1.355 | 4.27 |

So it is the wire resistance of the signal nets, and most of all of OUT,
whose port sat at the far end of its metal4 track from the stage-3
drains. The layout now puts OUT and IN on the stage row's metal2 (the
stage-3 drain bar and the stage-1 input pad), joins every piece of IN, N1,
N2 and OUT to its track by as many drops as fit (each drop has single
9 Ohm via2 and via3 cuts), and has 0.8 um tall drain bars and input pads
with a 2 x 2 via1 array onto each gate bus. Drops of different nets stay
1.2 um apart so that the N1 to N2 coupling grows from 10.8 to 12.4 fF
only. On the hand sizes at ff_1v32_m40 this took the peaking from 4.27 to
2.59 dB (`signoff sim signoff/tia.toml ac --corner ff_1v32_m40` on a
working copy). The signed-off run of attempt 2:

| row | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|
| bw_every_setting, GHz | 1.197 / 1.120 | 0.559 / 0.532 | 0.760 / 0.718 | 1.706 / 1.603 | 1.438 / 1.359 | 1.205 / 1.126 | 1.197 / 1.120 |
| bw_ratio | 1.208 / 1.274 | 1.035 / 1.082 | 1.089 / 1.145 | 1.351 / 1.408 | 1.315 / 1.401 | 1.209 / 1.275 | 1.208 / 1.276 |
| peaking, dB | 0.57 / 0.87 | 0.00 / 0.02 | 0.01 / 0.15 | 1.32 / 1.71 | 0.52 / 0.86 | 0.61 / 0.91 | 0.55 / 0.85 |
| noise_500m, pA/rtHz | 7.71 / 8.38 | 11.51 / 12.36 | 11.46 / 12.55 | 5.92 / 6.40 | 7.94 / 8.74 | 7.70 / 8.37 | 7.71 / 8.37 |

Peaking and peaking_mc are met at every corner, and the model's Q now lies
within 13.3 % of the extraction (q_prediction). The bandwidth ratio is not
met at five corners, and bw_ratio_mc reaches 1.318.

**Attempt 3: sizes from `woosize size` with the allowances of attempt 2,
without a rail.** With the allowances recalibrated on attempt 2 and the
rule of the most rows met, which the objective above has since replaced,
the search chose L = 0.25 um, 6, 3, 9, 6 and 9
fingers, R_LF / R_GF = 1 (five units each) and M_GF and M_LF of six
fingers (30 um). Its signoff run of 2026-12-22, predicted / simulated:

| row | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|
| bw_every_setting, GHz | 0.808 / 0.806 | 0.391 / 0.393 | 0.451 / 0.450 | 1.291 / 1.283 | 0.940 / 0.938 | 0.811 / 0.809 | 0.810 / 0.808 |
| bw_ratio | 1.015 / 1.043 | 1.010 / 1.022 | 1.010 / 1.025 | 1.102 / 1.161 | 1.077 / 1.114 | 1.015 / 1.042 | 1.015 / 1.044 |
| peaking, dB | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.09 / 0.35 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 |
| noise_500m, pA/rtHz | 10.02 / 10.84 | 15.16 / 15.98 | 17.16 / 18.46 | 6.87 / 7.42 | 10.02 / 11.07 | 10.04 / 10.85 | 9.98 / 10.77 |

Attempt 3 met six of the eight binding rows, attempt 2 four and attempt
1 two, and so attempt 3 stood until the rail. Each of the three trades the
slow corners against the fast ones.

### Attempts on the core rail

The core rail holds the fast corners back, so attempts 4 to 6 size the
inverters on it with the objective of "How woosize size chooses". Each
ran on a working copy of the project on 2026-12-23. The predicted column
is the model of the `make size` run that chose the sizes, over all ten
settings.

**Attempt 4: the wide search on the rail, R_ref in rhigh.** With the
allowances of attempt 3, the search chose L = 0.25 um, 20, 5, 25, 20 and
25 fingers, R_LF / R_GF = 0.5 (R_G0 four units, R_L0 two), M_GF of 9 and
M_LF of 18 fingers, the reference at 1.06 and 95 pass fingers (commit
36fedb2, with the layout and bench commits that follow it). The layout
was rebuilt for the longer stage row and the wider
pass device, with via rows cut into 2 um pieces, doubled stage-row rails
and straps on the rail's buses. Its first `signoff run` timed out on
the noise bench at ff_1v32_m40 after 30 minutes while two other runs
shared the cores. Its whole run came later, on a working copy of
af8345f on 2026-12-23 with the noise bench of commit 907384c and
`patience = 2`, and read the same figures at every other cell.
Predicted / simulated:

| row | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|
| bw_every_setting, GHz | 1.019 / 0.995 | 0.686 / 0.717 | 0.794 / 0.799 | 1.133 / 1.109 | 1.231 / 1.258 | 1.025 / 1.002 | 1.015 / 0.991 |
| bw_ratio | 1.069 / 1.133 | 1.052 / 1.039 | 1.030 / 1.068 | 1.112 / 1.181 | 1.159 / 1.256 | 1.071 / 1.136 | 1.067 / 1.131 |
| peaking, dB | 0.72 / 1.58 | 0.11 / 0.70 | 0.17 / 0.84 | 1.17 / 2.12 | 1.07 / 2.24 | 0.76 / 1.65 | 0.69 / 1.54 |
| noise_500m, pA/rtHz | 7.75 / 8.93 | 8.70 / 9.22 | 10.24 / 10.95 | 6.47 / 8.06 | 7.96 / 9.58 | 7.73 / 8.89 | 7.76 / 8.95 |

The slow-cold bandwidth rose from 0.383 to 0.717 GHz and noise_500m is
met at every corner, but peaking is missed at both ff corners and
bw_ratio at ff_1v32_125. tz_high_gain and tz_low_gain read 62.49 to
62.51 and 53.49 to 53.51 dBOhm. Under the 30 mismatch samples at tt,
bw_ratio reached 1.152 and peaking 1.87 dB. The rail rows are met
(rail_drop 3.75 mV, rail_reference 49.1 to 330.1 uA, rail_startup
1.07 us at worst); power is missed at 12.0 mW at ff_1v32_125, where
rhigh's bcs corner lets the reference run high, and psrr_100m at 5.68 to
7.72 dB. With the start-up circuit removed, rail_startup read 1.00 to
1.37 us. As in attempt 5, the working copy's rebuilt check and q_swap
fault failed for want of tables and `make size` output. The extraction
peaked 0.6 to 1.2 dB over the model, more than the allowance of attempt 3
held. The rail gives the fast
corners up to 2.3 times the slow-cold unit's gm (766.6 against 334.7 uS
at ff_1v32_125 by the model), and rhigh's spread between its resistor
corners is most of that ("The core rail of the adaptive TIA").

**Attempt 5: R_ref in rppd.** rppd spreads 1.22 times between wcs and bcs
where rhigh spreads 1.67 times, so with it the fast corners carry at
most 1.53 times the slow-cold unit's gm (480.2 against 314.5 uS at
ff_1v32_125). The search then chose L = 0.2 um, 24, 6, 30, 24 and 30
fingers, R_LF / R_GF = 0.5 (R_G0 four units, R_L0 two), M_GF of 14 and
M_LF of 28 fingers, the reference at 1.06 (R_ref 4.42 um) and 95 pass
fingers (commit 75b99e6, with the replica's VCORE rail hung from the
bus). A first run of it was stopped after its ac bench to free the cores
for attempt 6. Its whole `signoff run` came later, on a working copy of
75b99e6 on 2026-12-23 that carries three changes from main: the noise
bench of commit 907384c (V_C found under KLU, .noise on the sparse
solver, which read the same 7.81 pA/rtHz at ff_1v32_m40 in 5 minutes
instead of 18),
`patience = 2`, and the no_startup fault patch whose context follows
R_ref in rppd. That run read, predicted / simulated:

| row | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|
| bw_every_setting, GHz | 0.897 / 0.847 | 0.763 / 0.732 | 0.805 / 0.761 | 0.977 / 0.925 | 0.954 / 0.920 | 0.905 / 0.854 | 0.895 / 0.845 |
| bw_ratio | 1.074 / 1.126 | 1.032 / 1.075 | 1.046 / 1.094 | 1.108 / 1.161 | 1.111 / 1.180 | 1.077 / 1.128 | 1.073 / 1.125 |
| peaking, dB | 0.68 / 1.30 | 0.42 / 1.12 | 0.35 / 0.92 | 1.06 / 1.72 | 0.67 / 1.30 | 0.73 / 1.37 | 0.65 / 1.27 |
| noise_500m, pA/rtHz | 8.07 / 9.15 | 8.11 / 8.69 | 9.88 / 11.04 | 6.80 / 7.81 | 8.73 / 10.17 | 8.05 / 9.12 | 8.07 / 9.16 |

Every binding row is met but the bandwidth at the two slow corners, and
tz_high_gain and tz_low_gain read 62.49 to 62.51 and 53.48 to
53.51 dBOhm. Over the 30 mismatch samples at tt, bw_ratio reached 1.157
and peaking 1.66 dB. The rail rows are met (rail_drop 3.77 mV,
rail_reference 40.9 to 113.3 uA, rail_startup 1.19 us at worst), power
is 5.08 mW at most and psrr_100m is missed at 5.11 to 6.43 dB. With the
start-up circuit removed (fault no_startup), rail_startup read 1.01 to
1.42 us, so that fault is not caught here either. The run's rebuilt
check and its q_swap fault failed because the working copy had no
tables and no `make size` output, which they read; its w0 and q rows
were not measured. Against the model, this extraction read the
bandwidth 0.944 to 0.964 times, bw_ratio 0.043 to 0.069 higher, peaking
0.57 to 0.70 dB higher and the noise 1.07 to 1.17 times. The targets
now carry {0.94 0}, {1 0.07}, {1 0.75} and {1.12 0} for these, chosen
from the first run's figures, and the search with them chose the same
sizes. The noise allowance of 1.12 is less than the 1.17 read here at
ff_1v32_125, where noise_500m is met with 15 % to spare.

**Attempt 6: the same sizes, a layout with low-resistance rppd
terminals and less N1 to N2 coupling (adopted).** The extracted netlist
of attempt 5 at ff_1v32_m40 was simulated with parts of its parasitics
removed, as in attempt 2, at the high- and low-gain settings (the ac
bench's deck, ngspice by hand, which gives the full run's figures there):

| extracted netlist, ff_1v32_m40 | peaking_max_db | bw_min_ghz | bw_ratio |
|---|---|---|---|
| as extracted | 1.73 | 0.925 | 1.161 |
| wire resistance of IN, N1, N2 and OUT divided by 1000 | 1.24 | 0.903 | 1.172 |
| wire resistance of N1 and N2 divided by 1000 | 1.13 | 0.898 | 1.141 |
| wire resistance of OUT alone divided by 1000 | 1.71 | 0.920 | 1.172 |
| wire resistance of IN alone divided by 1000 | 1.86 | 0.934 | 1.177 |
| resistance at the four rppd chain terminals divided by 1000 | 1.43 | 0.914 | 1.167 |
| the 26.0 fF between N1 and N2 removed | 1.43 | 0.966 | 1.134 |
| the 9.5 fF between IN and OUT removed | 2.24 | 0.936 | 1.162 |

So this time it is N1 and N2, the ends of the rppd chains (about 40 Ohm
each through single cuts and a long metal3 drop) and M_LF's source and
drain strips, doubled in metal2 side by side along every finger. The
layout now leaves each terminal of a chain by two via1, via2 and metal3
drops, and doubles M_LF's strips only next to their bars, which takes the
N1 to N2 coupling from 26.8 to 16.7 fF. `signoff sim signoff/tia.toml ac
--corner ff_1v32_m40` on the two layouts read 1.726 and 1.469 dB. The
targets' peaking allowance is {1 0.5} for this layout, and the search
chose the sizes of attempt 5 again (commit fb9ae60). Its `signoff run` is
the CI run of commit 58803a3 (the same design), predicted / simulated:

| row | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|
| bw_every_setting, GHz | 0.897 / 0.854 | 0.763 / 0.737 | 0.805 / 0.766 | 0.977 / 0.934 | 0.954 / 0.926 | 0.905 / 0.861 | 0.895 / 0.851 |
| bw_ratio | 1.074 / 1.125 | 1.032 / 1.073 | 1.046 / 1.093 | 1.108 / 1.161 | 1.111 / 1.182 | 1.077 / 1.127 | 1.073 / 1.124 |
| peaking, dB | 0.68 / 1.08 | 0.42 / 0.92 | 0.35 / 0.74 | 1.06 / 1.47 | 0.67 / 1.07 | 0.73 / 1.15 | 0.65 / 1.06 |
| noise_500m, pA/rtHz | 8.07 / 9.16 | 8.11 / 8.68 | 9.88 / 11.04 | 6.80 / 7.81 | 8.73 / 10.18 | 8.05 / 9.13 | 8.07 / 9.17 |

The layout took 0.18 to 0.25 dB of peaking off every corner of attempt 5
and moved the bandwidth by less than 1 %. It is adopted because it meets
every row that attempt 5 meets with more room, and the slow-cold
bandwidth, 0.737 GHz, is the best that the three attempts on the rail
reached. Against the model, the extraction now reads the peaking 0.39 to
0.51 dB higher and the noise 1.07 to 1.17 times.


## Why the bandwidth row stays out of reach

Without a rail, the self-biased inverters set their own current, and it
spreads with the corner. By the tables (`::tia::self_bias`, L = 0.25 um,
one 2 um / 4 um finger pair), a unit inverter draws 11.0 uA at ss, 1.08 V,
-40 C, 24.8 uA at ss, 1.08 V, 125 C, 47.0 uA at tt and 98.5 uA at ff,
1.32 V, -40 C. The loop's w0 and Q both rise with g_m, so the fast corners
set how much g_m the design may have (the bandwidth ratio and the
peaking) and the slow corners how much it needs (bandwidth and noise).
Attempts 1 to 3 show the trade: as the inverters shrink from attempt 2 to
attempt 3, the ratio at ff_1v32_m40 falls from 1.408 to 1.161 and the
least bandwidth at ss_1v08_m40 from 0.532 to 0.393 GHz.

The core rail narrows that spread but does not close it. With R_ref in
rppd, the model's unit gm is 314.5 uS at ss_1v08_m40, where the rail is
saturated, and 406 to 480 uS at the corners where it regulates (1.46 times
at ff_1v32_m40, 1.53 times at ff_1v32_125). What is left is rppd's own
spread between its resistor corners, the reference's margin of 1.06 over
the slow-cold gm, which keeps the rail saturated there under mismatch,
and the MOS corners. In the search of attempt 6, every candidate with more
slow-cold bandwidth than the chosen one misses one of two rows: peaking
at ff_1v32_m40, where the same inverters have the most gm, or noise_500m
at ss_1v08_125, where the rail gives the least gm but one. For example,
L = 0.18 um with 16, 4, 20, 16 and 20 fingers and R_LF / R_GF = 0.75
reads 0.780 GHz at ss_1v08_m40 by the model, but 11.17 pA/rtHz at
ss_1v08_125 (12.51 with the allowance), and 1.50 dB of peaking at
ff_1v32_m40 (2.00 with it, at the limit). The best model figure inside the
other rows is 0.763 GHz, and the extraction reads the bandwidth 0.94 to
0.97 times the model, so about 0.74 GHz is what the letter's topology
gives on this rail. Even with the slow corners alone and no fast corner
to hold back, the search reached 0.792 GHz by the model ("Where the
design stands" in the architecture), because more g_m raises the
slow corners' own Q past the peaking limit first.

## Remedy 2: the feedback devices, an isolbox and a V_C rail above VDD

`woosize size` takes the least M_GF (with M_LF tracking it) that reaches
the low-gain setting at every corner with 50 mV of V_C margin. On the
adopted sizes that is six fingers of 5 um at L = 0.5 um, and the margin at
ss_1v08_m40, below the 0.98 V bound, is 53.3 mV predicted (`tclsh
doc/runs/corner_study.tcl design/tia.sizes.tcl`) and 56.2 mV simulated
(vc_low_v of 0.9238 V in the ac bench of the signoff run above). The
devices stay in weak inversion across the settings at that corner.

An isolbox with the device's p-well tied to OUT (M_GF) and N2 (M_LF)
takes the body effect off. On the hand sizes the model (`tclsh
doc/runs/corner_study.tcl SIZES --bulk source`) lowers every V_C by 60 to
80 mV, so the margin at ss_1v08_m40 grows from 74 to 132 mV, and leaves
the rows within 0.05 of their values. On the schematic (`sh
doc/runs/isolbox/run.sh`) the margin grows from 80 to 137 mV, but the
bandwidth falls at every corner (0.646 to 0.592 GHz at ss_1v08_m40 with
the bulk moved alone, 0.563 GHz with the kit's isolbox on VDD) and tt
then peaks 2.04 dB. The kit's Magic extraction gives the box 0.47 fF
where its model gives 24.7 fF, and the kit's netgen setup knows no
isolbox, so the box could not be signed off as drawn. It is not adopted.

A V_C rail above VDD (the lead's decision) would let M_GF work at a
higher V_GS. `tclsh doc/runs/vc_rail.tcl SIZES 0 0.2 0.4` resizes M_GF
for each rail and reports the slow-cold corner:

| sizes | rail above VDD | M_GF | V_C span of the settings | slope at low gain | margin | bw_min | bw_ratio | peaking | noise |
|---|---|---|---|---|---|---|---|---|---|
| adopted | 0 | 30 um | 52 mV | 0.34 dB/mV | 53 mV | 0.390 GHz | 1.102 | 0.09 dB | 17.16 |
| adopted | 0.2 V | 5 um | 98 mV | 0.13 dB/mV | 154 mV | 0.393 GHz | 1.091 | 0.03 dB | 16.83 |
| attempt 1 | 0 | 65 um | 72 mV | 0.25 dB/mV | 53 mV | 0.559 GHz | 1.351 | 1.32 dB | 11.51 |
| attempt 1 | 0.2 V | 10 um | 105 mV | 0.13 dB/mV | 172 mV | 0.579 GHz | 1.338 | 1.06 dB | 11.15 |
| attempt 1 | 0.4 V | 5 um | 142 mV | 0.09 dB/mV | 316 mV | 0.581 GHz | 1.345 | 1.04 dB | 11.13 |

The figures of the rows are the model's worst over the seven corners. A
rail of 0.2 V cuts the gain's slope against V_C at the low-gain end by
half or more (so the V_C generator's error and the replica's V_t
mismatch cost that much less), makes M_GF about a sixth as wide and
triples the V_C margin. It buys little in the rows, because the feedback
devices' capacitance is small beside the inverters'. At 0.2 V the adopted
sizes already want less than one 5 um finger, so a rail would come with a
longer or narrower M_GF.

## Remedy 3: a core rail held by a replica

doc/runs/rail/core_rail.sp is a core rail in kit devices: a replica of
the unit inverter on VCORE, a constant-g_m reference (rppd, K = 4,
cascoded) set to the unit's current at ss, 1.08 V, 125 C (24.8 uA), a
current comparison and gate driver with Miller compensation in cap_cmim,
a 400 um PMOS pass device (40 fingers of 10 um at L = 0.13 um) and 37.7 pF
of cap_cmim on VCORE. At the slow corners the replica cannot reach the
reference, so the loop pulls the pass gate to VSS. It was run on the
schematic and on the extracted hand design, not drawn (`sh
doc/runs/rail/run.sh`, 2026-12-22, which takes the netlists of the last
`make` and `signoff run`, here those of the hand design):

| corner | VCORE | drop | core current on the rail / on VDD |
|---|---|---|---|
| tt | 1.088 V | 111.5 mV | 1.27 / 2.07 mA |
| ss_1v08_m40 | 1.077 V | 3.1 mV | 0.47 / 0.48 mA |
| ss_1v08_125 | 1.072 V | 8.2 mV | 1.05 / 1.09 mA |
| ff_1v32_m40 | 1.027 V | 292.5 mV | 1.27 / 4.33 mA |
| ff_1v32_125 | 1.046 V | 273.9 mV | 2.17 / 4.69 mA |
| sf_1v20_27 | 1.090 V | 110.0 mV | 1.27 / 2.06 mA |
| fs_1v20_27 | 1.086 V | 114.4 mV | 1.26 / 2.08 mA |

The drop at the slow corners stays under the 10 mV of design review T2.
With the TIA as load and the loop broken at the sense gate, the loop has
42 dB of gain and 100 degrees of phase margin at ff, 1.08 V, -40 C, where
the pass device is in triode (60 mV across it), and 114 and 115 degrees
at ff_1v32_m40 and ff_1v32_125. A 200 uA load step settles to 1 mV in 85
to 176 ns. The hand design's rows on the rail, predicted (`tclsh
doc/runs/corner_study.tcl SIZES --core CORNER=VCORE ...` with the hand
sizes, design/tia.sizes.tcl before this study, and the VCOREs above) / simulated on the extracted hand layout:

| row | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|
| bw_every_setting, GHz | 0.880 / 0.863 | 0.619 / 0.606 | 0.685 / 0.673 | 0.966 / 0.951 | 0.919 / 0.912 | 0.883 / 0.866 | 0.879 / 0.861 |
| bw_ratio | 1.141 / 1.220 | 1.062 / 1.155 | 1.081 / 1.172 | 1.179 / 1.244 | 1.174 / 1.254 | 1.142 / 1.220 | 1.140 / 1.221 |
| peaking, dB | 0.78 / 1.48 | 0.21 / 0.66 | 0.23 / 0.73 | 1.14 / 1.88 | 0.69 / 1.34 | 0.81 / 1.53 | 0.75 / 1.45 |
| noise_500m, pA/rtHz | 10.16 / 11.34 | 12.02 / 13.06 | 14.02 / 15.62 | 8.35 / 9.40 | 10.90 / 12.50 | 10.13 / 11.34 | 10.12 / 11.36 |

On the old layout, the rail alone brought the hand design's peaking under
2 dB at every corner and its ratio to 1.254 at worst, at the price of
noise at the regulated corners (12.50 pA/rtHz at ff_1v32_125) and with the
slow corners unchanged. The rail's own replica node follows the TIA's V_M
within 0.03 mV at every corner, while an inverter on VDD sits up to
126 mV above it (ff_1v32_m40), so the V_C generator's replica must take
V_M from the rail's block (design review T3). The rail is not adopted in
this study: the adopted sizes already meet the ratio and peaking without
it, its 25,000 um2 of decoupling is 48 times the adopted TIA's 520 um2, and it
changes the cell's ports. It is the way to hold the fast corners if
larger inverters are wanted for the slow ones.

The rail was adopted after this study, with a reference in rhigh and ten
replica fingers in place of this draft's; "The core rail of the adaptive
TIA" gives it. The scripts of this section (doc/runs/rail/run.sh and its
decks) expect the cell of that time, with the ports IN OUT VC VDD VSS, so
they no longer run on today's netlists.

## The crossings

`sh doc/runs/crossings.sh` runs the ac, noise, railop and loadstep benches
on the extracted layout at four crossings that the specification's ranges
allow, outside the locked corners, from a scratch copy of the
configuration: ss, 1.08 V, -40 C with rppd and cap_cmim at bcs; ff,
1.08 V, 125 C at wcs; ss, 1.32 V, -40 C; and ff, 1.08 V, -40 C, where the
pass device leaves saturation while the rail regulates. On the
adopted design (its run of 2026-12-23, folder
build/crossings/20261223-063830.mzrd of a working copy at commit
f3396a9):

| crossing | tz_high_dbohm | bw_min_ghz | bw_ratio | peaking_max_db | in_500meg_max_parthz | VCORE | I_ref | ring_pct |
|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C, res and cap bcs | 62.50 | **0.739** | 1.074 | 0.82 | 8.66 | 1.076 V | 51.6 uA | 3.0e-5 |
| ff, 1.08 V, 125 C, res and cap wcs | 62.50 | **0.780** | 1.118 | 0.71 | 10.88 | 0.802 V | 80.6 uA | 5.7e-7 |
| ss, 1.32 V, -40 C | 62.50 | 0.831 | 1.101 | 1.21 | 8.37 | 1.104 V | 47.4 uA | 2.8e-6 |
| ff, 1.08 V, -40 C, res and cap bcs | 62.50 | 0.873 | 1.136 | 1.23 | 7.96 | 0.922 V | 57.5 uA | 1.5e-6 |

The low-gain row reads 53.49 to 53.52 dBOhm at all four. Every row is met
but the bandwidth at the first two crossings. At ss, 1.08 V, -40 C the rail
is saturated (3.6 mV of drop) and the figures are those of ss_1v08_m40. At
ff, 1.08 V, 125 C the wcs reference holds the unit at little more gm than
at ss_1v08_125, and the hot devices are slow, so the bandwidth falls to
0.780 GHz. Both are the bandwidth row that signoff/pending already holds,
and its row gives the crossing's figure, so no crossing is added to the
corners of signoff/tia.toml. The rail regulates at ff, 1.08 V, -40 C with
158 mV across the pass device, which is then in triode, and after the
load step VCORE rings by no more than numerical noise, so the loop stays
stable there.
