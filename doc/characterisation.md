# Device tables

Every size that woosize picks starts from tables of the two thin-oxide
devices of the TIA, sg13_lv_nmos and sg13_lv_pmos. `make tables` builds
them from the kit's models alone into build/tables. They are build output
and never committed. One table holds one device at one corner, temperature,
length and finger width, swept over V_GS, V_DS and V_SB, and gives the
figures a gm/ID designer reads. A second, smaller table of the same device
gives the triode on-resistance that the feedback devices M_GF and M_LF work
with. A third kind holds the rppd resistors of R_G0 and R_L0 (section "The
rppd table").

## The grid

char/grid.tcl sets the grid. The finger widths are those of
design/tia.sizes.tcl (2 um for the inverters' nmos, 4 um for their pmos,
5 um for M_GF and M_LF), and tests/device.test fails when the sizes file
uses a length or finger width that the grid lacks.

| axis | values |
|---|---|
| device, finger width | sg13_lv_nmos 2 and 5 um, sg13_lv_pmos 4 um |
| corner | tt, ss, ff, sf, fs of the kit's cornerMOSlv.lib |
| temperature | -40, 27 and 125 C |
| L | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75 and 1.0 um |
| V_GS | 0 to 1.32 V in 10 mV steps |
| V_DS | 0.05, 0.1, 0.2 ... 1.0 in 0.1 V steps, 1.2 and 1.32 V |
| V_SB | 0, 0.3, 0.6 and 0.9 V (gm/ID table), 0 to 0.9 V in 50 mV steps (triode table) |
| triode V_DS | 10 mV |

PMOS voltages and figures are magnitudes, so one reading serves both
devices. V_SB reaches 0.9 V because the feedback devices' sources sit at
V_M, which is 0.49 to 0.60 V at the locked corners (below) and higher at a
slow corner on a high supply.

That is 315 runs of ngspice and 630 tables, and the rppd entry adds nine
runs and nine tables. On two cores `make tables` takes 2.7 minutes (section
"Time and memory").

## How a table is built

`woosize characterise` writes one deck for each device, corner,
temperature, length and finger width from the template char/mos.sp, and
runs it in its own folder under build/tables.runs with the kit's
.spiceinit beside it. The deck sweeps V_GS with `dc` inside loops over
V_SB and V_DS and writes PSP's operating-point values with wrdata. A post
step (`woosize tabulate`) turns them into the two tables in the same worker,
so the work is shared out over `-j N` workers (default: every core, or
`make tables TABLE_JOBS=N`). The tables go to a staging folder and replace
build/tables only when every run is good. A failed run names its folder
and leaves the earlier tables as they were.

The deck holds three copies of the device on the same nodes: the one of
the figures, in two fingers, and two others in four and five fingers. We
need them because a device's capacitance is not quite proportional to its
width. The kit's gate overlap has a part of each device that does not grow
with the finger count (0.8 fF of cgg for the nmos at 2 um fingers,
L = 0.25 um), and an odd finger count gives the drain as much diffusion as
the source. So a device of total width W in n fingers has

    C = W * c_per_w + c_per_device    (+ cdd_odd_extra for cdd, n odd)

where c_per_w comes from the difference of the two- and four-finger
copies and cdd_odd_extra from the five-finger one. For inv1's nmos
(16 um in 8 fingers), at the bias of the checks below, the per-device part
is 2 % of cgg. A table that divided the two-finger device's capacitance by
its width would read that cgg 7 % high.

Note that ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says.
The deck sets `num_threads=1`, as do the benches' control scripts and the
decks of the tests, so that one run takes one core.

## Columns

The gm/ID table (`.mos.csv`):

| column | meaning |
|---|---|
| vgs_v, vds_v, vsb_v | bias |
| id_per_w_a_per_um | drain current per um of width |
| gm_over_id_per_v | gm / I_D |
| gm_over_gds | intrinsic gain |
| gm_per_w_s_per_um, gds_per_w_s_per_um | gm and g_ds per um |
| cgg_per_w_f_per_um, cgd_per_w_f_per_um, cdd_per_w_f_per_um | capacitance per um, overlaps and junctions included |
| cgg_per_device_f, cgd_per_device_f, cdd_per_device_f | the part of each device that does not grow with width |
| cdd_odd_extra_f | added to cdd of a device with an odd finger count |
| ft_hz | gm / (2 pi cgg), both per um |
| vt_v | PSP's threshold voltage (its `vth`) at that bias |

The triode table (`.triode.csv`) holds vgs_v, vsb_v, id_per_w_a_per_um,
r_on_w_ohm_um (R_on = V_DS / I_D at V_DS = 10 mV, times W) and vt_v.
Each file opens with a header naming the kit, device, corner, temperature,
L, finger width and row count, and the reader stops on a table of another
kit, a garbled or truncated file, or a header that disagrees with the
file's name.

## Reading a table

    $ tclsh woosize/woosize.tcl table --device sg13_lv_nmos --corner tt --temp 27 \
          --l 0.25 --fw 2 --vgs 0.6 --vds 0.6 --vsb 0.3
    id_per_w_a_per_um = 2.79976e-05
    gm_over_id_per_v = 7.95974
    ...

A query is interpolated linearly in V_GS, V_DS, V_SB and L between grid
points and never extrapolated, so a point outside the grid is an error. The
corner, temperature and finger width must be points of the grid. The
folder's index.txt lists every table, and a listed table that is missing
stops the query rather than being bridged by its neighbours. Add
`--kind triode` (and leave out `--vds`) for the triode table. From Tcl,
`::tables::query` of woosize/lib/tables.tcl does the same.

The error of linear interpolation is small where the feedback devices
work. doc/runs/interpolation_tt.sp simulates R_on W of the feedback device
between grid points at tt, 27 C: 47 563 Ohm um at V_GS = 0.36 V,
V_SB = 0.525 V, where the table reads 47 628 (+0.14 %), and 41 646 Ohm um
at V_GS = 0.365 V, V_SB = 0.5 V, where it reads 41 861 (+0.52 %).

## Checks

tests/device.test holds the full tables, as `make tables` builds them,
against separate simulations and hand physics:

- A one-device .op deck for each device at L = 0.25 um, V_GS = V_DS =
  0.6 V, V_SB = 0.3 V, tt, 27 C, in three fingers where the table has two.
  The deck takes I_D from the source's current, gm and g_ds from 1 mV
  steps, and cgg, cdd and cgd from the gate and drain currents of a 1 MHz
  .ac.
  Every figure agrees within 1 %:

  | figure | nmos table | nmos deck | pmos table | pmos deck |
  |---|---|---|---|---|
  | I_D (3 fingers) | 167.99 uA | 167.99 uA | 57.675 uA | 57.675 uA |
  | gm / I_D | 7.9597 /V | 7.9597 | 9.9353 /V | 9.9353 |
  | gm / g_ds | 19.873 | 19.873 | 42.504 | 42.504 |
  | cgg | 13.835 fF | 13.835 fF | 27.179 fF | 27.195 fF |
  | cdd (odd count) | 4.220 fF | 4.254 fF | 7.319 fF | 7.319 fF |
  | cgd | 2.922 fF | 2.922 fF | 4.969 fF | 4.969 fF |

- In weak inversion (V_GS = 0.1 V) gm/ID lies between q/2kT and q/kT at
  -40, 27 and 125 C, and is higher at -40 C than at 125 C, for both
  devices.
- At V_GS = 1.0 V the drain current orders ss < tt < ff for both devices,
  sf < tt < fs for the nmos and fs < tt < sf for the pmos (the kit's sf is
  a slow nmos with a fast pmos).
- The triode table against a separate .op deck at one point of each
  device (within 1 %), and R_on about halves (within 25 %) when V_GS - V_t
  doubles from 0.25 to 0.5 V.

tests/characterise.test runs `woosize characterise` on a small grid with
rppd runs: `-j 1` and `-j 3` write the same files byte for byte, a bad
grid, template, kit or ngspice run fails and keeps the earlier tables, and
the figures of a made-up raw sweep and a made-up rppd operating point match
numbers worked by hand. tests/tables.test holds the reader to small
hand-written tables. tests/tia.test holds the self-biased inverter solve
below against two separate .op decks.

## The rppd table

R_G0 and R_L0 are chains of rppd units (w 1 um, l 1.665 um, b 0 in
design/tia.sizes.tcl; `woosize size` chooses how many). `woosize
predict` needs their resistance at every res corner of the sign-off and
must not run ngspice for it, so `make tables` also writes one small rppd
table for each section of the kit's cornerRES.lib (res_typ, res_bcs and
res_wcs) and each temperature of the grid, for example
rppd_wcs_m40c.rppd.csv. These runs share the pool, the staging folder and
index.txt with the MOS runs, so a failed rppd run also leaves the earlier
tables in place.

