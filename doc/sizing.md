# Sizes and prediction of the adaptive TIA

design/tia.sizes.tcl is written by `woosize size` from
design/tia.targets.tcl, and "The corner study of the adaptive TIA" gives
how the sizes were chosen and where they stand. This page gives the
project's reading of the letter's Fig. 1, the small-signal derivation
behind equation (1), the hand design that came before (its choices, a
hand calculation at tt and its figures), and the model by which `woosize
predict` gives Z_T, w0, Q, bandwidth, peaking and noise from the device
tables. The hand design's figures below are those of its own signoff run,
on the layout of that time.

## The reading of Fig. 1

"Constant-bandwidth adaptive transimpedance amplifier", section
"Transimpedance amplifier", describes three inverter stages with diode loads
on the first and third, local feedback M_LF around the second and global
feedback M_GF from the output to the input, but the figure itself is not in
the project's copy of the letter. The project reads it so that equation (1)
comes out, term by term:

| letter | project | role |
|---|---|---|
| M1 | inv1, and inv3 at stage 3's scale | amplifying inverters of stages 1 and 3: g_m |
| M2 | load1 | diode-connected inverter on N1: r_o = 1/g_m2 |
| M3 | inv2, and load3 at stage 3's scale | stage 2 inverter, inside R_LF; stage 3 diode load: g_m' |
| M_LF | mlf, with R_L0 | N2 to N1, gate on V_C |
| M_GF | mgf, with R_G0 | OUT to IN, gate on V_C |

Every "inverter" is one NMOS and one PMOS with gates and drains joined. The
letter's rule W3 = W1 + W2 is kept as inv2 having as many fingers as inv1
and load1 together: 12 = 8 + 4. Stage 3 is the pair of inv1 and inv2 at a
scale k of its own (the choice stage3_over_stage1), so inv3 = k inv1 and
load3 = k inv2, and W3 = W1 + W2 holds at that scale too. With k = 1,
stage 3 is the letter's, inv1 and inv2 over again.

