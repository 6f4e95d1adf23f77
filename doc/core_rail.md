# The core rail of the adaptive TIA

Every inverter of the TIA runs from VCORE, a rail that the cell `core_rail`
regulates from VDD inside `tia`. A self-biased inverter's current follows
the corner, 11.0 uA a unit at ss_1v08_m40 against 98.5 uA at ff_1v32_m40,
so without a rail the fast corners cap the gm that the loop may have while
the slow ones starve. The rail holds the fast corners back to about the gm
that the slow-cold corner reaches by itself, and leaves the slow corners
alone, so that the inverters can later be sized for the slow ones.

## How it works

A replica of the unit inverter, ten fingers of 2 um / 4 um at the TIA's L
(0.2 um in the committed sizes) with input and output tied at node vm, runs from VCORE beside the TIA. A
constant-gm reference sets I_ref. The pmos M_ref sources 2.5 I_ref into
node a, and the sense device M_sense, ten unit nmos fingers with their
gate on vm, sinks what the replica's nmos carries. When the replica draws
more than its share, a falls, the driver M_drv lets the pass gate g rise,
and the pmos pass device M_pass gives VCORE less. So in regulation each
unit finger of the replica, and with it each unit of the TIA, carries
2.5 I_ref / 10, and its gm is the reference's.

| port | role |
|---|---|
| VDD | supply, 1.08 to 1.32 V, drawn on by the rail alone |
| VCORE | the regulated core rail of every inverter, a port of `tia` because the V_C generator's replica must run from it |
| VSS | ground and substrate |
| NREF | top of the reference resistor, labelled in `tia` so that the benches read the reference current |

The replica and the sense device sit in one row of twenty unit fingers
with a dummy at each end. The drain strips go alternately to vm and to a,
so the fingers fall as vm a a vm vm a a vm and the two devices share one
centroid. Extraction splits the row into the two devices of ten fingers.

The reference is a beta multiplier: M_b1 and M_b2, four times wider with
the resistor R_ref in its source, at L = 1 um, and a pmos mirror at
L = 1 um. Its gm follows 1/R_ref. R_ref is set so that at ss, -40 C and
the resistor corner wcs the reference asks for 1.06 times the gm that the
unit reaches at 1.08 V by itself (334.7 uS by the tables). At ss_1v08_m40 the replica then cannot
reach its share, the driver pulls g to VSS, and only the pass device's
on-resistance lies between VDD and VCORE. Everywhere else the rail
regulates.

R_ref is rppd. The rail was first built with rhigh, whose resistance
falls about 2300 ppm/K, so that the hot corners would get the 30 % more
gm that their noise wants. The price was rhigh's wider spread between
the resistor corners (1700 against 1020 Ohm/sq at wcs and bcs, where rppd
has 286 against 234). `sh doc/runs/rail/resistor_mix.sh` (2026-12-23)
weighs the choice at 1.32 V, where the rail regulates at every process
corner. Each column is the unit gm over that of ss at -40 C:

| R_ref | ss_m40, uS | ss_125 / ss_m40 | ff_m40 / ss_m40 | ff_125 / ss_m40 | ff_125 / ff_m40 | tt / ss_m40 |
|---|---|---|---|---|---|---|
| rhigh | 378 | 1.39 | 1.58 | 2.05 | 1.30 | 1.41 |
| two thirds rhigh, one third rppd | 385 | 1.26 | 1.43 | 1.75 | 1.22 | 1.30 |
| half and half | 399 | 1.20 | 1.38 | 1.62 | 1.17 | 1.26 |
| one third rhigh | 415 | 1.15 | 1.33 | 1.49 | 1.12 | 1.22 |
| rppd | 454 | 1.04 | 1.24 | 1.29 | 1.04 | 1.14 |

The sizing on the rail ("The corner study of the adaptive TIA",
attempts 4 and 5) showed that the spread, not the slope, decides. With
rhigh the fast corners carry up to 2.3 times the slow-cold gm, and their
peaking and bandwidth ratio cap the inverters long before the slow-cold
bandwidth is reached. The slow-hot corner's noise gains little from the
slope, because the rail is saturated there or nearly so. So R_ref moved
to rppd, which takes the fast corners down to about 1.5 times.

The loop has three gain stages: the sense device at node a, the driver at
g and the pass device at VCORE. A Miller capacitor C_c with a zero
resistor R_z from a to g makes a dominant and g fast, and the zero of R_z
C_c takes the phase back before VCORE's own pole, which C_dec sets. The
start-up device M_su1 pulls the mirror's gate pb down while M_su3, a weak
pmos of L = 20 um, holds su high because nb is still low. Once the
reference runs, M_su2 pulls su to VSS and M_su1 is off.