The `resistors` entry of char/grid.tcl sets their grid, and the
temperatures are those of the MOS tables:

| axis | values |
|---|---|
| res corner | typ, bcs, wcs |
| temperature | the grid's -40, 27 and 125 C |
| w | 1.0 um |
| l | 1.0, 1.665 and 2.5 um |
| b | 0 |

The deck of char/rppd.sp holds one resistor of each width and length. Each
has its own source of 10 mV, with its far end and body at ground, and the
post step takes R = V / I from the .op. The header names the kit, the kind
and device (both rppd), the res corner as `corner`, the temperature and the
row count, and the columns are w_um, l_um and r_ohm. tests/device.test
fails when the sizes file uses an rppd width that the grid lacks, a length
outside its lengths or a b other than 0.

`::tables::rppd_ohm dir res_corner temp_c w_um l_um b` reads R of one
unit, and `woosize table --kind rppd` does the same from the shell:

    $ tclsh woosize/woosize.tcl table --kind rppd --corner wcs --temp -40 --w 1 --l 1.665
    r_ohm = 540.484

The width must be one of the table. The length is interpolated linearly
between the table's lengths and never extrapolated. At b = 0 the kit's
model is a sheet part proportional to l plus two heads that do not depend
on it, so the interpolation adds no error of its own. A resistor with bends
is refused, because the table holds none.

