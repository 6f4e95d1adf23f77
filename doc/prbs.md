# The PRBS eye of the adaptive TIA

The prbs bench drives the TIA the way a photodiode on an optical link
would, and reads the eye that a decision circuit after it would see. The
photodiode is the 0.5 pF of the other benches with a current of 0 or 1 uA
a bit, a 2^7-1 PRBS (x^7 + x^6 + 1) at 1.25 Gb/s, and OUT carries the
100 fF load. The bench runs at the high-gain setting (62.5 dBOhm) and the
low-gain setting (53.5 dBOhm), each found by the same search as in the
other benches.

## The pattern

`tools/prbs_pattern.tcl` writes the pattern as a PWL current source into
`xschem/tb/prbs7_pattern.spice`, which the bench includes. The register
starts at all ones, so one period reads

    0000001000001100001010001111001000101100111010100111110100001110
    001001001101101011011110110001101001011101110011001010101111111

with 64 ones, 63 zeros and runs of at most seven ones and six zeros. Each
change of level is a linear edge of 100 ps that starts at the bit boundary
(80 ps from 10 to 90 %). ngspice's current sources take no PWL repeat, so
the file holds three periods. The source starts at the level of the
period's last bit, so the operating point is already the settled response
to the seven ones that close the period.

## Eye and jitter

Each setting gets two transients of about 260 bits. The first 4 bits
settle, and the next 254 bits, exactly two periods, are measured. The
noiseless record runs two bits further, for the sampling phases. The
post script (`woosize/lib/measure.tcl prbs`, with the eye in
`woosize/lib/eye.tcl`) works as follows:

- The settled levels are the output in the middle of the last bit of the
  longest runs of ones and of zeros. Their difference is the swing, 1 uA
  times the low-frequency transimpedance (1.33 mV and 0.47 mV).
- The eye opening is the least one less the greatest zero, over the swing,
  at the best of 320 sampling phases spread over two bits. The record is
  read on a monotone cubic between its time points, which places a
  crossing better than a straight line and cannot overshoot at a kink.
- The jitter is the peak-to-peak spread of the crossings of the mid level,
  folded into one bit. The spread is the bit less the widest empty gap
  between the folded crossings, so that a spread across the bit's end is
  taken correctly.

The eye_opening row reads the noiseless run and the jitter row reads the
run with noise. Each is the worse of the two settings. The post also
prints each setting's figures, the crossing spread of the noiseless run
(ddj_*_ps, the data-dependent part), and the sampling phase. It writes
each setting's eye to eye_s0.txt and eye_s9.txt for `make plots`.

## The noise sources

The noise run adds one current at IN, a `trrandom` source that holds a
Gaussian value for 250 ps. Its sigma is sized at each setting from a
`.noise` run of the same deck, by `xschem/tb/noise_sizing.ctl`. The output noise from 10 MHz to 2 GHz,
the Nyquist frequency of the 250 ps steps, is matched by a white input
current through |Z_T|^2. A value held for ts has the one-sided density
2 sigma^2 ts sinc^2(f ts), and the sizing takes the sinc^2 into account.
The TIA's own input noise rises with frequency (the inverters' voltage
noise against the input capacitance), so the single white source puts a
little more of the same output noise at low frequency. The bench prints
the equivalent density (noise_high_parthz, noise_low_parthz) and the
output noise in the band. `trrandom` repeats with the run's seed, and two
runs of the same deck wrote byte-identical noise records.

`sh doc/runs/noise_sources.sh RUN_DIR` checks the sizing on a static bias
point. It leaves out the pattern, sizes the source with the bench's own
`noise_sizing.ctl`, runs
1 us of transient at each setting and compares the rms output, weighted
by the time steps from 20 ns on, with the `.noise` output noise over the
same band. On the tt run folder of the prbs bench made with commit
42b7c9b (`signoff sim signoff/tia.toml prbs --corner tt`) it reads:

| setting | sigma | .noise, 10 MHz to 2 GHz | transient |
|---|---|---|---|
| high gain, V_C = 0.7063 V | 324 nA | 297.8 uV | 296.2 uV |
| low gain, V_C = 0.7820 V | 571 nA | 182.0 uV | 181.2 uV |