## Sizes

Every size is in design/tia.sizes.tcl, written by `woosize size` from the
`rail` choices of design/tia.targets.tcl. Two of them are computed: the
length of R_ref, which sets the reference's gm at ss, -40 C, wcs, 1.08 V,
and the pass device's fingers, the fewest that keep VDD - VCORE at
ss_1v08_m40 within 3 mV at full core current by the model. The rest are
choices. A cap_cmim unit of 25 um x 25 um is 0.94 pF in the kit's model
at cap_typ (`sh doc/runs/rail/cmim_unit.sh`, 2026-12-23).

| device | role | size |
|---|---|---|
| M_rep_n, M_rep_p | replica of the unit inverter | 10 x 2 um / 10 x 4 um, L 0.2 um |
| M_sense | sense device | 10 x 2 um, L 0.2 um |
| M_b1, M_b2 | constant-gm pair | 5 x 5 um and 20 x 5 um, L 1 um |
| M_p1, M_p2, M_load | pmos mirror and the driver's load | 4 x 4 um, L 1 um |
| M_ref | mirror copy into node a, 2.5 times M_p2 | 10 x 4 um, L 1 um |
| M_drv | gate driver | 2 x 2 um, L 0.25 um |
| M_pass | pass device | 95 x 10 um, L 0.13 um |
| M_su1, M_su2, M_su3 | start-up | 1 um / 0.5 um, 5 x 2 um / 0.25 um, 0.3 um / 20 um |
| R_ref | reference resistor, rppd | 1 um x 4.42 um |
| R_z | zero resistor, rppd | 1 um x 8 um |
| C_c | Miller capacitor, cap_cmim | 12 units of 25 um x 25 um, 11.3 pF |
| C_dec | decoupling on VCORE, cap_cmim | 10 units of 25 um x 25 um, 9.4 pF |

The layout of `core_rail` is 166.0 um x 150.8 um, 25,030 um2, and `tia`
with it 28,393 um2 (tia.area_um2 of the signoff run below), against about
3,300 um2 for the TIA's own rows. The 22 MIM units of C_c and C_dec take
most of it. They sit beside the rail's circuit rows, so about a quarter of
the cell could be saved by placing them over the rows.

## At every corner

The figures of this section, of the loop and of the mismatch are those
of the rail's first sign-off, with R_ref in rhigh and the inverters of
the corner study's attempt 3. The adopted design's rail rows are in
doc/datasheet.md, and its VCORE by the model against the .op, with R_ref
in rppd, is in "Sizes and prediction of the adaptive TIA".