The unit of the sizes file reads as below, in Ohm, from the tables of
`make tables TABLE_DIR=/tmp/rppd_tables` of 2026-12-22 and
`woosize table --kind rppd --w 1 --l 1.665` at each corner and temperature:

| res corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| typ | 498.118 | 497.767 | 500.020 |
| bcs | 455.752 | 454.990 | 456.366 |
| wcs | 540.484 | 540.544 | 543.673 |

The res corner moves R by 8.5 to 8.7 % either way from typ, while the
temperature moves it by less than 0.6 % within a corner. tests/device.test
holds the tables against two separate .op decks of tests/cases/device that
force 20 uA through one resistor. Run alone with `ngspice -b` on
2026-12-22, rppd_wcs_m40c.sp gives 540.484 Ohm at wcs, -40 C,
l = 1.665 um, where the table reads 540.484. With both ends lifted to
0.55 V, near V_M, it gives 540.485 Ohm, so the body bias of the circuit
does not matter. rppd_typ_27c_l2.sp gives 583.834 Ohm at typ, 27 C,
l = 2 um, between the grid's lengths, where the table reads 583.834. The
tests allow 0.1 %.

## What the design takes from the tables

The figures below were printed by `tclsh doc/runs/char_figures.tcl` on the
tables of `make tables` of 2026-12-22, with this page's grid, at the seven
locked corners of the specification. They describe the hand sizes, the
design before `woosize size`.

### Self-biased inverters

The inverters of the TIA are nmos 2 um and pmos 4 um fingers at
L = 0.25 um. `::tia::self_bias` finds the level V_M at which such an
inverter, input tied to output, draws equal nmos and pmos currents:

| corner | V_M | current per um of nmos | tt over corner |
|---|---|---|---|
| tt | 0.544 V | 23.5 uA/um | 1.00 |
| ss_1v08_m40 | 0.508 V | 5.50 uA/um | 4.27 |
| ss_1v08_125 | 0.495 V | 12.4 uA/um | 1.90 |
| ff_1v32_m40 | 0.595 V | 49.2 uA/um | 0.48 |
| ff_1v32_125 | 0.593 V | 53.2 uA/um | 0.44 |
| sf_1v20_27 | 0.571 V | 23.4 uA/um | 1.00 |
| fs_1v20_27 | 0.518 V | 23.7 uA/um | 0.99 |

The solve agrees with a direct .op of the self-biased inverter in three
finger pairs (tests/tia.test): 0.5442 V and 141.06 uA from the deck against
0.5442 V and 141.06 uA from the tables at tt, and 0.5080 V and 32.97 uA
against 0.5080 V and 33.00 uA at ss_1v08_m40. On a 1.0 V supply at ff, -40 C,
as a core rail held at the slow corners' level would give, V_M falls to
0.457 V, against 0.595 V on 1.32 V. The current spreads by 4.27 times from tt to the
slow-cold corner and by 9.7 times from there to ff_1v32_125. That is the
spread the corner study must hold back. For comparison,
shared/research/inverter_spread.sh finds 3.7 times from tt to ss, 1.08 V,
-40 C at L = 0.25 um for an inverter of one 10 um finger each, where the
pmos is no wider than the nmos.

### Feedback devices

M_GF is 75 um of sg13_lv_nmos in 5 um fingers at L = 0.5 um, with its
source at V_M. The table below gives its V_t at V_SB = V_M, its R_on at the
top of V_C's range (VDD - 0.1 V), and the V_GS and V_C at which M_GF alone
reaches 620 Ohm, the R_on the low-gain setting needs beside R_G0 with
today's sizes. The margin is what is left below VDD - 0.1 V.

