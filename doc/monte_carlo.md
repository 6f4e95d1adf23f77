# Mismatch Monte Carlo of the adaptive TIA

The gain of the TIA is set by V_C on two triode devices. M_GF sits in
parallel with R_G0 from OUT to IN, and M_LF in parallel with R_L0 around
the second stage. R_L0 is two rppd units against R_G0's four, and M_LF is
twice as wide as M_GF at the same length, so R_LF / R_GF stays at 0.5 at
every V_C. With the ratio held, Q and the -3 dB bandwidth move little from
the high-gain to the low-gain setting, which is what bw_ratio and the
peaking measure.

Mismatch breaks this tracking in two places. The rppd units of R_G0 and
R_L0 no longer match, which counts most at the high-gain end, where both
devices are nearly off. The threshold voltages of M_GF and M_LF no longer
match either, which counts most at the low-gain end, where the devices
carry most of the feedback current. The ratio then differs from one
setting to the next, and so do Q and the bandwidth. The core rail adds its
own part: the mismatch of its replica, sense and mirror devices moves the
core current by about 3 % ("The core rail of the adaptive TIA", section
"Mismatch"), and with it the gm of every inverter and the loop gain. Every
bench still finds the V_C of each setting for its Z_T target, so the
transimpedance stays put under mismatch (tz_low_dbohm has a sigma of
0.013 dB at tt), and the spread shows in the bandwidth ratio and the
peaking.

## Running it

    make mc                                    # N=200 SEED=0 CORNER=tt VIEW=layout
    make mc N=200 CORNER=ss_1v08_m40 MC_JOBS=3

runs `signoff sim signoff/tia.toml ac --corner CORNER --samples N --seed
SEED` with the kit's mismatch models, on the extracted layout (or on the
schematic with VIEW=schematic), and writes build/mc/CORNER:

| file | what |
|---|---|
| samples.csv | one row a sample: its number and the five figures of `woosize/lib/measure.tcl ac` |
| summary.txt | for bw_ratio and peaking_max_db: mean, sigma (the sample standard deviation, n - 1), worst (the greatest) and its sample, and the count of samples strictly over the limit |
| sim/, sim.log | signoff's run folders and what it printed |

The limits are those of the Monte Carlo rows bw_ratio_mc and peaking_mc,
read from the locked specification. A garbled N, SEED, CORNER or VIEW
stops make mc before anything runs. A sample without its figures, or a run
that signoff reports as failed, fails make mc and leaves the last
build/mc/CORNER as it was. signoff sim also exits 1 when a row is missed,
as bw_every_setting is at ss_1v08_m40, and make mc takes that run as a
result, because the summary counts what is over. make mc is not part of
`signoff run`. CI runs it with N=2 after sign-off to keep it working.

**The seed.** signoff sim numbers the samples of seed S from S x 10000 + 1
to S x 10000 + N (S modulo 100000), and each sample's deck sets
`.option seed` to its number. SEED=0 therefore draws samples 1 to N, and
its first 30 are the samples of sign-off's 30-sample rows (below). A
sample number draws the same device values in every run of one view. On
the schematic, two runs with the same seed give identical samples.csv and
summary.txt (the test mc-make-repeat of tests/mc.test), and another seed
gives other samples. On the extracted layout they are not quite identical.
tz_high_dbohm and tz_low_dbohm repeat to every printed digit, but bw_ratio
and the peaking move in the fifth or sixth digit, because two extractions
of the same GDS split the wiring's RC network differently (other node
names, and the coupling capacitors in another order). Two runs of
`make mc N=2` at commit bba13b9 differed by 2e-5 in bw_ratio and
0.0005 dB in peaking.

Note also that one sample number draws other device values on the two
views: over the 200 samples at tt, a sample's bw_ratio on the layout and
on the schematic correlate by 0.08. The two views give two independent
draws, not one draw seen twice.

**Cost.** On the extracted layout a sample takes 32 s of one core at tt and
31 s at ss_1v08_m40 and 48 s at ff_1v32_m40 (6,388, 6,131 and 9,703 CPU s
for 201 runs, the nominal run included, 40.3, 35.7 and 54.8 minutes on
three cores). On the schematic it takes
0.74 s. We ran the 200-sample runs on the extracted layout, which sign-off
judges, because three corners fit in 2.2 hours on three cores. The
schematic runs are there for comparison. `make mc N=2` took 1.1 and 1.5
minutes on cores 5 to 7 while a 200-sample run shared them.

## Results

200 samples, seed 0, on the extracted layout. The limits are bw_ratio at
most 1.25 and peaking at most 2 dB.

| corner | bw_ratio mean | sigma | worst (sample) | over | peaking mean, dB | sigma, dB | worst, dB (sample) | over |
|---|---|---|---|---|---|---|---|---|
| tt | 1.125 | 0.0165 | 1.175 (176) | 0 | 1.095 | 0.156 | 1.592 (176) | 0 |
| ss_1v08_m40 | 1.072 | 0.0167 | 1.121 (176) | 0 | 0.932 | 0.154 | 1.452 (118) | 0 |
| ff_1v32_m40 | 1.160 | 0.0205 | 1.218 (176) | 0 | 1.481 | 0.180 | 2.054 (118) | 3 |