VCORE by the model is `tclsh woosize/woosize.tcl predict --corner C --res
R --vdd V --temp T --vc 0.6`. The schematic's .op is `sh
doc/runs/rail/corners.sh` (V_C = VDD / 2), which also gives the gm of a
unit inverter as the replica's gm_n + gm_p over its fingers. The extracted
VCORE, drop and reference current are the railop bench of the signoff
run of 2026-12-23 (`tclsh doc/runs/rail/bench_figures.tcl
build/signoff/tia/spec railop vcore_v drop_mv iref_ua`), at the
high-gain setting. All three runs are of 2026-12-23 on the sizes above.

| corner | rail | VCORE, model | VCORE, .op | VCORE, extracted | drop, extracted | core current, .op | I_ref, extracted | unit gm, model | unit gm, .op |
|---|---|---|---|---|---|---|---|---|---|
| tt | regulates | 1.0819 V | 1.0775 V | 1.077 V | 123.2 mV | 903 uA | 121.1 uA | 534 uS | 527 uS |
| ss_1v08_m40 | saturated | 1.0770 V | 1.0768 V | 1.074 V | 5.7 mV | 353 uA | 50.7 uA | 335 uS | 334 uS |
| ss_1v08_125 | saturated | 1.0723 V | 1.0709 V | 1.066 V | 14.5 mV | 786 uA | 143.2 uA | 402 uS | 401 uS |
| ff_1v32_m40 | regulates | 1.0280 V | 1.0244 V | 1.024 V | 296.1 mV | 936 uA | 124.0 uA | 623 uS | 616 uS |
| ff_1v32_125 | regulates | 1.1545 V | 1.1684 V | 1.178 V | 142.5 mV | 2373 uA | 350.6 uA | 767 uS | 784 uS |
| sf_1v20_27 | regulates | 1.0850 V | 1.0809 V | 1.080 V | 119.7 mV | 912 uA | 122.2 uA | 538 uS | 532 uS |
| fs_1v20_27 | regulates | 1.0780 V | 1.0736 V | 1.073 V | 127.1 mV | 893 uA | 119.9 uA | 532 uS | 525 uS |
| ff, 1.08 V, -40 C, bcs | regulates | 1.0034 V | 0.9988 V | not run | not run | 809 uA | not run | 573 uS | 564 uS |

The model lies within 5 mV of the .op everywhere but ff_1v32_125, where
it reads 13.9 mV low. There it reads the sense current 2.4 % low, from
b2's body effect interpolated between the tables' V_SB of 0 and 0.3 V and
from the mirror copies corrected only at the tables' V_DS points, and
that corner moves VCORE most for a percent of current. tests/rail_model.test
holds the model to the .op within 10 mV at tt and ss_1v08_m40 only. Note
that ss_1v08_125 saturates too, because rhigh gives the hot corner more
reference current than the replica can draw at 1.08 V, so the slow-hot
corner loses no gm to the rail. The rail_drop row holds at ss_1v08_m40
only (5.7 mV against 10 mV on the extracted layout). At the regulated
corners the drop is regulation, not loss.

The unit gm at ss_1v08_m40 is 334 uS, the slow-cold gm that the rail
leaves alone. At tt the rail holds 1.58 times it and at ff_1v32_m40 1.84
times, because rhigh is 1.2 times lower at typ and 1.67 times lower at bcs
than at wcs, and the reference's own devices change with the corner.

## The loop

`make rail-loop` (tools/rail_loop.sh on xschem/tb/rail_loop.sp) breaks the
loop at the sense device's gate in the schematic, with the TIA as the
rail's load, and measures it by Middlebrook's double injection: a series
voltage source and a shunt current source, each run alone, give T = (Tv
Ti - 1) / (Tv + Ti + 2). Run of 2026-12-23:

| corner | VCORE | drop | loop gain at 10 Hz | crossover | phase margin |
|---|---|---|---|---|---|
| tt | 1.0775 V | 122.5 mV | 47.6 dB | 139.4 MHz | 96.6 degrees |
| ss_1v08_m40 | 1.0768 V | 3.3 mV | -33.3 dB | none, saturated | - |
| ss_1v08_125 | 1.0709 V | 9.1 mV | -40.9 dB | none, saturated | - |
| ff_1v32_m40 | 1.0244 V | 295.6 mV | 53.5 dB | 236.5 MHz | 75.8 degrees |
| ff_1v32_125 | 1.1685 V | 151.5 mV | 29.1 dB | 234.6 MHz | 94.5 degrees |
| sf_1v20_27 | 1.0809 V | 119.1 mV | 47.4 dB | 137.6 MHz | 97.4 degrees |
| fs_1v20_27 | 1.0736 V | 126.4 mV | 47.9 dB | 142.6 MHz | 95.4 degrees |
| ff, 1.08 V, -40 C | 0.9988 V | 81.2 mV | 46.1 dB | 95.0 MHz | 118.8 degrees |

Every regulating corner has at least 60 degrees. At ff, 1.08 V, -40 C the
pass device has 81 mV across it and works near the edge of saturation,
and the margin is the widest. tests/rail_loop.test runs the same control
script on a loop of two transconductors with poles at 1 kHz and 10 MHz and
a loaded return node, where the hand calculation gives 54.0 dB, 0.499 MHz
and 87.3 degrees. The script reads them within 0.05 dB, 1 % and 0.5
degrees, the voltage injection alone reads 60 dB there, and a current
injection of the wrong sign misses by more than 3 dB. 
## Start-up, load step and supply rejection

These are the rail's rows on the extracted layout, from the CI run of
commit 44f158f on a clean clone, pinned to two cores by
`sh tools/bench_ci.sh 2,3` (2026-12-23), read with `tclsh
doc/runs/rows_table.tcl build/signoff/tia/spec/values.csv rail_drop
rail_reference rail_startup rail_startup_held rail_ringing psrr_100m
power`:

| row | limit | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|---|
| rail_drop, mV | <= 10 | - | 3.771 | - | - | - | - | - |
| rail_reference, uA | >= 1 | 66.8 | 40.88 | 74.18 | 64.76 | 113.3 | 67.26 | 66.23 |
| rail_startup, us | <= 10 | 1.104 | 0.9951 | 1.189 | 1.072 | 1.012 | 1.104 | 1.113 |
| rail_startup_held, us | <= 10 | 0.1524 | 0.02243 | 0.07092 | 0.1569 | 0.03054 | 0.1551 | 0.156 |
| rail_ringing, % | <= 20 | 8.9e-07 | 0 | 2.4e-06 | 1.0e-06 | 1.4e-06 | 1.5e-06 | 8.9e-07 |
| psrr_100m (stretch), dB | >= 20 | 5.674 | 5.245 | 6.426 | 5.113 | 5.264 | 5.725 | 5.652 |
| power (stretch), mW at 1.32 V | <= 6 | 3.213 | 2.17 | 3.773 | 2.967 | 5.084 | 3.237 | 3.184 |

The start-up bench ramps VDD from 0 V in 1 us with every node at 0 V, and
VCORE, OUT and the reference settle within 190 ns of the ramp's end. At ff_1v32_m40 VCORE
swings between 0.88 and 1.24 V for about 100 ns as the pass device takes
up regulation at the ramp's end. That transient is sensitive to its time
steps: its settle figure moved from 1.008 to 1.072 us between the CI runs
of 2c4b0bb and 44f158f, and the same deck without its new `.ic` lines, or
on the old extraction, reads 1.072 us as well, so the move comes with the
deck's other changes (its reset and the search's probes before the ramp).
A second run starts at full VDD with the loop held at zero current, NB and
NREF at 0 V in its operating point, and releases them at t = 0. The start-up
devices then lift the loop within 160 ns at every corner. Each run lasts
20 us, so a reference that stays at zero reads past the 10 us limit. The load
step draws 100 uA out of VCORE with 1 ns edges. With 76 to 119 degrees of
phase margin VCORE returns without crossing its final value, so ring_pct
reads numerical noise. ring_pct counts what VCORE swings past its final
value once its first swing away has come back through it, over the
largest deviation. Read literally as any excursion past the final value,
the regulated dip itself would count, and a rail that sags and recovers
slowly, as at ss_1v08_m40, would read 17 %.

Supply rejection is the rail's weak point. `sh doc/runs/rail/supply.sh`
(2026-12-23) gives the schematic's ratios at tt, with V_C near the
high-gain setting, for the rail as drawn and for two changes that were
tried on it:

| rail | v_core/v_dd at 1 MHz | 10 MHz | 100 MHz | v_out/v_dd at 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| as drawn | -16.2 dB | -4.6 dB | -1.9 dB | -23.3 dB | -11.6 dB | -7.4 dB |
| 1.9 pF more from g to VDD | -16.2 dB | -4.4 dB | -1.8 dB | -23.3 dB | -11.4 dB | -7.4 dB |
| twice the decoupling | -16.2 dB | -4.5 dB | -2.1 dB | -23.3 dB | -11.5 dB | -7.7 dB |

Already at 1 MHz VCORE takes a sixth of the supply's ripple, because the
reference's mirrors are not cascoded and its current moves with VDD, and
at 100 MHz VCORE follows VDD, so the TIA passes about half of it to OUT,
as a bare inverter does. Neither change helps. psrr_100m stays a missed
stretch row at every corner, and at ss_1v08_m40, where the rail does not
regulate, it is expected to miss (design review U5).

The fault no_startup (tests/faults/no_startup.patch) removes the start-up
devices from the schematic and the layout. In the fault run of the same CI
run, leakage and the coupling of the ramp still carry the loop out of its
zero-current state after the VDD ramp, and rail_startup reads 1.01 to
1.42 us (ss_1v08_m40 the slowest). Held at zero current and released, the
loop without help leaves that state by leakage alone, in 0.10 to 3.2 us
at six corners, but not at ss_1v08_m40, where the leakage is least and
held_settle_us reads the run's end, 20 us. So rail_startup_held is the
row that catches the fault, and signoff/tia.toml names it.

| fault run | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|
| settle_us | 1.104 | 1.423 | 1.187 | 1.011 | 1.012 | 1.104 | 1.114 |
| held_settle_us | 0.611 | 20 | 0.189 | 3.216 | 0.102 | 1.134 | 0.434 |

## Mismatch

`sh doc/runs/rail/mismatch.sh` runs 30 mismatch samples of the
schematic's .op at tt and ff_1v32_m40 and reads the TIA's core current on
an ammeter between the rail and the inverters. With `--rail-only` the
TIA's own devices get no mismatch, so the spread is that of the rail's
current path. Runs of 2026-12-23:

| run | tt | ff_1v32_m40 |
|---|---|---|
| 30 samples, every device | 3.22 % | 3.50 % |
| 30 samples, rail only | 2.70 % | 3.10 % |
| 200 samples, rail only | 2.59 % | 2.94 % |

So the rail's current path sits at its 3 % target, 2.6 % at tt and 2.9 %
at ff_1v32_m40 by the 200-sample estimate, with hardly a margin. The
30-sample figures scatter by about a tenth around it. The TIA's own inverters add
their part on top when every device has its mismatch. The sense device and
the replica's nmos form the pair whose mismatch moves vm directly. More
fingers on them would cost current, and the power row at ff_1v32_125 has
1 % left. VCORE's own spread is 5 to 7 mV. The signoff run's 30-sample Monte Carlo rows at tt include the rail
and are met: bw_ratio_mc 1.043 at worst and peaking_mc 0 dB.

## The TIA on the rail

The rail was first signed off with the inverters of the corner study's
attempt 3 (L = 0.25 um, 6/3/9/6/9 fingers) and R_ref in rhigh. Their rows without the rail are the signoff run of
2026-12-22 in "The corner study of the adaptive TIA" ("Where the adopted
design stands"). On the rail they are the signoff run of 2026-12-23
(`tclsh doc/runs/rows_table.tcl build/signoff/tia/spec/values.csv`). A
cell reads without / with the rail:

| row | limit | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|---|
| tz_high_gain | >= 62 | 62.51 / 62.5 | 62.51 / 62.51 | 62.5 / 62.5 | 62.49 / 62.5 | 62.5 / 62.5 | 62.5 / 62.5 | 62.49 / 62.49 |
| tz_low_gain | <= 54 | 53.49 / 53.52 | 53.49 / 53.51 | 53.5 / 53.5 | 53.5 / 53.49 | 53.51 / 53.49 | 53.49 / 53.52 | 53.52 / 53.48 |
| bw_every_setting | >= 0.8 | 0.8062 / **0.5843** | **0.3935** / **0.3825** | **0.4503** / **0.4337** | 1.283 / **0.6902** | 0.9381 / 0.8041 | 0.8089 / **0.5911** | 0.8079 / **0.5803** |
| bw_ratio | <= 1.25 | 1.043 / 1.021 | 1.022 / 1.028 | 1.025 / 1.029 | 1.161 / 1.028 | 1.114 / 1.075 | 1.042 / 1.021 | 1.044 / 1.02 |
| peaking | <= 2 | 0 / 0 | 0 / 0 | 0 / 0 | 0.3483 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| noise_500m | <= 12 | 10.84 / **14.76** | **15.98** / **16.29** | **18.46** / **18.99** | 7.417 / **13.3** | 11.07 / **14.63** | 10.85 / **14.68** | 10.77 / **14.87** |

This is what the rail is for. The fast corners no longer set the gm of
the loop: the bandwidth ratio falls from 1.161 to 1.075 at worst and the
peaking at ff_1v32_m40 from 0.35 dB to none. The slow corners keep their
figures, within 0.02 GHz and 0.6 pA/rtHz. But the inverters were sized for
the self-biased fast corners, so at the gm the rail now allows they are
too small everywhere: every corner but ff_1v32_125 falls under 0.8 GHz,
and every corner misses the noise. The corner study's attempts 4 to 6
then sized them on the rail, and with R_ref in rppd the adopted design
(attempt 6) meets every binding row but the bandwidth at the two slow
corners ("The corner study of the adaptive TIA"). Both gain rows, bw_ratio, peaking and the two
Monte Carlo rows stay met, and so do the stretch rows power (5.94 mW at
ff_1v32_125, 6 mW allowed), w0_prediction (12.9 %) and q_prediction
(6.8 %).

## Where it falls short

- rppd's spread between its resistor corners is left. ff_1v32_m40 gets
  1.46 times and ff_1v32_125 1.53 times the slow-cold unit's gm by the
  model, so the inverters are capped by the peaking there and by the
  noise at ss_1v08_125 before the slow-cold bandwidth reaches 0.8 GHz.
- The reference is not cascoded. VCORE moves with VDD, and the sense
  device's drain voltage, which follows the driver, enters the regulated
  current.
- The core current's sigma was measured at the 3 % target with the
  replica at L = 0.25 um and R_ref in rhigh. It has not been run again
  with the replica at L = 0.2 um, whose mismatch is larger.
- The bias nets of the layout are joined by single via2 and via3 cuts,
  and the MIM arrays sit beside the circuit instead of over it.