| corner | V_t | R_on at V_C max | V_GS for 620 Ohm | V_C for 620 Ohm | margin |
|---|---|---|---|---|---|
| tt | 0.328 V | 95 Ohm | 0.364 V | 0.908 V | 192 mV |
| ss_1v08_m40 | 0.410 V | 335 Ohm | 0.440 V | 0.948 V | 32 mV |
| ss_1v08_125 | 0.304 V | 206 Ohm | 0.360 V | 0.855 V | 125 mV |
| ff_1v32_m40 | 0.325 V | 47 Ohm | 0.353 V | 0.948 V | 272 mV |
| ff_1v32_125 | 0.219 V | 78 Ohm | 0.272 V | 0.865 V | 355 mV |
| sf_1v20_27 | 0.355 V | 133 Ohm | 0.391 V | 0.962 V | 138 mV |
| fs_1v20_27 | 0.303 V | 73 Ohm | 0.337 V | 0.855 V | 245 mV |

The slow-cold corner has 32 mV of V_C to spare at the low-gain setting.
At the top of V_C's range M_GF has 62 mV of overdrive there (V_GS - V_t),
against 227 mV at tt. At every corner the low-gain setting sits 28 to 56 mV
above V_t.

The architecture's section "Where the hand design stands" puts V_t near
0.5 V with the source at V_M. The tables do not bear that out for PSP's
threshold, which is 0.33 V at tt and 0.41 V at ss_1v08_m40. The settings
therefore work in moderate inversion, near threshold, rather than far below
it. The gain still follows V_C steeply, because R_on changes by 1.13 to
1.26 times per 10 mV of V_GS there, depending on the corner.

The same section gives 0.871 V as the bench's V_C of the low-gain setting
at tt, against 0.908 V here. We have not run a case that splits the 37 mV.
The table's figure is M_GF alone at a round 620 Ohm with the V_M of one
inverter, while the bench servos the whole extracted loop, so the two are
not expected to agree closely.

The same table answers the case of shared/research/ron_headroom.sh (ss,
1.08 V, -40 C, gate at 0.98 V, source at 0.54 V): 10 um in 5 um fingers
reads 5.05 kOhm. The research run gives 3.3 kOhm for one 10 um finger and
7.4 kOhm for four 2.5 um fingers, so R_on of a given width rises as its
fingers narrow.

The second plot below shows R_on W of the feedback device against V_GS at
the three temperatures at V_SB = 0.6 V. The -40 C and 27 C curves cross at
V_GS = 0.504 V and 10.1 kOhm um, the 27 C and 125 C curves at 0.470 V and
13.2 kOhm um. Every setting of the hand design's M_GF (R_on W of 46 kOhm um and more)
lies below the crossings, where R_on falls as the temperature rises, so the
gain of a fixed V_C drifts with temperature and only the servo holds it.

## Plots

`make plots` draws gm/ID against I_D/W, gm/g_ds and f_T against gm/ID for
each corner at -40 and 27 C, and R_on W against V_GS of the feedback
device at tt and ss, into build/plots (tools/plots.sh, gnuplot). Two of
them, drawn from the tables of the run above, are kept here:

![gm/ID against I_D/W of sg13_lv_nmos at -40 C over the corners](char_nmos_gmid_m40c.png)

![R_on W against V_GS of the feedback device at tt](char_nmos_ronw_tt.png)

In the first, the corners differ only in weak inversion (37 to 40 /V at
-40 C) and agree above about 1 uA/um, so a gm/ID chosen there gives
nearly the same current density at every corner.

## Time and memory

tools/bench_tables.sh builds the whole grid three times into its own
folders, on one core (`-j 1`, held there by taskset), on two (`-j 2`) and
on every core, and checks that the three sets of tables are the same byte
for byte. Its run of 2026-12-22 on this machine (8 cores, x86_64):

| run | cores | time | speed-up | peak memory |
|---|---|---|---|---|
| `-j 1` | 1 | 297 s | 1.00 | 30 MB |
| `-j 2` | 2 | 161 s | 1.84 | 30 MB |
| `-j 8` | 8 | 40 s | 7.43 | 30 MB |

The three runs wrote the same 630 tables (one checksum for all three).
They were made before the rppd tables were added. With the nine rppd runs
the whole grid took 38.1 s with 8 workers (`make tables
TABLE_DIR=/tmp/rppd_tables` of 2026-12-22), and the 630 MOS tables were the
same byte for byte as those of build/tables.
On two cores the build takes 2.7 minutes, inside the 4 minutes that the
architecture's budget gives the tables. The tables fill about 360 MB of
build/tables. Peak memory is that of the largest single process, a Tcl
post step or one ngspice run.

## Limits

- cdd_odd_extra_f is measured at five fingers. At three fingers the nmos's
  cdd is 0.8 % under the deck's (section "Checks").
- The source-side capacitances (css, csb) are not in the tables.
- vt_v is PSP's own threshold, not one extracted from the curves, and it
  depends on V_DS.