The same sample numbers on the schematic, which draw other device values
(above), for comparison:

| corner | bw_ratio mean | sigma | worst (sample) | over | peaking mean, dB | sigma, dB | worst, dB (sample) | over |
|---|---|---|---|---|---|---|---|---|
| tt | 1.101 | 0.0224 | 1.175 (79) | 0 | 0.826 | 0.169 | 1.290 (91) | 0 |
| ss_1v08_m40 | 1.053 | 0.0181 | 1.123 (79) | 0 | 0.664 | 0.162 | 1.120 (91) | 0 |
| ff_1v32_m40 | 1.136 | 0.0302 | 1.229 (79) | 0 | 1.216 | 0.202 | 1.811 (61) | 0 |

At ff_1v32_m40 on the layout, 3 of the 200 samples peak over 2 dB (2.054 dB
at worst, sample 118), while sign-off's 30 samples run at tt only. No other
run has a sample over either limit, and the schematic run at
ff_1v32_m40 has none.

On the layout the spread comes from the draw far more than from the
corner. A sample's bw_ratio at tt and at ss_1v08_m40 correlate by 0.94
(the peaking also by 0.94), samples 176, 172, 73 and 8 are among the five
greatest bw_ratio at both corners, and the sigma is the same at both.
At ff_1v32_m40, where the rail regulates, the sigma is 1.24 times that
of tt in bw_ratio and 1.16 times in peaking, and a sample's figures there
correlate with its tt figures by 0.998 in both.
The schematic reads the peaking 0.26 to 0.27 dB lower than the layout at
every corner, because it lacks the wiring's parasitics, so its worst
samples are no guide to the layout's margin. Note that bw_min_ghz stays
under 0.8 GHz in every sample at ss_1v08_m40 (0.703 to 0.767 GHz), as in the nominal run
that signoff/pending lists.

The runs:

- Extracted layout, tt: `taskset -c 5,6,7 signoff sim signoff/tia.toml ac
  --corner tt --samples 200 --seed 0 -j 3 --out build/mc/tt/sim`, the
  signoff sim line of make mc, on a clean clone of commit a732160, 22:47
  to 23:27 UTC on 2026-12-23. samples.csv and summary.txt come from
  tools/mc_samples.tcl and tools/mc_summary.tcl of commit bba13b9, the
  steps that make mc takes after signoff sim.
- Extracted layout, ss_1v08_m40: the same with `--corner ss_1v08_m40`,
  23:27 UTC on 2026-12-23 to 00:03 UTC on 2026-12-24, on the same three
  cores. Then `--corner
  ff_1v32_m40`, 00:03 to 00:58 UTC on 2026-12-24.
- Schematic: `taskset -c 5,6,7 make mc N=200 SEED=0 CORNER=C
  VIEW=schematic MC_JOBS=3` for each corner C, at commit bba13b9, 22:57 to
  23:03 UTC.

The other four locked corners were not run.

## Against sign-off's 30 samples

The rows bw_ratio_mc and peaking_mc of `signoff run` hold 30 samples at tt
with seed 0, samples 1 to 30, which are the first 30 of the tt run above.
`tclsh doc/runs/mc_signoff_rows.tcl
build/signoff/tia/spec/values.csv build/mc/tt/samples.csv`, with the
first file from the main checkout, sets the signoff run of that checkout (finished at 19:33 UTC on
2026-12-23, on a working tree whose setting search and first operating
point differ from those of commit a732160) beside the same samples of
make mc:

| run | bw_ratio mean | sigma | worst (sample) | peaking mean, dB | sigma, dB | worst, dB (sample) |
|---|---|---|---|---|---|---|
| signoff run, samples 1 to 30 | 1.1259 | 0.0137 | 1.1580 (8) | 1.114 | 0.138 | 1.414 (29) |
| make mc, samples 1 to 30 | 1.1259 | 0.0137 | 1.1580 (8) | 1.114 | 0.138 | 1.413 (29) |
| make mc, samples 1 to 200 | 1.1249 | 0.0165 | 1.1752 (176) | 1.095 | 0.156 | 1.592 (176) |

The 30 samples agree within the extraction's spread, at most 7e-5 in a
sample's bw_ratio and 0.0006 dB in its peaking. The 200 samples put the
mean within a tenth of a sigma of the 30's, but their sigma is 13 to 20 %
larger, and their worst sample lies well beyond the 30's. In peaking the
worst of 200 sits 3.2 sigma above the mean and the worst of 30 only 2.2
sigma, so the margin to the 2 dB limit shrinks from 0.59 dB over the 30
samples to 0.41 dB over the 200, and that of bw_ratio from 0.092 to 0.075.