The two agree within 0.6 %, against the 15 % asked. After the sizing
moved into its own file, the check on a tt run of the working tree that
became commit 708d614 read the same to four digits (296.2 uV against
297.8 uV, 181.2 uV against 182.0 uV). The `.noise` figures here lie about
1 % under the bench's own (301.6 uV and 182.9 uV) because the bench's
operating point carries the 1 uA of the pattern's first level. The band
loses nothing that matters: the bench's output noise to 2 GHz reads the
same 301.6 uV as an earlier run of it to 2.5 GHz.

## Results

Every locked corner, from `signoff sim signoff/tia.toml prbs --corner C
-j 1` on commit 42b7c9b, on the extracted layout:

| corner | eye, high gain | eye, low gain | jitter, high | jitter, low | noiseless spread, high | noiseless spread, low | output noise, high |
|---|---|---|---|---|---|---|---|
| tt | 99.61 % | 98.25 % | 720 ps | 766 ps | 59.6 ps | 10.3 ps | 302 uV |
| ss_1v08_m40 | 97.48 % | 99.98 % | 678 ps | 737 ps | 92.1 ps | 20.9 ps | 236 uV |
| ss_1v08_125 | 99.01 % | 98.94 % | 707 ps | 769 ps | 73.5 ps | 17.0 ps | 315 uV |
| ff_1v32_m40 | 95.82 % | 98.68 % | 712 ps | 768 ps | 39.6 ps | 4.9 ps | 284 uV |
| ff_1v32_125 | 96.87 % | 98.95 % | 731 ps | 782 ps | 33.3 ps | 3.7 ps | 360 uV |
| sf_1v20_27 | 99.67 % | 98.25 % | 720 ps | 762 ps | 59.0 ps | 9.8 ps | 304 uV |
| fs_1v20_27 | 99.61 % | 98.24 % | 721 ps | 766 ps | 59.6 ps | 10.4 ps | 301 uV |

The eye is wide open without noise, 95.8 % at worst (ff_1v32_m40, high
gain), against the stretch row's 75 %. The jitter row (at most 55 ps)
is missed by far. With 1 uA pulses the TIA's own noise closes the eye.
The input-referred noise integrated to 2 GHz is about 0.23 uA rms at
high gain and 0.39 uA at low gain, so the swing is only 4.4 and 2.5 times
the rms output noise. The crossings of the mid level then spread over
most of the bit. Even without noise the slow corners spread their
crossings by 73 to 92 ps at high gain, where the bandwidth is least. The
reference letter ('Constant-bandwidth adaptive transimpedance amplifier',
section Simulation results) gives 55 ps and a 25 % eye closure at
1.5 Gb/s with 1 uA pulses, and does not say whether its run had noise.
Our noiseless spread is of that size at tt (59.6 ps at high gain); the
run with noise is what misses by far.

## Time steps and cost

The noiseless runs take steps of at most 100 ps, the edges' length. The
noise runs take the 250 ps of the source, because ngspice cuts its step
to a tenth at every new value of the source and then grows it again. That
gives about 2,870 and 4,850 time points. `sh doc/runs/prbs_steps.sh
RUN_DIR` runs the noiseless high-gain transient of a prbs run folder
again at steps of at most 100 ps and 10 ps and compares the two eyes; on
the tt run folder above:

| steps of at most | time points | eye, high gain | noiseless crossing spread |
|---|---|---|---|
| 100 ps (the bench) | 2,869 | 99.609 % | 59.60 ps |
| 10 ps | 21,579 | 99.638 % | 55.67 ps |

The eye moves by 0.03 points, well inside what the row needs. The
noiseless spread reads 7 % high at the bench's steps, so ddj_*_ps is a
guide rather than a measurement to a few ps. The jitter row itself reads
the run with noise, where the crossings spread over most of the bit.

A bench run at one corner took 188 to 198 s on one core in the runs of
42b7c9b above, made four at a time beside three other simulations. That
is over the 120 s of the architecture's section "Budgets". About 17 s go
to the operating point, the searches and the two `.noise` runs, 28 s to
each noiseless transient and 57 s to each noise transient. One time point
of the extracted netlist costs 10 to 12 ms, two Newton iterations of
some 4 to 5 ms, most of them in the 455 PSP devices, so four records of
two periods cannot take much less than the 2,900 points each that the
eye needs. An earlier version of the bench with a 200 ps source and 8
bits of settling took 5,680 points a noise run and 185 to 206 s a corner.
