Review table
============

This table holds each finding of the design reviews of the plan, with its
fix (or the reason for none) and the test or run that answers it. A row
whose answer is not built yet names the part that will answer it and the
row of ``signoff/pending`` that covers it until then.

Severity is judged from the failing case: high when it voids a sign-off
verdict or a binding row, medium when it costs a figure or a budget, and
low when it is a gap in documentation or reporting.

The design review of the plan
-----------------------------

Findings R1-R10 come from the design review of the plan, held before any
work was filed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - xschem writes the top cell as a comment without ``top_is_subckt``,
       writes "IS MISSING" without the kit's xschemrc and still exits 0,
       and can exit 1 with no netlist under an empty HOME.
     - high
     - ``xschem/netlist.sh`` runs the command line given in the
       architecture's section "Data flow", makes ``$HOME/.xschem``, and
       fails on "IS MISSING", an empty netlist or a missing
       ``.subckt tia IN OUT VC VDD VSS``.
     - ``tests/netlist.test`` netlists a copy of the sources with an empty
       HOME and finds the subcircuit. CI does the same on a clean clone.
   * - R2
     - Two sources of sizes let a patch reach one view only, and
       [[rebuilt]] was named before anything builds the sizes.
     - high
     - ``design/tia.sizes.tcl`` is the one input of ``xschem/tia.sch``
       (read at netlist time) and of ``layout/*.tcl``. The [[rebuilt]]
       entry comes with ``woosize size``.
     - ``tests/netlist.test`` changes a copy of the sizes file and sees the
       netlist change. ``make size`` writes ``build/size/tia.sizes.tcl``
       with `woosize size`, and the [[rebuilt]] entry of
       ``signoff/tia.toml`` holds the committed copy equal to it in every
       ``signoff run``. ``tests/size.test`` checks the header of the
       committed copy.
   * - R3
     - 50 mV V_C steps miss the range's ends.
     - high
     - ``xschem/tb/setting_search.ctl`` makes 12 halvings counted in 1/4096
       steps, so a target out of reach stops at the bound exactly.
     - ``tests/search.test`` at VDD = 1.08, 1.20 and 1.32 V, with a target
       out of reach and one just past reach at each end, and one just
       inside reach.
   * - R4
     - With V_C over its whole range the feedback devices fall to 73-103
       Ohm at the ff corners and miss the noise row.
     - high
     - Every bench servos each setting to its target gain
       (``setting_search.ctl``), so R_GF stays near 470 Ohm at the
       low-gain setting.
     - In the signoff run of 2026-12-22 on the extracted layout the noise
       row is met at both ff corners (7.35 pA/rtHz at ff_1v32_m40, 10.61 at
       ff_1v32_125). It is missed at the slow corners (pending
       ``tia:spec:noise_500m``).
   * - R5
     - The triode relation goes negative near V_t, and the headroom
       figures did not name their run.
     - medium
     - The hand sizes cite ``shared/research/ron_headroom.sh`` by name
       (Sizes and prediction of the adaptive TIA, section "Choices and reasons").
       ``woosize/lib/triode.tcl`` fits the triode relation only where
       V_GS - V_t is at least 0.15 V, refuses below that window, and
       prediction reads R_on from the triode table itself. Below the
       table's least V_GS (0 V) the device counts as off and R_0 stands
       alone.
     - ``tests/triode.test``: the fit at V_t and just below its window
       (refused), just inside it, and against the table within its stated
       worst error. ``tests/device.test`` holds the triode table against a
       separate .op deck.
   * - R6
     - A fault's ``fails`` names one item, and a peaking entry for
       mlf_fixed_gate is never caught.
     - high
     - mlf_fixed_gate fails ``spec:bw_ratio``, and w3_half names one
       binding row from a run with W3 halved.
     - ``tests/faults/mlf_fixed_gate.patch`` ties M_LF's gate to VDD in
       the schematic and the layout (LVS holds), and
       ``tests/faults/w3_half.patch`` halves inv2 and load3 in the sizes.
       In the runs of "The benches of the adaptive TIA", section "Planted
       faults", mlf_fixed_gate reads bw_ratio 1.27 to 1.64 at four corners
       (peaking falls to 0.08 dB at most), and w3_half reads peaking 3.10
       to 4.56 dB at every corner, so the entries fail ``spec:bw_ratio``
       and ``spec:peaking``, two rows that the clean design meets at every
       corner. The fault check of the working tree that became commit
       70f7cf4 (``signoff run signoff/tia.toml --only faults``, cores 3
       and 4, 49.6 minutes) caught all five faults, these two with
       bw_ratio 1.639 and peaking 4.552 dB at ff_1v32_m40.
   * - R7
     - ``@m`` probes void the op bench after extraction.
     - high
     - ``xschem/tb/op.ctl`` takes V_GS of M_GF and M_LF from net voltages
       (V_C less IN, V_C less N1), and N1, N2 are labelled in the top cell.
     - The op bench runs on the extracted netlist in every CI sign-off run.
   * - R8
     - The eye taken from a run with noise sources closes, and trnoise does
       not repeat.
     - medium
     - The eye is to be taken from a noiseless run, and the jitter from a
       second run with trrandom, which repeats with the seed.
     - The prbs bench (``xschem/tb/prbs.ctl``) takes eye_opening from its
       noiseless runs and jitter from a second run with a ``trrandom``
       current at IN sized from ``.noise``; two runs of the same deck wrote
       byte-identical noise records. "The PRBS eye of the adaptive TIA"
       gives the check of the sources against ``.noise`` (within 0.6 % at
       tt) and the figures at every corner: the eye is 95.8 % open at
       worst, and the run with noise spreads the crossings over 737 to
       782 ps, so jitter stands in pending with that figure. The eye and
       jitter procs are tested against a single pole and displaced edges
       in ``tests/prbs.test``.
   * - R9
     - A binding row rests on V_C reaching VDD - 0.1 V, which only rail_gap
       measures.
     - high
     - The V_C generator's binding row servo_error, at every setting and
       corner, holds the generator to the TIA's settings.
     - Not built yet. The V_C generator and its servo_error row will answer
       it (pending ``vcgen:*``).
   * - R10
     - Benches landed before the layout need pending rows that the locked
       list lacks.
     - medium
     - Benches land together with the layout they judge.
     - The ac, noise and op benches land in the same change as the layout
       they judge.

Cases from the second review of the plan
----------------------------------------

Cases S1-S3 come from the second review of the plan (issue "Cases from a
second review of the plan").

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - S1
     - The V_C generator can meet servo_error while the receiver misses
       both gain rows, because R_G0 and the replica's rppd reference move
       together and the generator does not see the TIA's finite loop gain.
     - high
     - When the generator is built, the system bench takes V_C
       from the generator's schematic and holds the TIA's own rows
       (tz_high_gain, tz_low_gain, bw_every_setting, bw_ratio, peaking) on
       it at every corner, as binding rows of the project's configuration.
       servo_error alone is not the proof.
     - Not built yet (pending ``vcgen:*``).
   * - S2
     - Nothing loads OUT, which is inside the global loop.
     - high
     - Every bench loads OUT with Cl = 100 fF (``.param cl_load``, the
       planned 50-Ohm buffer's input and wiring), and the ac bench runs
       every setting both with OUT open and with Cl. bw_min_ghz, bw_ratio
       and peaking_max_db are the worse of the two
       (``woosize/lib/measure.tcl``). The datasheet states Cl = 100 fF as
       the greatest load on OUT.
     - ``tests/measure.test``. The case held. In the signoff run of
       2026-12-22 on the extracted layout, high-gain setting, read by
       ``doc/runs/per_setting.tcl``, peaking is 1.89 dB with OUT open and
       2.29 dB with Cl at tt, and 3.42 dB and 3.98 dB at ff_1v32_m40. The
       bandwidth moves by under 1 %.
   * - S3
     - The op-amp's offset adds to the replica's V_DS, and servo_error has
       no mismatch row.
     - high
     - When the generator is built, a project row servo_error runs
       under 30 fixed-seed mismatch samples at the slow-cold corner as well
       as tt, with the same 5 % limit, and an offset budget (or offset
       cancellation) chosen against the replica's V_DS.
     - Not built yet (pending ``vcgen:*``).

Review of the changes after the first sign-off
----------------------------------------------

Findings T1-T5 come from the section "Review of the changes after the first
sign-off" of the design review of the plan. The plan was fixed for each of
them, and none of the parts that will answer them is built yet. Their
figures are the review's own estimates, worked by hand. Where the device
tables give the same quantity, "Device tables" (section "What the design
takes from the tables", printed by ``doc/runs/char_figures.tcl``) reads
otherwise: 62 mV of overdrive for M_GF at the top of V_C's range at
ss_1v08_m40 (T1 says about 40 mV), and V_M of 0.457 V on a 1.0 V core and
0.595 V on 1.32 V at ff, -40 C (T3 says about 0.50 and 0.66 V). The
findings stand either way.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - T1
     - Remedy 2 of the corner study asked for the feedback devices in
       strong inversion across the settings. At ss, 1.08 V, -40 C their
       V_GS is at most 0.98 - 0.54 = 0.44 V, about 40 mV of overdrive, and
       9 dB of range needs 2.8 times the conductance, so a device narrow
       enough to span a few hundred mV at tt misses tz_low_gain at
       slow-cold.
     - high
     - Remedy 2 sizes for the low-gain setting at slow-cold with a stated
       V_C margin. The isolbox bulk is tied to OUT, not IN, because its
       50-90 fF would add 8-14 % to the noise-setting capacitance on IN.
       Strong inversion at every corner would need a V_C rail above VDD,
       which is the lead's decision.
     - `woosize size` takes the least M_GF that reaches the low-gain
       setting at every corner with 50 mV of V_C margin (the targets'
       ``vc_margin_v``). "The corner study of the adaptive TIA", section
       "Remedy 2", gives the margin at ss_1v08_m40 from the model and
       from the ac bench, with and without the p-well tied to the
       device, and what a V_C rail above VDD would change.
   * - T2
     - A regulated core rail with 100 mV dropout at the slow corners takes
       about 50 mV from each inverter's V_GS where the inverters already
       sit near threshold. bw_every_setting falls from 0.61 to below
       0.5 GHz, and the bcs crossing (tz_high_gain 62.12 dBOhm with V_C at
       its bound) loses its last 0.12 dB.
     - high
     - At most 10 mV falls across the pass device at ss, 1.08 V, both
       temperatures, at full core current, and the rail's loop is stable
       with the pass device in triode.
     - The rail of "The corner study of the adaptive TIA", section
       "Remedy 3", drawn in transistors at schematic level
       (``doc/runs/rail/``): 3.1 and 8.2 mV across a 400 um pass device at
       ss_1v08_m40 and ss_1v08_125, and 100 degrees of phase margin with
       the pass device in triode at ff, 1.08 V, -40 C. The rail is not in
       the signed-off cell yet (pending rows of the tia rows).
   * - T3
     - A rail inside the cell moves the TIA's V_M (about 0.50 V on a 1.0 V
       core at ff_1v32_m40) away from a replica on VDD (about 0.66 V).
       M_GF then gets about 150 mV more V_GS than the replica, every
       setting falls to the low-gain end, and tz_high_gain fails by many
       dB.
     - high
     - The replica runs from the same rail, so the rail becomes a port or
       the regulator a block that feeds both. The system bench holds the
       two V_M within 3 mV at every corner.
     - The same rail study measured it: a replica on VDD sits up to
       126 mV above V_M of the TIA on the rail, while the rail's own
       replica inverter follows it within 0.03 mV, so a regulator block
       can hand V_M to the V_C generator. The system bench of the V_C
       generator will hold it (pending ``vcgen:*``).
   * - T4
     - A replica at 30 mV of V_DS with its source at V_M reads
       x/(1 - exp(-x)) times the small-signal resistance in weak inversion
       (x = V_DS/U_T), which is 1.92 at -40 C, 1.69 at 27 C and 1.50 at
       125 C. Trimmed at 27 C, M_GF is 13 % high at 125 C, and tz_low_gain
       reads 54.2 dBOhm while servo_error reads zero.
     - high
     - The replica is biased symmetrically, V_M +- V_DS/2 (about 4 % at
       20 mV, -40 C), and the offset budget is set against that V_DS.
     - Not built yet. The V_C generator's servo_error bench over
       temperature will answer it (pending ``vcgen:*``).
   * - T5
     - The replica and M_GF sit in different cells. With 10 um x 0.13 um
       devices sigma(Delta V_t) is about 5 mV, or 0.6-0.8 dB of gain, so a
       quarter of the samples would cross the 0.5 dB between a setting and
       its row. No planned row saw it, because servo_error's samples cover
       the generator alone and the TIA's Monte Carlo uses the bench's
       search.
     - high
     - The system bench runs the 30-sample Monte Carlo at tt and at
       slow-cold with both gain rows binding, and the replica and M_GF are
       sized for sigma(Delta V_t) <= 1 mV.
     - Not built yet. The system bench's Monte Carlo rows will answer it
       (pending ``vcgen:*``).

The review of the core rail
---------------------------

Findings U1-U5 come from the section "Review of the core rail" of the
design review, held after the corner study adopted a regulated core rail.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - U1
     - rail_drop at both slow 1.08 V corners forces the reference above
       the slow-hot unit's gm at the resistor corner wcs. At bcs it is 1.22
       times higher again, so ff_1v32_m40 keeps well over the slow-cold gm
       and peaks before ss_1v08_m40 gains bandwidth.
     - high
     - rail_drop holds at ss_1v08_m40 only. The reference is set to the
       slow-cold gm at wcs with a margin of 1.1, and the rail regulates
       everywhere else. Its resistor is rhigh, whose temperature
       coefficient gives the hot corners more gm, at the price of a wider
       spread between wcs and bcs than rppd's.
     - The rail's benches at every corner in ``signoff run`` (rail_drop
       and the TIA's rows), and doc/runs/rail/corners.sh for the unit gm
       at every corner ("The core rail of the adaptive TIA"). The sizing
       issue's attempts answer the bandwidth at ss_1v08_m40 (pending
       ``tia:spec:bw_every_setting``).
   * - U2
     - A ranking by worst normalised shortfall lets bw_ratio, peaking or
       noise drift at no cost in rank, and weighs bw_ratio five times too
       lightly against its limit.
     - high
     - The rows that some candidate meets at every corner become
       constraints in a fixed order, the rest are ranked by worst
       shortfall against their allowed range, and ties among designs that
       meet every row go to the least current.
     - Built in ``woosize size`` (``::size::constraints``,
       ``::size::ranked``). tests/size.test holds it, each case in both
       orders: ``size-objective-rows-met``, ``size-objective-spread``,
       ``size-objective-peaking``, ``size-objective-ratio-range`` (1.30
       counts 20 % of its range), ``size-objective-current``,
       ``size-objective-constraints`` and ``size-reach-above``.
   * - U3
     - Replica, sense and mirror devices of 2 um by 0.25 um give a sigma
       of 6 to 8 mV in V_t, 10 to 15 % in the core current, and about
       0.5 dB more peaking in the worst of 30 samples.
     - medium
     - The replica and the sense device have ten unit fingers each, in
       one row whose fingers alternate in pairs between the two (a common
       centroid), the reference's pair sits at L = 1 um, and its resistor
       is 17 um wide, about 155 um2, against rhigh's 5 % mismatch in a
       square micron.
     - doc/runs/rail/mismatch.sh (30 samples at tt and ff_1v32_m40) and
       the tt Monte Carlo rows of ``signoff run``, which now include the
       rail.
   * - U4
     - rail_startup could not fail at ss_1v08_m40: with the constant-gm
       loop stuck at zero current the pass gate also sits at VSS, so VCORE
       and OUT land within a millivolt of the good state.
     - high
     - The reference net NREF is labelled in the top cell. rail_reference
       holds the .op's reference current at 1 uA or more at every corner,
       and rail_startup waits for the reference current as well.
     - The railop and startup benches at every corner, and the
       measurement test of a start-up whose reference never rises. The
       startup bench's second run, from the zero-current state held at
       full VDD (NB and NREF at 0 V) and released, gives
       rail_startup_held, which the fault no_startup fails at
       ss_1v08_m40 ("The core rail of the adaptive TIA").
   * - U5
     - At ss_1v08_m40 the pass device is a switch of a few Ohm, so VCORE
       follows VDD and the TIA shows a bare inverter's \|v_out / v_dd\| of
       about one half, about 6 dB against the 20 dB stretch row.
     - low
     - Supply rejection holds only where the rail regulates. psrr_100m
       stays missed at the slow-cold corner with its figure, and no
       attempt is spent on it.
     - The psrr bench at every corner (pending
       ``woosize:stretch:psrr_100m`` with its figure).

The review of the well bias and the V_C generator
-------------------------------------------------

Findings W1-W4 come from the review of the plan's well bias of the
inverters' PMOS, the start from the held zero-current state, the concrete
V_C generator with its system bench, and the two-core CI budget.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - W1
     - CI could not hold its budget on two cores: the 37 ac runs of a
       sign-off took about 219 s each, and the benches' own setting
       searches made about 140 operating points an ac run, each by gmin
       stepping on the extracted netlist.
     - high
     - Every operating point after a bench's first starts from it by a
       ``.nodeset`` of VCORE, IN and OUT, and the setting search closes on
       the bisection's step from the last setting's bracket by
       interpolation. The figures and every setting's V_C stay as they
       were.
     - ``tests/search.test`` against the bisection of 2c4b0bb;
       ``tools/bench_ci.sh 0,1`` before and after, and the side-by-side
       figures, in "The benches of the adaptive TIA". The V_C
       generator's own sign-off has its ten minutes in the budget and is
       timed by its issue.
   * - W2
     - The servo's error budget left out the V_M tracking of the rail's
       replica node against the TIA's V_M and understated the slope at
       the low-gain end, so taps 0.5 dB inside the rows would pass all
       30 samples with under 1 % probability.
     - high
     - A VM port of ``tia`` into a gate-only input of ``vcgen``, the
       replica equal to M_GF, and the outer settings placed from the
       measured budget.
     - Not built yet: the V_C generator and system issues (pending
       ``vcgen:*``).
   * - W3
     - The well loop stops when the replica meets the reference, so every
       regulated corner gets the reference's factor over the slow-cold
       gm, and ff_1v32_m40 peaks 1.67 to 1.90 dB on the simplified
       schematic.
     - high
     - Sizes, reference and bias are chosen together by ``woosize size``
       with the loop closed at every corner.
     - Not built yet: the well-bias issues (pending
       ``woosize:well_bias`` and ``tia:spec:bw_every_setting``).
   * - W4
     - A schematic with NW against the landed layout fails LVS, and sizes
       searched for a biased well would reach both views of a cell
       without one.
     - medium
     - The tables, the model and the search land first with the committed
       targets unchanged. The cell's schematic, layout and rows land
       together afterwards.
     - Not built yet: the well-bias issues (pending
       ``woosize:well_bias``, ``tia:spec:rail_well_bias`` and
       ``tia:spec:rail_well_startup``).
