# Review table

Each finding of the design review of the plan (R1-R10), and each case of
the second review of the plan (issue "Cases from a second review of the
plan", S1-S3), with the test or run that answers it, or "not built yet" and
the part that will. Pending rows are those of signoff/pending.

## The design review of the plan

| id | finding, in short | answered by |
|---|---|---|
| R1 | xschem writes the top cell as a comment without `top_is_subckt`, writes "IS MISSING" without the kit's xschemrc and still exits 0, and can exit 1 with no netlist under an empty HOME | xschem/netlist.sh runs the architecture's command line, makes $HOME/.xschem, and fails on "IS MISSING", an empty netlist or a missing `.subckt tia IN OUT VC VDD VSS`; tests/netlist.test netlists a copy of the sources with an empty HOME and finds the subcircuit; CI does the same on a clean clone |
| R2 | two sources of sizes let a patch reach one view only; [[rebuilt]] named before anything builds the sizes | design/tia.sizes.tcl is the one input of xschem/tia.sch (read at netlist time) and of layout/*.tcl; tests/netlist.test changes a copy of the sizes file and sees the netlist change. [[rebuilt]]: not built yet, it comes with `woosize size` (pending woosize:sizing) |
| R3 | 50 mV V_C steps miss the range's ends | xschem/tb/setting_search.ctl: 12 halvings counted in 1/4096 steps, so a target out of reach stops at the bound exactly; tests/search.test at VDD = 1.08, 1.20 and 1.32 V, a target out of reach and just past reach at each end, and just inside reach |
| R4 | with V_C over its whole range the ff corners' feedback devices fall to 73-103 Ohm and miss the noise row | every bench servos each setting to its target gain (setting_search.ctl), so R_GF stays near 470 Ohm at the low-gain setting; in the signoff run of 2026-12-22 on the extracted layout the noise row is met at both ff corners (7.35 pA/rtHz at ff_1v32_m40, 10.61 at ff_1v32_125); it is missed at the slow corners (pending tia:spec:noise_500m) |
| R5 | the triode relation goes negative near V_t; headroom figures did not name their run | not built yet: the triode relation and its tests at V_t come with sizing (pending woosize:sizing); the hand sizes cite shared/research/ron_headroom.sh by name (docs/sizing.md) |
| R6 | a fault's `fails` names one item; a peaking entry for mlf_fixed_gate is never caught | not built yet: mlf_fixed_gate (fails spec:bw_ratio) and w3_half come with step 5 (pending woosize:fault:mlf_fixed_gate, woosize:fault:w3_half) |
| R7 | @m probes void the op bench after extraction | xschem/tb/op.ctl takes V_GS of M_GF and M_LF from net voltages (V_C less IN, V_C less N1) and N1, N2 are labelled in the top cell; the op bench runs on the extracted netlist in every CI sign-off run |
| R8 | the eye taken from a run with noise sources closes; trnoise does not repeat | not built yet: the prbs bench (pending woosize:stretch:eye_opening, woosize:stretch:jitter, woosize:noise_sources) |
| R9 | a binding row rests on V_C reaching VDD - 0.1 V, which only rail_gap measures | not built yet: the V_C generator and its servo_error row (pending vcgen:*) |
| R10 | benches landed before the layout need pending rows the locked list lacks | the ac, noise and op benches land in the same change as the layout they judge |

## Cases from the second review of the plan

| id | case, in short | status and answer |
|---|---|---|
| S1 | the V_C generator can meet servo_error while the receiver misses both gain rows: R_G0 and the replica's rppd reference move together, and the generator does not see the TIA's finite loop gain | not built yet (pending vcgen:*). Rule for the generator when it is built: the system bench takes V_C from the generator's schematic and holds the TIA's own rows (tz_high_gain, tz_low_gain, bw_every_setting, bw_ratio, peaking) on it at every corner, as binding rows of the project's configuration; servo_error alone is not the proof |
| S2 | nothing loads OUT, which is inside the global loop | fixed: every bench loads OUT with Cl = 100 fF (`.param cl_load`, the planned 50-Ohm buffer's input and wiring), and the ac bench runs every setting both with OUT open and with Cl; bw_min_ghz, bw_ratio and peaking_max_db are the worse of the two (woosize/lib/measure.tcl, tests/measure.test). The case held: in the signoff run of 2026-12-22 on the extracted layout, high-gain setting, read by docs/runs/per_setting.tcl, peaking is 1.89 dB with OUT open and 2.29 dB with Cl at tt, and 3.42 dB and 3.98 dB at ff_1v32_m40; the bandwidth moves by under 1 %. The datasheet states Cl = 100 fF as the greatest load on OUT |
| S3 | the op-amp's offset adds to the replica's V_DS, and servo_error has no mismatch row | not built yet (pending vcgen:*). Rule for the generator when it is built: a project row servo_error under 30 fixed-seed mismatch samples at the slow-cold corner as well as tt, with the same 5 % limit, and an offset budget (or offset cancellation) chosen against the replica's V_DS |