**Derivation.** Let stage 1 drive N1 with the current -g_m v_in into the
conductance G_1 = 1/r_o (load1, plus the output conductances), let stage 2
(transconductance g_m', output conductance G_o2) sit inside R_LF between N1
and N2, and let stage 3 drive OUT with g_m into its diode load g_m' and C_O.
The node equations at N2 and N1 give

    v_N2 / v_N1 = -a,     a = (g_m' R_LF - 1) / (1 + G_o2 R_LF)
    v_N1 = -g_m v_in / (G_1 + (1 + a) / R_LF)

so that, with stage 3 at g_m3 = k g_m into its load g_m3' = k g_m',

    A(s) = -g_m g_m3 a / ((G_1 + (1 + a)/R_LF) (g_m3' + s C_O))
         = -g_m^2 a / ((G_1 + (1 + a)/R_LF) (g_m' + s C_O / k)).

Stage 3's scale leaves the loop gain as it is and moves only the output
pole, tau = C_O / (k g_m'), where C_O itself holds k times the drains of
inv3 and load3 beside the fixed load and R_GF's end. A smaller stage 3
loads N2 less and draws less current, and a larger one moves the output
pole out. Below, C_O / k stands wherever the letter has C_O, and the
letter column of `woosize predict` takes it so. The four-node model needs
no such reading, because it takes each inverter's own figures.

Where the diode load holds N1 firmly (G_1 >> (1 + a)/R_LF) and G_o2 R_LF is
small, this is the letter's equation (1),
A(s) = -g_m^2 r_o (g_m' R_LF - 1) / (g_m' + s C_O). Where R_LF dominates N1
instead, A(0) tends to g_m^2 R_LF / g_m': either way the loop gain scales
with R_LF, so with R_LF / R_GF held the closed loop

    T_R(s) = R_GF A / (1 + A + s R_GF C_PD (1 + s tau) + s tau)

keeps w0 = sqrt((1 + A0) / (R_GF C_PD tau)) and
Q = sqrt((1 + A0) R_GF C_PD tau) / (R_GF C_PD + tau), tau = C_O / (k g_m'),
as long as A0 >> 1. The hand sizes sit between the two limits (below), with
A0 about 4 at the high-gain setting: the "1 +" in 1 + A0 is why the
bandwidth still rises a little as the gain falls. The predict bench holds
the model built on this reading against an independent .ac run (section
"The prediction of woosize predict").

## The hand design's choices

- **One finger width for every inverter device** (nmos 2 um, pmos 4 um),
  widths set by finger count. Self-biased inverters of one length but other
  finger widths do not share V_M: at tt, 1.2 V, L = 0.25 um, single-finger
  inverters of 4, 8 and 12 um NMOS width settled at 0.536, 0.522 and
  0.474 V, while 2, 4 and 6 fingers of 2 um all settled at 0.544 V (an
  exploration run of a self-biased inverter, not committed). With one finger
  width, IN, N1, N2 and OUT sit at one V_M whatever the finger counts; the op
  bench prints the four levels.
- **Inverter length 0.25 um.** shared/research/inverter_spread.sh: the
  self-biased current falls 8.7 times from tt to ss, 1.08 V, -40 C at
  L = 0.13 um (the pocket implants raise V_t at minimum length), 3.7 times
  at 0.25 um and 2.7 times at 0.5 um; and at ss, 1.08 V, -40 C a 10 um
  inverter draws 22 uA at 0.13 um but 47 uA at 0.25 um. 0.25 um is the
  shortest length that does not starve the slow-cold corner, with four
  times less gate area than 0.5 um.
- **Finger counts 8 / 4 / 12 / 8 / 12** (inv1, load1, inv2, inv3, load3):
  stage 1 gain g_m r_o = 2 from the 8:4 ratio; 2.1 mA at tt, 1.2 V. The
  supply power at 1.32 V is the stretch row power (6 mW); the op bench
  prints it at every corner.
- **M_GF and M_LF: L = 0.5 um, 5 um fingers.**
  shared/research/ron_headroom.sh: with the gate at VDD - 0.1 V at ss,
  1.08 V, -40 C, a 10 um device has 205 kOhm at L = 0.13 um in one finger
  and 725 kOhm in four, but 3.3 kOhm at L = 0.5 um; long devices with wide
  fingers are the only ones that still conduct at the slow-cold corner.
  M_GF has 15 fingers (75 um), M_LF 12 (60 um): W_GF / W_LF = 1.25.
- **R_G0 and R_L0 from one rppd unit** (w 1 um, l 1.665 um, b 0: 70 Ohm of
  heads plus 430 Ohm of body, about 500 Ohm by the kit's rppd formula), 4 in
  series for R_G0 (about 2.0 kOhm) and 5 for R_L0: R_L0 / R_G0 = 1.25 =
  R_on,LF / R_on,GF, contact heads included, so R_LF / R_GF holds at every
  V_C. R_G0 sets the high-gain end with both NMOS off: 2.0 kOhm leaves room
  above the 62.5 dBOhm target (1334 Ohm) for a loop gain of about 2 at
  ss, 1.08 V, -40 C.
- **R_LF / R_GF = 1.25** sets Q. In uncommitted exploration runs of the ac
  bench on a SPICE copy of this circuit, a ratio of 1.5 gave more
  bandwidth at ss, 1.08 V, -40 C but peaking above 2 dB at tt, and a
  ratio of 1.0 less peaking but less bandwidth; 1.25 is the hand choice.
  The figures that stand are those of the sign-off run (below).

## A hand calculation at tt

doc/runs/unit_inverter_tt.sp measures one finger pair (nmos 2 um, pmos
4 um, L = 0.25 um) at V_M at tt, 27 C, 1.2 V (`sh doc/runs/run.sh
doc/runs/unit_inverter_tt.sp`): g = g_mn + g_mp = 0.727 mS, g_ds = 28.9 uS,
47.0 uA, a gate-node capacitance of 15.1 fF (of which 6.3 fF gate to
drain) and a drain-node capacitance of 5.1 fF. doc/runs/hand_tt.tcl
(`tclsh doc/runs/hand_tt.tcl`) puts them into the equations above with
the finger counts, the 0.5 pF photodiode and the bench's 100 fF load:

| quantity | hand |
|---|---|
| g_m = 8 g, g_m' = 12 g | 5.8 mS, 8.7 mS |
| R_GF, R_LF for 62.5 dBOhm | 1667 Ohm, 2084 Ohm |
| stage 2 gain a | 10.0 |
| loop gain A0 | 4.0 |
| C_PD (photodiode + inv1 gates), C_O (inv3 drains, load3, load) | 621 fF, 233 fF |
| tau = C_O / g_m'' (load3 and the R_GF load on OUT) | 23.5 ps |
| f0, Q | 2.28 GHz, 0.33 |
| -3 dB bandwidth of that second-order response | 0.84 GHz |

The same setting simulated: see "Where the hand sizes stand". The hand
figure leaves out the poles at N1 and N2, which add phase inside the loop:
it is expected to read Q low and the bandwidth low, and the comparison
below says by how much.

## Where the hand sizes stand

Figures of the extracted layout (Magic extraction with wire R and C, as
`signoff run signoff/tia.toml` builds it), from the signoff run of
2026-12-22 on the hand sizes. The table is that run's
build/signoff/tia/spec/values.csv, read row by row.

| row | limit | tt | ss_1v08_m40 | ss_1v08_125 | ff_1v32_m40 | ff_1v32_125 | sf_1v20_27 | fs_1v20_27 |
|---|---|---|---|---|---|---|---|---|
| tz_high_gain, dBOhm | >= 62 | 62.50 | 62.51 | 62.50 | 62.50 | 62.50 | 62.50 | 62.50 |
| tz_low_gain, dBOhm | <= 54 | 53.50 | 53.51 | 53.50 | 53.49 | 53.50 | 53.51 | 53.51 |
| bw_every_setting, GHz | >= 0.8 | 1.06 | **0.61** | **0.69** | 1.52 | 1.21 | 1.06 | 1.07 |
| bw_ratio | <= 1.25 | **1.268** | 1.154 | 1.172 | **1.355** | **1.328** | **1.267** | **1.269** |
| peaking, dB | <= 2 | **2.29** | 0.69 | 0.79 | **4.27** | **2.32** | **2.34** | **2.26** |
| noise_500m, pA/rtHz | <= 12 | 9.96 | **12.90** | **15.41** | 7.35 | 10.61 | 9.97 | 9.92 |
| power at 1.32 V (stretch), mW | <= 6 | 4.13 | 2.59 | 3.36 | 5.60 | **6.08** | 4.12 | 4.16 |

Bold is outside the limit. The tz rows hold everywhere,
because every bench servos V_C to the target gain. Under the 30-sample
mismatch Monte Carlo at tt, bw_ratio reaches 1.290 and peaking 2.53 dB.

The extracted layout is worse than the schematic: the same run of the
schematic netlist (`signoff sim signoff/tia.toml ac --schematic` at tt and at
ff_1v32_m40, 2026-12-22)
gave peaking 1.71 dB at tt and 2.98 dB at ff_1v32_m40. The extraction puts
110.5 fF of wiring on the nets (the pex check of the same signoff run).
The likely cause is the part of it at N1, N2 and OUT, inside the loop; no
run has split the wiring capacitance by net yet, so this is a reading, not
a measurement.

The corners pull apart in opposite senses. The slow-cold and slow-hot
corners are too slow and too noisy: the inverters have too little g_m at
1.08 V, so the bandwidth falls under 0.8 GHz and the input noise rises.
The fast corners peak: the same loop with more g_m moves its poles out
unevenly, and the peaking rises to 4.3 dB at ff_1v32_m40. The
bandwidth and peaking of single settings below were read from the vectors
of the same signoff run at tt (build/signoff/tia/spec/ac/tt) by
doc/runs/per_setting.tcl (the functions of
woosize/lib/measure.tcl, one setting at a time):

| setting | OUT open | OUT with Cl = 100 fF |
|---|---|---|
| high gain, 62.5 dBOhm | 1.068 GHz, 1.89 dB | 1.062 GHz, 2.29 dB |
| low gain, 53.5 dBOhm | 1.354 GHz, 0.90 dB | 1.331 GHz, 1.16 dB |

Against the hand calculation above (high gain, tt, with the 100 fF load),
the bandwidth is 0.84 GHz by hand and 1.06 GHz simulated, 26 % apart. The
shape is further off: the hand second-order response has Q = 0.33 and no
peaking, and the simulated response peaks by 2.29 dB, which a second-order
response gives at Q of about 1.2 (from M_p = Q / sqrt(1 - 1/(4 Q^2)), worked by hand). The hand model has one pole at IN and
one at OUT; the simulated loop also has the poles at N1 and N2, and a loop
gain of 4 with three or four poles of similar size peaks. The hand
equations are good for the gain (the servo finds V_C within the range
at every corner) and not for Q. The four-node model of the next section
holds the N1 and N2 poles.

The hand design needed more g_m at the slow-cold corner and a dominant
pole that stays dominant at the fast corners. These pull against each
other, which is why `woosize size` sweeps the sizes over all seven corners
at once and not at tt. "The corner study of the adaptive TIA" gives what
came of it.

## The prediction of woosize predict

`woosize predict` gives the figures of the TIA of a sizes file at one
corner, supply and temperature, from the device tables alone:

    $ tclsh woosize/woosize.tcl predict --corner tt --res typ --vdd 1.2 --temp 27 --setting 62.5
    woosize predict: corner tt, res typ, VDD 1.2 V, 27 C, setting 62.5 dBOhm
    v_m_v = 0.544188
    v_c_v = 0.795068
    figure              letter      model
    tz_dbohm            64.4679     62.5039
    bw_3db_ghz          4.69475     1.08226
    peaking_db          0.711503    1.26512
    w0_grad_per_s       24.3997     4.42122
    q                   0.904468    1.13873
    noise_500m_parthz   -           6.17345

It first finds V_M of the unit inverter (`::tia::self_bias`), then the V_C
of the setting as the benches find it, by 12 halvings of [0.1 V,
VDD - 0.1 V] on the model's |Z_T| at 1 MHz. A setting that this range does
not reach is an error, and so is a sizes file whose inverters differ in L
or finger width, because their nodes would then not share one V_M. `--vc`
takes a V_C instead of a setting, and `--res` the rppd corner (typ, bcs,
wcs) of R_G0 and R_L0. Both columns are taken at the same V_C.

**The letter column** is equations (1)-(3) of "Constant-bandwidth adaptive
transimpedance amplifier", section "Transimpedance amplifier", in the
reading above: g_m is g_mn + g_mp of inv1, g_m' that of inv2, r_o is
1/g_m of load1, R_GF and R_LF are the feedback pairs (R_0 in parallel with
R_on), and C_PD and C_O are the capacitances of IN and OUT (photodiode, or
load, with every device end on the node). Its bandwidth and peaking are
those of equation (2). tests/model.test holds the three equations to
numbers worked by hand with g_m unequal to g_m'.

**The model column** solves the loop on four nodes, IN, N1, N2 and OUT
(woosize/lib/tia.tcl, `loop_network`, on the nodal solver of
woosize/lib/network.tcl):

| element | from |
|---|---|
| g_m and g_ds of each inverter at V_M | gm/ID tables, nmos and pmos summed |
| cgg at the input node, cdd at the output node, cgd between them | gm/ID tables, per um and per device |
| diode loads: g_m + g_ds and cgg + cdd - 2 cgd to ground | gm/ID tables |
| feedback pair: R_on in parallel with R_0 | triode table at V_GS = V_C - V_M, V_SB = V_M; rppd table |
| each end of M_GF and M_LF: its cdd to ground | gm/ID table at its least V_DS (50 mV) |
| photodiode 0.5 pF on IN, load 100 fF on OUT | the benches |
| noise: 4kT g_m of each inverter device on its output, 4kT/R of each feedback pair | gamma = 1 for the short-channel devices |

w0 and Q of both the model and the simulation are measured by
woosize/lib/response.tcl: w0 is where the phase of Z_T has turned by 90
degrees from its DC value, and Q is |Z_T| there over |Z_T| at 1 MHz. Both
are exact for a second-order response.

The model departs from the letter in two places. The letter takes N1 as
held by the diode load alone, while in the hand sizes the Miller
conductance of R_LF, (1 + a)/R_LF of about 5 mS, is larger than load1's
2.9 mS. Its loop gain then reads 23 at tt where the model's is about 4. The
letter also has no pole at N1 and N2. With a loop gain of 4 and four poles
of similar size, those two are what make the response peak. So the letter's
column is about 5.5 times high in w0 at tt and no guide to Q.

The checks are in tests/model.test and tests/prediction.test:

- The same linear circuit, written as R, C and VCCS elements in
  tests/cases/model/linear_tt.sp, gives in ngspice 1328.0 Ohm,
  1.07844 GHz and 1.2734 dB, and the model 1328.0 Ohm, 1.07843 GHz and
  1.2734 dB (tolerance 1 %).
- With no capacitance at N1 and N2, and values for which the letter's
  assumptions hold, the model's w0 and Q lie 0.08 % and 0.2 % from
  equations (2) and (3) (tolerance 1 %).
- The response measurement gives back w0 and Q of second-order responses
  with Q = 0.5 and 1.5, and the turn of three equal poles, within 0.1 %.
- The input noise of the feedback resistor alone is 4kT/R within 1 %.
- Q of `woosize predict` at tt lies within 20 % of an independent .ac of
  the schematic netlist at both ends of the range. The planted fault
  q_swap, which swaps g_m and g_m' in the loop, fails that test (Q of
  3.75 against 1.21 at high gain), and `signoff run` holds it caught.

### Predicted against simulated

The extracted column is the signoff run of 2026-12-22 on the hand sizes
and the layout of that time (its predict and noise benches, build/signoff/tia/spec), the
schematic column the same benches on the schematic netlist (`sh
doc/runs/prediction.sh`, which prints the table). w0 is in Grad/s, the
noise in pA/rtHz at 500 MHz.

| corner | setting | figure | letter | model | schematic | extracted |
|---|---|---|---|---|---|---|
| tt | high | bw_3db_ghz | 4.695 | 1.082 | 1.107 | 1.062 |
| tt | high | peaking_db | 0.71 | 1.27 | 1.71 | 2.29 |
| tt | high | w0_grad_per_s | 24.400 | 4.421 | 4.368 | 4.081 |
| tt | high | q | 0.904 | 1.139 | 1.212 | 1.301 |
| tt | high | noise_500m_parthz | - | 6.17 | 6.46 | 6.84 |
| tt | low | bw_3db_ghz | 4.588 | 1.301 | 1.361 | 1.332 |
| tt | low | peaking_db | 0.76 | 0.08 | 0.50 | 1.16 |
| tt | low | w0_grad_per_s | 23.717 | 5.454 | 5.237 | 4.861 |
| tt | low | q | 0.913 | 0.951 | 1.044 | 1.143 |
| tt | low | noise_500m_parthz | - | 8.82 | 9.36 | 9.96 |
| ss_1v08_m40 | high | bw_3db_ghz | 2.250 | 0.626 | 0.646 | 0.614 |
| ss_1v08_m40 | high | peaking_db | 0.64 | 0.23 | 0.40 | 0.69 |
| ss_1v08_m40 | high | w0_grad_per_s | 11.794 | 2.628 | 2.585 | 2.376 |
| ss_1v08_m40 | high | q | 0.891 | 0.979 | 1.019 | 1.070 |
| ss_1v08_m40 | high | noise_500m_parthz | - | 7.92 | 8.14 | 8.54 |
| ss_1v08_m40 | low | bw_3db_ghz | 2.226 | 0.666 | 0.699 | 0.700 |
| ss_1v08_m40 | low | peaking_db | 0.66 | 0.00 | 0.00 | 0.03 |
| ss_1v08_m40 | low | w0_grad_per_s | 11.640 | 2.924 | 2.775 | 2.542 |
| ss_1v08_m40 | low | q | 0.895 | 0.862 | 0.910 | 0.965 |
| ss_1v08_m40 | low | noise_500m_parthz | - | 11.89 | 12.45 | 12.90 |
| ff_1v32_m40 | high | bw_3db_ghz | 7.957 | 1.525 | 1.549 | 1.522 |
| ff_1v32_m40 | high | peaking_db | 0.76 | 2.32 | 2.94 | 3.98 |
| ff_1v32_m40 | high | w0_grad_per_s | 41.136 | 6.181 | 6.116 | 5.852 |
| ff_1v32_m40 | high | q | 0.913 | 1.297 | 1.402 | 1.578 |
| ff_1v32_m40 | high | noise_500m_parthz | - | 4.51 | 4.71 | 5.04 |
| ff_1v32_m40 | low | bw_3db_ghz | 7.803 | 2.038 | 2.087 | 2.034 |
| ff_1v32_m40 | low | peaking_db | 0.80 | 0.79 | 2.00 | 3.57 |
| ff_1v32_m40 | low | w0_grad_per_s | 40.168 | 8.243 | 7.899 | 7.459 |
| ff_1v32_m40 | low | q | 0.920 | 1.076 | 1.259 | 1.489 |
| ff_1v32_m40 | low | noise_500m_parthz | - | 6.49 | 6.86 | 7.35 |

The same run's stretch rows: w0_prediction reads at worst 15.0 % (at
ss_1v08_m40) and is met at every corner, q_prediction reads 27.8 % at
ff_1v32_m40 and 20.1 % at ff_1v32_125, over its 20 %, and 10.7 to 16.8 %
elsewhere. Both compare the model with the extracted layout.

Where the prediction misses:

- Q reads low. Against the schematic it is 4 to 8 % low at high gain and
  5 to 15 % low at low gain, worst at ff_1v32_m40. Peaking follows Q
  steeply, so it reads much lower than simulated there: 0.79 dB against
  2.00 dB on the schematic. A size chosen by the model for 2 dB of peaking
  will peak more. The ends of the feedback devices are the least sure
  part of the model, because the table's 50 mV row gives the drain less of
  the channel charge than V_DS = 0 does.
- The model knows no wiring. Against the extracted layout w0 reads 6 to
  15 % high and Q 9 to 28 % low. The extraction of the tt run puts
  10.6 fF between IN and OUT and 10.8 fF between N1 and N2, summed over
  the net pieces of build/signoff/tia/spec/predict/tt/cells.spice, and
  its V_C net has wire resistance of up to about 1.2 kOhm between pieces.
  The corner study later split them: the wire resistance of IN, N1, N2
  and OUT raised Q, not the capacitance nor the V_C net, and the layout
  was rebuilt for it ("The corner study of the adaptive TIA", attempt 2).
- The noise reads 3 to 6 % below the schematic. gamma = 1 stands in for
  the kit's noise model, which no table holds.
- The bandwidth lies within 5 % of the schematic at all three corners.

## The core rail in the model

Every inverter of the TIA runs from VCORE, so `woosize predict` and
`woosize size` first find VCORE at the corner (woosize/lib/rail.tcl) and
take the TIA's operating point on it. V_C's range stays that of VDD.

The reference current comes from the constant-gm loop,
V_GS(b1, I) = V_GS(b2, I) + I R, with R the rppd table of the corner's
res corner and temperature. b1 is a diode, so its V_DS is its V_GS. b2 has
its bulk on VSS, so its V_SB is I R, and its drain sits where the mirror's
diode puts it, VDD - V_SG(diode) - I R. b1 carries the mirror's copy,
corrected for the copy's V_DS by the pmos table. We call I_ref the current
of b2 and the mirror's diode.

In regulation the sense device carries the reference device's copy of
I_ref, again corrected for its V_DS (VDD - V(a)). Its gate is on the
replica's V_M and its drain at V(a), which we take as the driver's V_GS
at the load's copy of I_ref with its drain at its gate. The V_M at which
the sense device carries that current gives the replica's current per
unit finger, and VCORE is V_M plus the pmos V_SG that carries it. Where
that VCORE would lie above VDD less the pass device's drop, the rail is
saturated: the pass gate is taken at VSS, R_on comes from the pmos triode
table at L = 0.13 um and V_GS = -VDD, scaled per um from its 4 um fingers,
and VCORE = VDD - I_core R_on, with I_core the TIA's and the replica's unit
fingers at the unit's self-bias current. Fourteen halvings between VDD / 2
and VDD solve that relation. A plain iteration from VDD would swing apart
for a narrow pass device.

`woosize size` sizes two parts of the rail and takes the rest from the
`rail` choices of design/tia.targets.tcl. The length of R_ref (rppd, 1 um
wide) is the one at which the loop, at ss, -40 C, wcs and 1.08 V, gives
the I_ref that would hold the unit inverter at reference_gm_margin times
the gm it has there on VDD. The search tries margins of 1.06 to 1.3, and
the margin keeps the rail saturated at the slow-cold corner under
mismatch. A margin under which the rail would regulate there, more than
10 mV below VDD, fails rail_drop, and the search leaves that candidate
out. The pass device gets the least fingers that keep VDD - VCORE within
0.3 of the 10 mV limit there (3 mV), which leaves the rest to the wiring
of VDD and VCORE in the layout. The `make size` run of attempt 5 ("The
corner study of the adaptive TIA") gave R_ref 4.42 um (1312 Ohm at wcs,
-40 C) and 95 pass fingers, 2.98 mV of drop.

VCORE of the model against an .op of the schematic netlist with the rail
inside, for the sizes of attempt 5 with R_ref in rppd (the deck of
tests/rail_model.test, V_C at VDD / 2 and IN open, run at all seven
corners on 2026-12-23; the test itself holds tt and ss_1v08_m40 within
10 mV):

| corner | model, V | .op, V | model - .op, mV | rail |
|---|---|---|---|---|
| tt | 0.9911 | 0.9880 | +3.1 | regulated |
| ss_1v08_m40 | 1.0770 | 1.0768 | +0.3 | saturated |
| ss_1v08_125 | 1.0072 | 1.0029 | +4.3 | regulated |
| ff_1v32_m40 | 0.9466 | 0.9439 | +2.7 | regulated |
| ff_1v32_125 | 0.8759 | 0.8764 | -0.5 | regulated |
| sf_1v20_27 | 0.9938 | 0.9905 | +3.3 | regulated |
| fs_1v20_27 | 0.9890 | 0.9857 | +3.2 | regulated |

The model figures are those of `tclsh woosize/woosize.tcl predict
--corner CORNER --res RES --vdd VDD --temp T --vc 0.6`. With R_ref in
rhigh the model had read VCORE 13.7 mV low at ff_1v32_125, where the
reference current is largest. With rppd the error stays within 4.3 mV at
every corner. The b2 body effect is interpolated between the tables' V_SB
of 0 and 0.3 V, and the mirror copies are corrected at the tables' V_DS
points, so both carry an error of about 1 %.

## The triode relation

woosize/lib/triode.tcl fits the letter's R_on = (L/W) / (mu C_ox
(V_GS - V_t)) to the triode table only where V_GS - V_t is at least
0.15 V, roughly where strong inversion starts, up to V_GS = 1.32 V, and
refuses below that window. For M_GF and M_LF at V_SB = 0.55 V it gives
mu C_ox = 327 uA/V^2 and V_t = 0.320 V at tt, 27 C, and 473 uA/V^2 and
0.419 V at ss, -40 C (`tclsh woosize/woosize.tcl triode --device
sg13_lv_nmos --corner tt --temp 27 --l 0.5 --fw 5 --vsb 0.55`, and the
same with `--corner ss --temp -40`, on the tables of `make tables` of
2026-12-22). The worst error over the window is 18.4 % at tt and 16.5 % at
ss, both at the window's lower end, because the conductance bends away from
a straight line at high V_GS. Every setting of the hand sizes lies below
the window (V_GS of 0.25 to 0.33 V at tt, from the V_C of 0.795 and
0.873 V that `woosize predict` finds), so prediction reads R_on from
the triode table itself. Below the table's least V_GS (0 V) the device
counts as off and R_0 stands alone.
