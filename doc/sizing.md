# Hand sizes of the adaptive TIA

design/tia.sizes.tcl is written by hand until `woosize size` exists (order
of work, step 4). This page gives the project's reading of the letter's
Fig. 1, the small-signal derivation behind equation (1), each sizing choice
with its reason, and a hand calculation of Z_T, w0 and Q at tt.

## The reading of Fig. 1

"Constant-bandwidth adaptive transimpedance amplifier", section
"Transimpedance amplifier", describes three inverter stages with diode loads
on the first and third, local feedback M_LF around the second and global
feedback M_GF from the output to the input, but the figure itself is not in
the project's copy of the letter. The project reads it so that equation (1)
comes out, term by term:

| letter | project | role |
|---|---|---|
| M1 | inv1 (and inv3, the same size) | amplifying inverters of stages 1 and 3: g_m |
| M2 | load1 | diode-connected inverter on N1: r_o = 1/g_m2 |
| M3 | inv2 and load3 (the same size) | stage 2 inverter, inside R_LF; stage 3 diode load: g_m' |
| M_LF | mlf, with R_L0 | N2 to N1, gate on V_C |
| M_GF | mgf, with R_G0 | OUT to IN, gate on V_C |

Every "inverter" is one NMOS and one PMOS with gates and drains joined. The
letter's rule W3 = W1 + W2 is kept as inv2 (and load3) having as many
fingers as inv1 and load1 together: 12 = 8 + 4.

**Derivation.** Let stage 1 drive N1 with the current -g_m v_in into the
conductance G_1 = 1/r_o (load1, plus the output conductances), let stage 2
(transconductance g_m', output conductance G_o2) sit inside R_LF between N1
and N2, and let stage 3 drive OUT with g_m into its diode load g_m' and C_O.
The node equations at N2 and N1 give

    v_N2 / v_N1 = -a,     a = (g_m' R_LF - 1) / (1 + G_o2 R_LF)
    v_N1 = -g_m v_in / (G_1 + (1 + a) / R_LF)

so that

    A(s) = -g_m^2 a / ((G_1 + (1 + a)/R_LF) (g_m' + s C_O)).

Where the diode load holds N1 firmly (G_1 >> (1 + a)/R_LF) and G_o2 R_LF is
small, this is the letter's equation (1),
A(s) = -g_m^2 r_o (g_m' R_LF - 1) / (g_m' + s C_O). Where R_LF dominates N1
instead, A(0) tends to g_m^2 R_LF / g_m': either way the loop gain scales
with R_LF, so with R_LF / R_GF held the closed loop

    T_R(s) = R_GF A / (1 + A + s R_GF C_PD (1 + s C_O / g_m') + s C_O/g_m')

keeps w0 = sqrt((1 + A0) / (R_GF C_PD tau)) and
Q = sqrt((1 + A0) R_GF C_PD tau) / (R_GF C_PD + tau), tau = C_O / g_m',
as long as A0 >> 1. The hand sizes sit between the two limits (below), with
A0 about 4 at the high-gain setting: the "1 +" in 1 + A0 is why the
bandwidth still rises a little as the gain falls. The predict bench (order
of work, step 4) is what will prove or correct this reading against an
independent .ac run.

## Choices and reasons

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
2026-12-22 on this commit's sizes. The table is that run's
build/signoff/tia/spec/values.csv, read row by row; signoff/pending carries
the rows that are not met.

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
at every corner) and not yet for Q: the prediction rows (w0_prediction,
q_prediction, stretch) come with `woosize size` and its fuller model.

What the sizes need next, and what the headroom study (pending
woosize:headroom_study) will settle: more g_m per microamp at the slow-cold
corner (longer inverters do the reverse; shorter L or wider fingers at the
same current), and a dominant pole that stays dominant at the fast corners
(a larger ratio of the IN pole to the N1 and N2 poles, or less loop gain).
These pull against each other, which is why the study sweeps them over all
seven corners at once and not at tt.
