Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan.
They worked failing cases through it by hand and by calculation. A second reading of the plan added
the cases R1 and R2. The changes made while building the first cut (listed at the end) were reviewed
the same way, by calculation only, which added C1 to C3. Each case is kept with its fix and the test
or run that covers it. The status says what has been run, where, and with what result. Figures are
from the schematic (transistors with estimated wire loads and MIM bottom plates). "Sign-off run"
means the last whole ``signoff run`` of CI, whose figures the README lists.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR1
     - The MIM edge term moves a 2 x 2 um unit 9% more than a 10 x 10 um one, so Cin/Cf falls 6.6%
       at ss_cold and rises 7.4% at ff_hot (gain 19.10 and 20.3 dB).
     - serious
     - Every ratio-setting capacitor is built from units with 1/w + 1/l = 1 um⁻¹: 2 x 2 um, and
       1.675 x 2.48 um for the leak (RV46).
     - ``make review`` prints the ratios (doc/runs/ratios.txt, before the leak unit changed):
       Cin/Cf = 10, Cl/Cf = 0.075472, G/B = A/B = 0.064516, C/D = F/D = 0.12903 at tt, ss_cold and
       ff_hot alike, while the unit moves from 9.245 fF to 11.239 and 7.517 fF.
       tests/test_netlists.py holds the biquad's MIMs to the unit and the leak unit to its
       1/w + 1/l. Gain row in the sign-off run: 19.61 dB at tt, 19.90 dB at ss_cold and 19.71 dB at ff_hot. Met.
   * - DR2
     - F = 11.3 Cu cannot be made from whole units, and it would make A2 swing 1.43 times the output,
       beyond +-0.4 V per side at 1.62 V.
     - serious
     - G = A = 8 Cu, C = F = 16 Cu, B = D = 124 Cu.
     - ``make review``, bench swing at ss_cold (doc/runs/swing.txt): at 1.68 Vpp differential output
       A2 peaks at 0.428 V per side against 0.433 V at the output, so A2 swings no more than A3. Both
       exceed the OTA's +-0.4 V design swing by 30 mV at full scale. Met.
   * - DR3
     - Three switched arrays cannot scale a Fleischer-Laker low-pass: code 4 gives 4.46 kHz with
       1.35 dB of peaking.
     - moderate
     - Four arrays per side (G, A, C, F), all switched by lp_sel.
     - The model's f_lp at codes 1, 4, 8 and 15, model bench in the CI runs of commits e886d8a and 6a69cb8 at tt:
       627, 2508, 5019 and 9417 Hz, Q 0.70 at code 1 to 0.66 at code 15. Row lowpass_corner at
       code 8: 5017 to 5055 Hz over the corners. Met.
   * - DR4
     - pd alone followed en, so a clock stopped just after en fell, or a short en-low pulse, left the
       sequencer in RUN with the bias off.
     - serious
     - en low clears the synchronisers and the state register at once; pd, the resets, leak, the
       selects and ready follow en low directly.
     - tests/sequencer_tb.sv (twelve en-low pulses, clock stopped 0.2 clk after en falls, no unknown
       output with no clock edge): 55 passed, 0 failed. Row sequencer_reset: 0 unknown outputs. The
       powerdown bench holds en low with clk stopped: 8.85 nA at ff_hot. Met.
   * - DR5
     - RESET was not tied to the bias, so during a 100 us avdd ramp with en high the stage reset at
       0.2 to 0.6 V and ready rose before avdd was up.
     - serious
     - bias_ok from the bias block; RESET counts only after the synchronised bias_ok.
     - ``make review``, bench wake_ramp at ss_cold (doc/runs/wake_ramp.txt): ready rises 140.3 us
       after en, 40 us after the ramp ends, and no output sample leaves the 2 mV band. The circuit is
       symmetric without mismatch, so this shows that ready waits for the supply, not how a residue
       settles. The record was made before the final-value fit of C2 replaced the extrapolation; the
       fit reads the same record the same way (140.3 us, final value within 2 uV of zero). Met.
   * - DR6
     - The biquad left reset with A1's offset on its input, and a 5 kHz Butterworth was not settled
       by 100 us.
     - serious
     - The biquad leaves reset first with lp_sel at 15; ready follows a 2-clock SETTLE.
     - Row wakeup: 74.7 us at tt, ss_cold and ff_hot, equal to the ready time, since without mismatch
       the output carries no residue. Row wakeup_mismatch (8 samples) is the real test, and it is
       unmet: 72 us in one sample and 487 to 1889 us in the other seven, with output offsets of -17 to +64 mV. The cause and the next attempt are in the design notes.
   * - DR7
     - Code pins in one flop: a 7 to 8 change with bit skew could be read as 15 or 0.
     - minor
     - A code is taken when two successive samples agree; code 0 is taken as 1.
     - tests/sequencer_tb.sv, bit-skew and code-0 cases, pass.
   * - DR8
     - The whole-circuit transient was estimated far too slow for CI.
     - serious
     - The tone starts at the transient-free phase; benches save only measured nodes. The gain record
       was later cut to one fitted cycle (change 5, C1).
     - Bench times of the sign-off run are in the README: gain 23 to 28 minutes a corner, mismatch 23 to 25 minutes a sample, wake 8 to 9 minutes, the whole CI run 48 minutes on 8 cores.
   * - DR9
     - Wake-up line items were wrong.
     - minor
     - Budget rewritten; with the bias_ok synchroniser (R2, C3) the worst case is 87 us.
     - Row wakeup: 74.7 us at every corner. Met.
   * - DR10
     - With 0.1 pF at the summing node, beta = 0.77 and GBW = 1 MHz miss 0.1% settling in 1.35 us.
     - minor
     - beta times GBW of at least 0.85 MHz; GBW of at least 2 MHz.
     - Rows phase_margin_integrator1 and 2. benches/settling.sp, integrator 1 at lp code 15 with
       0.1 pF per summing node and a 0.38 V step (schematic, doc/analysis.rst): 0.1% reached in
       0.765 us at ss_cold and 0.539 us at tt, within the 1.35 us budget. Met.
   * - R1
     - The wake bench did not say when the final value is read. A 15 mV residue with the 637 us leak
       time constant reads as settled if the record ends at 500 us.
     - serious
     - The final value is fitted over the last 300 us as an offset plus the 637 us exponential, from
       averages over whole leak periods (benches/measure.py). The mismatch bench takes it as the offset
       term of the tone fit, which also carries the exponential. The band is judged before the tone;
       an output still outside it then settles when the fitted exponential falls below 2 mV.
     - tests/test_measure.py (a 637 us residue is fitted, not taken as final), pass.
   * - R2
     - bias_ok entered the state machine without a synchroniser, so a flag rising at a clock edge
       could leave the machine in no state.
     - serious
     - A two-flop synchroniser, cleared by en low; only its output leaves BIAS.
     - tests/sequencer_tb.sv (bias_ok at and just after a falling edge, RESET on the third edge),
       pass.
   * - C1
     - At about 1 s of CPU per simulated microsecond, the gain, wake and mismatch runs need about
       17,600 CPU-seconds. Eleven runs of 24 minutes on 8 cores cannot finish in under 48 minutes,
       against the 30-minute aim.
     - serious
     - Open. Each mismatch sample is its own run; the gain record is one cycle (1.45 ms).
     - The sign-off run took 48 minutes on 8 cores (the whole CI run, about 290 CPU-minutes). Listed in signoff/pending.
   * - C2
     - An Aitken extrapolation from three averages 100 us apart multiplies microvolt errors about
       a hundredfold: 5 uV in one average moved the final value by 2.4 mV and the wake-up figure from
       a pass to 385 us.
     - serious
     - The final value is a least-squares fit of an offset and the known 637 us exponential.
     - tests/test_measure.py, the three worked cases, pass.
   * - C3
     - bias_ok rising just after a falling edge leaves BIAS only on the third falling edge, so the
       worst-case wake-up is 87 us, not 84.
     - minor
     - Budget corrected to 87 us.
     - tests/sequencer_tb.sv checks RESET on the third edge after bias_ok rises 0.3 clk after an
       edge, pass.

Review of the first cut
-----------------------

The first cut was read as a design review, with hand calculation, and its wake record at tt and its
8 mismatch samples were rerun. These cases came out of it. "Stage bench" is benches/stage_wake.sp,
the gain stage alone with the bias, clock_gen, the sequencer and the biquad's sampling load.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - RV1
     - FAST converges on another equilibrium than RUN, because every leak group had the same gates
       and 5.5 fF of wiring whatever its weight, so Cpt/Cl and the injected charge per unit of Cl
       differ between code 15 and code 8. Any gap decays with the 637 us pole.
     - serious
     - Each bit is 2^k unit switches with gating cells sized 1, 2, 4 and 8, the straps are per unit,
       and the summing-node side opens on lk1 and p1e, before the output side. The drawn array keeps
       8.4 to 9.1 fF of top-plate wiring per unit at every bit.
     - Stage bench at tt, 16 seeds, extracted core, commit 1e6d9b4 (doc/runs/stage_wake_tt.txt):
       FAST to RUN gap -2.60 to +1.79 mV (sigma 1.33 mV), wake-up at the ready time in 14 seeds and
       171.6 and 217.9 us in two. The gap follows the OTA's offset: the RUN equilibrium sits at 1.8
       to 2.5 times it, so the drawn units' Cpt/Cl is near 1.2, and FAST covers about half of the
       step from the reset state to it (design notes, attempt 3). Open: row wakeup_mismatch is
       unmet (README).
   * - RV2
     - The leak units floated from en low through RESET, so en falling inside a leak event left up
       to 74 fF x 0.4 V per side to be dumped on Cf at the first FAST connect.
     - serious
     - clear = lk2 or rhp or not hp_sel, so every unit is held at vcm while rhp is high.
     - The wake bench is now the duty cycle: first wake, RUN under a 1.5 Vpp 1 kHz tone, en falling
       inside a leak event, the tone removed, second wake. CI run of commit 1e6d9b4: at tt,
       ss_cold and ff_hot en fell inside a leak event with 425 to 433 mV at the output, and both
       wakes settled at the ready time, 74.7 us (extracted core). Met.
   * - RV3
     - Device bypass, abstol = 1e-10 and chgtol = 1e-13 are at the scale of the effect judged.
     - serious
     - Bypass off, abstol = 1e-10, chgtol = 1e-13 in every transient.
     - doc/runs/tolerance.txt: with bypass the RUN equilibrium moved 6 to 10 mV and the wake-up read
       418 us; the chosen settings stay within 0.12 mV and 0 us of bypass off, abstol = 1e-12,
       chgtol = 1e-15, at 1.45 times the CPU time. The damped trapezoidal rule (xmu = 0.4), added
       for the latches, moves the RUN equilibrium by 0.07 mV. The run at reltol = 1e-4 did not
       finish its record within its 60-minute time-out (signoff/pending).
   * - RV4
     - The OTA's fingers passed m without mult, so each took the mismatch of one finger.
     - serious
     - mult = m on every multiplied device, held by tests/test_netlists.py. The drawn OTA has each
       finger as its own device.
     - Stage bench, 16 seeds on the extracted core: A1's input offset -4.6 to +5.0 mV, sigma
       2.85 mV, so about 8.6 mV at three sigma against the plan's 10 mV. The netlist test passes.
   * - RV5
     - The nominal wake row read the ready time at every corner, since a symmetric circuit carries
       no residue.
     - moderate
     - The duty-cycle wake bench at every corner, whose tone leaves a real residue.
     - Row wakeup, CI run of commit 1e6d9b4: 74.7 us at tt, ss_cold and ff_hot with a real residue
       to remove. Worst stage-bench seed at tt (seed 11, 217.9 us) rerun at ss_cold and ff_hot by make stage-worst (doc/runs/stage_wake_worst.txt): 74.68 and 79.0 us, gap -1.75 and -2.04 mV.
   * - RV6
     - The noise estimate left out A1's wideband noise that the first integrator samples.
     - moderate
     - The noise bench adds A1's output noise over its whole bandwidth, times the band's share of
       fs/2, referred to the input.
     - Row noise: 28.0 uVrms at tt, of which 8.8 uVrms is the folded term (doc/analysis.rst). The
       bench and README say that it is an estimate.
   * - RV7
     - With the tighter settings the co-simulated sequencer left RESET and FAST up to three clocks
       early. An analog timepoint inside the input bridge's undefined band turned a clock edge into
       1 -> x -> 0, which the flops counted twice.
     - serious
     - One bridge threshold at half of dvdd.
     - Stage bench: RESET 6 clocks, FAST 12 and ready 74.68 us after en in every run since.

Review of the moved leak counter
--------------------------------

The leak counter moved from clock_gen into the sequencer (design notes, leak counter at ss_cold),
and the gain and mismatch benches were shortened. A reviewer who saw only the specification and the
changed plan worked these cases through by hand. Where a finding asked for something that was
already built, the status says so.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - RV8
     - The sequencer changes leak about 1 ns after a falling clk edge, and a latch transparent while
       clk is high closes on that same edge. If the new value slips through, lk1 gets a runt in the
       wrong clock or lk2 never fires, and no gain or wake figure need show it.
     - serious
     - clock_gen holds no latch now. The sequencer moves leak_connect at the rising edge, about
       50 ns before p1 rises and long after the previous p1 ended, and leak_clear half a clock later
       at the falling edge, ahead of p2, and releases the resets at the rising edge (RV17 onwards).
       A first fix that took the request in a p2e latch in clock_gen met a numerical latch flip at
       ff with high resistance and capacitance (design notes).
     - Clock bench: lk1 and lk2 against the requests in clocks 18, 34 and 36 to 38 (rows
       clock_leak_connect and clock_leak_clear at the crossings of make crossed and at the sign-off
       corners). make crossed (doc/runs/crossed_corners.txt): no lk1 or lk2 error at the nine crossings or at tt, ss_cold and ff_hot. Met.
   * - RV9
     - Leak sequence from the gain stage's release: FAST events in clocks 1 to 12, none in SETTLE,
       the first RUN event in clock 16, then every 16.
     - none
     - None. The grid follows the release, not en.
     - tests/sequencer_tb.sv checks leak in every clock of the wake-up and its 16-clock period in
       RUN: 56 passed, 0 failed.
   * - RV10
     - hp_sel leaves 15 at the falling edge that ends the last FAST event, while late p1 is still
       high for about 10 ns, so the switched-out units lose their bottom-plate order once per wake
       (estimate 0.1 to 0.3 mV, decaying with 637 us).
     - minor
     - None. The summing-node side of every unit has already opened on p1e, so the stage's charge
       is not disturbed, and only A1's output sees the step.
     - The FAST to RUN gap of the stage bench and the mismatch wake-up include it. Stage bench, 16 seeds: gap -2.60 to +1.79 mV, most of it following A1's offset (RV1); this part was not separated out.
   * - RV11
     - leak and its counter must follow en low directly, or a clock stopped high after en falls
       leaves lk1 on.
     - minor
     - Already so: both leak requests are gated by en, and en low clears the counter and the
       re-timing flops with the state register.
     - Reset test: 0 unknown outputs. tests/sequencer_tb.sv, clock stopped after en falls: pass.
   * - RV12
     - A 1 us en-low pulse could leave a stale bias_ok.
     - moderate
     - Already so: pd clamps the bias block's sense node, so bias_ok falls with pd, and the
       sequencer takes bias_ok through a two-flop synchroniser cleared by en low.
     - tests/sequencer_tb.sv, twelve en-low pulses and bias_ok late and on an edge: pass. The wake
       bench's second wake follows a 20 us en-low time, not 1 us (not run).
   * - RV13
     - Headroom, phase margin, bias start-up and power-down.
     - none
     - None. Only digital timing moved.
     - Rows of the sign-off run.
   * - RV14
     - Half-cycle gain fit: from 200 us after the tone it errs by -0.015 to +0.057 dB, but from
       150 us the biquad's ringing after the tone's first step (45 us) biases it by +0.08 to
       +0.18 dB. The tone must start at input sine phase +76 degrees.
     - moderate
     - Both benches fit from 200 us after the tone (mismatch from 500 us, 1.01 ms record). The
       decks start the tone at sin(wt + atan 4), that is +76 degrees.
     - tests/test_measure.py, half-cycle fits with offset and a decaying residue. Gain in the CI run of commit 1e6d9b4: 19.56 to 19.58 dB at the corners and 19.50 to 19.53 dB over the mismatch samples, fit residue 0.68 to 0.98 mV. Met.
   * - RV15
     - A constant final value fitted over 100 to 300 us absorbs most of a residue decaying with
       637 us, so a slow tail passes unseen.
     - serious
     - measure.py wake already fitted an offset and the 637 us exponential (C2), but the mismatch
       bench fits it from 100 us, where the reviewer put the start at 150 us.
     - CI run of commit 1e6d9b4: the fit took a fast tail of a few tens of microseconds for a slow
       residue and read 296 us in three samples; fitted from 150 us the same records read at most
       119.5 us. Open: the pre-tone record is to be lengthened (design notes, attempt 3).
   * - RV16
     - The plan's estimate of 10 ms of CPU per clock is several hundred times too low; at 1.3 to
       2.5 CPU-s per simulated us the long runs need 265 to 510 CPU-minutes.
     - serious
     - The records were shortened (gain 0.84 ms, mismatch 1.01 ms), and clock_gen lost 292 of its
       430 transistors with the counter and its latches.
     - The CI run's time. CI run of commit 1e6d9b4: 48.2 minutes on 8 cores. CI run of commit
       e886d8a, with the mismatch record grown to 1.31 ms and the model bench and flow added: 64.2
       minutes. CI run of commit 6a69cb8: 57.9 minutes, under the 75-minute bound and over the
       30-minute aim (README, signoff/pending).

Review of the latch-free clock generator
----------------------------------------

The first fix of RV8 still kept latches in clock_gen, and one of them flipped in the simulator at a
crossed corner (design notes). clock_gen was then made combinational, with the sequencer re-timing
its own outputs, and a second reviewer, who again saw only the specification and the changed plan,
worked these cases through by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - RV17
     - leak_connect against p1 and leak_clear against p2: setup at least 38 ns at ff_hot and 73 ns
       at ss_cold, hold about 1.43 us; lk1 and lk2 never overlap, no runt.
     - none
     - None.
     - Clock bench, rows clock_leak_connect and clock_leak_clear. make crossed (doc/runs/crossed_corners.txt): no lk1 or lk2 error at the nine crossings or at tt, ss_cold and ff_hot. Met.
   * - RV18
     - hp_sel left 15 at the falling edge that ends the last FAST event, while the late p1 was still
       on, with no set order against the early phase: about 0.36 mV of charge on the summing node,
       decaying with 637 us, against the 0.5 mV FAST to RUN budget.
     - moderate
     - hp_sel now moves at the rising edge, where a leak event can only be in its clear, which acts
       on every unit whatever the code. lp_sel stays on the falling edge: the biquad uses both
       phases, and its own 45 us settling removes a step there.
     - tests/sequencer_tb.sv checks that hp_sel moves only at rising edges and lp_sel only at
       falling ones: pass. Mismatch wake-up, CI run of commit 1e6d9b4: unmet (RV15), for reasons that the stage bench traces to A1's offset (RV1); CI runs of commits e886d8a and 6a69cb8: unmet (RV27, RV28).
   * - RV19
     - rst_hp is the OR of a falling-edge flop and its rising-edge copy; a decode in place of a flop
       would let a static hazard pulse the reset in RUN.
     - minor
     - Both inputs of each OR are flops in rtl/sequencer.sv.
     - Read in the RTL. The OpenROAD flow synthesises and routes the sequencer (row sequencer_route,
       0 violations in the CI runs of commits e886d8a and 6a69cb8); the gates of its netlist were not read.
   * - RV20
     - The gain stage's reset is released at the rising edge, ahead of p1, as before.
     - none
     - None.
     - Wake bench at every corner. Row wakeup, CI run of commit 1e6d9b4: 74.68 us at tt, ss_cold and ff_hot, both wakes. CI runs of commits e886d8a and 6a69cb8, with FAST at 16 clocks: 86.25 us, both wakes at the ready time. Met.
   * - RV21
     - en low must clear the leak requests, the counter and the code outputs, or a clock stopped
       after en falls leaves lk1 or lk2 on in power-down, and the reset test sees unknown outputs.
     - serious
     - Already so: every register has en low as its asynchronous clear, and every output is also
       forced by en low directly.
     - Reset test: 0 unknown outputs. tests/sequencer_tb.sv, clock stopped after en falls: pass.
   * - RV22
     - With en already high while dvdd ramps, the registers start at random.
     - minor
     - None in the circuit. The pin table requires en low while dvdd ramps.
     - README and datasheet (doc/datasheet.md), pins.
   * - RV23
     - Every register path is half a clock or more, so the flow's slack check says nothing; what
       matters is clock to output at clock_gen against the 40 ns before p1e and p2e rise.
     - minor
     - The flow's constraints must put an output budget of 20 ns on each output, referred to its
       launching edge.
     - flow/constraint.sdc sets a 20 ns output budget from the launching edge on every output.
       Rows sequencer_setup and sequencer_hold, CI runs of commits e886d8a and 6a69cb8: 17.33 ns and 0.159 ns
       over the flow's slow and fast corners with a 5% derate. Met.
   * - RV24
     - bias_ok without a synchroniser could leave an illegal state.
     - moderate
     - Already so: bias_ok passes a two-flop synchroniser cleared by en low, and unused states go to
       OFF.
     - tests/sequencer_tb.sv, bias_ok at and after an edge: pass.
   * - RV25
     - Wake-up timeline: 12 FAST events, ready 13.5 clocks after the release, the first RUN event
       in the 16th clock.
     - none
     - None.
     - tests/sequencer_tb.sv checks each output at every edge of the wake-up and the 16-clock
       period in RUN: pass.
   * - RV26
     - No bench measures clock_gen's own non-overlap, early-to-late spacing and leak gating.
     - minor
     - Already so: benches/clock.sp measures all three.
     - Clock bench at the sign-off corners and the crossings (make crossed). make crossed: non-overlap 37.6 to 74.0 ns, early-to-late lead 6.3 to 14.2 ns, p1e and p2e windows at least 1357 ns, no leak-phase error, at the nine crossings and the three sign-off corners. Met.

Review of the resized gain stage and the longer FAST
----------------------------------------------------

The model bench showed the extracted leak units larger than drawn, so Cin and Cf grew to 1100 and
110 Cu and the leak units' wiring was redrawn (design notes, high-pass corner of the drawn gain
network). The sequencer's bench around the model then showed ready rising outside the band, so
FAST grew from 12 to 16 clocks and lp_sel stays at 15 through SETTLE (design notes, wake-up band in
the model). A third reviewer, who saw only the specification and the changed plan, worked these
cases through with scratch calculations of their own: a clock-by-clock model of the sequence, a
sampled-data high-pass calculation and a Monte Carlo run of one leak unit's switches. No project
bench was run in this review.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - RV27
     - The biquad lags FAST's 21.6 us decay by about 27 us at code 15, and it starts from A1's
       offset plus twice A2's and once A3's (about 21 mV rss at 3 sigma, not 10 mV). With a 5 mV
       residue and a 0.5 mV gap, the output is 2.36 mV off at ready and in the band at 104 us;
       with A2 at 8.5 mV, at 116 us.
     - high
     - Partly taken: lp_sel stays at 15 through SETTLE and FAST has 16 clocks. Not taken: releasing
       rst_hp with rst_lp two clocks into RESET, and a larger input pair for A2 and A3. Neither
       was run.
     - Sequencer bench around the model, with A1 offsets of +6 and -4 mV: ready never before the
       band, pass. Row wakeup_mismatch, CI runs of commits e886d8a and 6a69cb8: in the band at ready (86.25 us) in
       six samples; sample 8 leaves it at 110.8 us with the biquad's tail. Open, unmet.
   * - RV28
     - Each leak unit's switches inject charge with their own threshold mismatch, so FAST (code 15)
       and RUN (code 8) land on equilibria that differ with sigma 0.41 mV (scratch Monte Carlo of
       one unit, minimum switches), and at hp code 1 with sigma 1.66 mV and a 4.9 ms pole.
     - high
     - Not taken: PMOS-only switches on the summing-node side would cut the spread by about 2.4,
       but they change the gain network's schematic and layout. The wake-up row is specified at
       code 8, the nominal code of the specification.
     - Row wakeup_mismatch, CI runs of commits e886d8a and 6a69cb8: sample 6 at 249.7 us, with a gap of about
       2 mV that decays with the leak pole. Open, unmet (signoff/pending).
   * - RV29
     - A final value fitted over 100 to 300 us absorbs most of a gap that decays with the 629 us
       pole, so the mismatch bench cannot see it.
     - high
     - Already so in part: the fit takes an offset and the leak exponential, not an offset alone,
       and tests/test_measure.py holds a slow residue that must be extrapolated, not taken as
       final. Taken: the bench now reads the wake-up from a 620 us record before its tone and
       fits the final value over its last 350 us.
     - tests/test_measure.py: pass. Row wakeup_mismatch, CI runs of commits e886d8a and 6a69cb8: 86.25 us in
       six samples, 110.8 and 249.7 us in two; the design run of the same seeds with a 620 us record
       and no tone read 86.3, 110.8 and 238 us. Met as a measurement; the row stays unmet.
   * - RV30
     - hp_sel and lp_sel change at the falling edge, while the late p1 is still on for 10 ns, so a
       dropped leak unit can leave its charge on Cf (0.067 Vmid).
     - medium
     - Already so for hp_sel, which moves at the rising edge since RV18, where a leak event can
       only be in its clear. lp_sel still moves at the falling edge: a dropped biquad unit loses
       one sample's charge, which settles with the biquad (45 us at code 8), not with the leak pole.
     - tests/sequencer_tb.sv (hp_sel only at rising edges, lp_sel only at falling ones): pass. The
       sequencer bench changes codes in RUN with skewed bits: pass.
   * - RV31
     - bias_ok is asynchronous; the wait for the next falling edge after it is missing from the
       budget (ready at 92.5 us worst case).
     - low
     - Already so: bias_ok passes a two-flop synchroniser cleared by en low. The extra clock is in
       the transistor figures, which read ready at 86.25 us at tt.
     - Sequencer bench (bias_ok 10.3 and 37.6 clocks late, and already high): pass. Ready time in
       the wake and mismatch benches.

The reviewer found the gain (19.65 dB), the high-pass corner at codes 1, 8 and 15 (32.8, 253.8 and
460.5 Hz, within 3.3% of proportional), FAST's 16 events, the return from code 15 to the pin code,
A1's stability and swing with the larger capacitors, the noise and power budgets, and the
sequencer's handling of en pulses and code changes sound.

Review of the leak held on its output
-------------------------------------

A review of the model, logic and datasheet landings (RV32 to RV39, of which this table keeps those
that the change below answers) traced both misses of the wake-up with mismatch to one cause: neither
integrator's reset state was its RUN equilibrium. The plan was changed so that each leak unit's
bottom plate stays on its output and its top plate returns to that output after each connect. The
design that followed made three choices of its own: the top plate is held on its output in every
clock without a leak event (clock_gen's lkh), the summing-node switch is one minimum NMOS and the
output-side switch a minimum transmission gate, and FAST runs 12 clocks with the biquad released
one clock into RESET. A reviewer who saw only the specification, the plan and these choices worked
failing cases through them by calculation and with scratch runs of one leak unit (RV40 to RV45).

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - RV32
     - Both plates of each leak unit cleared to vcm, so the stage settled at Vos1 (1 + Cpt/Cl)
       while reset left Vos1. In the 16-seed record RUN minus reset followed A1's offset with a
       slope of 0.99.
     - serious
     - Taken: the bottom plate stays on the output and the top plate is held on it whenever it is
       not connected, so an event draws (Cl + Cpt)(vs - vo) and the stage settles at vo = vs.
     - ``make stage`` (doc/runs/stage_wake_tt.txt, stage_wake_ss_cold.txt and
       stage_wake_ff_hot.txt, 16 seeds each): slope -0.047, 0.001 and -0.067, met; largest step
       1.84, 1.08 and 2.26 mV, over the 1 mV aim, of which about 0.6 mV is a step that the reset
       switches leave in every seed. Wake-up at the ready time in all 48 seeds. Row wakeup_mismatch, CI run of commit 7b13003:
       74.68 us in all eight samples. Met.
   * - RV33
     - Every bit of the biquad's arrays had the same switches and wiring whatever its weight, so
       its equilibrium at code 15 differed from the one at the pin code and lp_sel's return at
       ready was a step.
     - serious
     - Taken: each bit is a slice whose switches, gates, wiring and bottom plates scale with its
       weight.
     - ``make biquad-wake`` (doc/runs/biquad_wake_tt.txt, FAST at 12 clocks): no step at ready,
       output -1.81 to +1.21 mV from final at ready, wake-up at the ready time in all 16 seeds.
       A first record with FAST at 8 clocks (overwritten) reached 90.6 us (RV42). Met.
   * - RV34
     - At hp_code 1 the RUN pole is about 5 ms, so any gap between the code-15 and code-1 levels
       takes milliseconds to leave the 2 mV band.
     - moderate
     - Taken with RV32, which removes the offset-driven gap. The switches' own charge is left
       (RV43).
     - Design run at hp_code 1, tt, seeds 1 and 2, read by hand per leak period: seed 2 is 2.3 mV
       from its extrapolated final value at ready, so the wake-up at code 1 fails. Open
       (signoff/pending, code_sweep).
   * - RV35
     - No mismatch run of the whole circuit at ss_cold or ff_hot, where A1's offset is larger.
     - serious
     - Taken: a wake-only deck (benches/wake_mismatch.sp) and a make target for 8 seeds at each.
     - ``make mismatch-corners``: stopped after six ss_cold seeds of a 300 us record whose fit
       was wrong (design notes, wake windows), and not rerun. Open (signoff/pending).
   * - RV37
     - ``make typ`` looked for lines that begin with a figure's name, while ``signoff sim``
       prints them after the bench and corner, so it failed after 26 minutes.
     - serious
     - Taken: benches/sim_figures.py reads the printed form and fails on a missing, garbled or
       non-finite figure.
     - tests/test_sim_figures.py: pass. ``make typ`` from a fresh clone of commit 9d20776: passed
       in 29.4 minutes, printing 19.642 dB, 74.68 us and 46.553 uW. Met.
   * - RV39
     - CI does not fit a machine of 2 cores: about 400 CPU-minutes against 120 minutes.
     - serious
     - Partly taken: the gain record fell from 0.84 to 0.80 ms. Shorter mismatch and duty-cycle
       records misread the biquad's tail as a slow residue and were put back (design notes, wake
       windows). Of the option sets of ``make cost``, only xtrtol = 14 was cheaper (31% fewer
       iterations) without moving the output by more than 5 uV over 80 us; it was not adopted
       without a full-length comparison.
     - CI run of commit 49d22cd pinned to two cores: passed in 182.6 minutes with 356
       CPU-minutes, over the bound; on 8 cores commit 4402b87 took 36.8 minutes. Open
       (signoff/pending).
   * - RV40
     - Only the MIM part of the leak follows the cap corners (the unit moves +18% and -19%), and
       with 1 um switches and an 11 um riser the top plate carried 0.72 Cl of other capacitance.
       The model's corner then spread from 239.7 to 268.2 Hz, which no Cf can centre in 5%.
     - serious
     - Taken: minimum switches (NMOS alone on the summing side), each unit's switches beside it,
       Cf and Cin at 137 and 1370 units, leak units of 1.675 x 2.48 um (RV46).
     - ``make hp-corner`` (doc/runs/highpass_corner.txt): model 249.01, 239.57 and 258.95 Hz,
       transistors 249.42, 238.67 and 261.28 Hz at tt, ss_cold and ff_hot. Met, 0.46% from the
       upper limit on the transistors at ff_hot.
   * - RV41
     - An NMOS-only connect switch driven from dvdd stops conducting above vcm when dvdd is below
       avdd.
     - serious if so
     - Already so: the leak gating cells sit on avdd inside gain_network, so the connect gate
       swings to avdd and the overdrive at vcm is avdd/2 less the threshold whatever dvdd is.
     - Netlist (spice/gain_network.spice). Not run with unequal supplies.
   * - RV42
     - 8 FAST clocks leave 35% of the gap between the reset and code-15 levels, and the biquad's
       own release step (about twice A2's offset) with too little time at code 15.
     - moderate
     - Taken: FAST runs 12 clocks and rst_lp is released one clock into RESET, which gives the
       biquad 55 us at code 15. The mismatch bench judges the output at ready against its final
       value, not RUN minus reset.
     - Row wakeup_mismatch, CI run of commit 7b13003: 74.68 us, the ready time, in all eight
       samples, which leave the band for the last time 9.6 to 73.2 us after en. Met.
   * - RV43
     - The switches' own charge per unit does not average at low codes: the code-1 level differs
       from the code-15 level by about 0.94 mV sigma and settles with 5 ms.
     - moderate
     - Not taken in the circuit. The datasheet states that the wake-up with mismatch
       at code 1 fails.
     - The same design run as RV34: seed 2's RUN level drifts 23 uV a leak period after ready.
       The datasheet states the failure. Open (signoff/pending, code_sweep).
   * - RV44
     - A final value read 150 to 200 us into the record hides most of a residue that decays with
       637 us.
     - minor
     - Already so in part: the fit takes an offset and the leak exponential. With the leak at its
       reset state, the residue left is the switches' charge, under 1 mV in the stage records.
     - tests/test_measure.py (a slow residue must be extrapolated): pass.
   * - RV45
     - lkh can glitch low for the bridge and buffer delay at the end of a leak event, and per-bit
       drivers on avdd with standard-threshold PMOS would break the power-down budget.
     - minor
     - Already so: p2, which ends a leak event, falls 10 ns after the clk edge (7 ns at ff_hot),
       behind leak_connect, and the gating cells are the kit's hd cells.
     - Clock bench (lkh errors and the hold gap, also in ``make crossed``). A scratch run of the
       gain-stage deck at ff_hot with 1 ns steps: at the end of a leak event leak_connect fell
       1.9 ns after the clk edge and p2 6.5 ns after it, and lkh stayed at 1.98 V. Row
       powerdown_current.
   * - RV46
     - The merge averaged junctions of fingers written in either order, tripling each top plate's
       NMOS junction. Corrected, the corner read 231 Hz at ss_cold.
     - serious
     - Junctions follow their nodes; leak unit 1.675 x 2.48 um.
     - tests/test_merge_extracted.py; row highpass_corner_transistors.
   * - RV47
     - The stability bench hung integrator 1's C branch on its output in p1, but C samples v1 only
       in p2.
     - moderate
     - C removed; the row is read on the schematic.
     - ``make stability-views``: 73.18 deg schematic, 61.37 extracted.
   * - RV48
     - With dvdd below avdd, the avdd-domain gates that dvdd drives stay partly on: 2233 nA of static
       gate current at ff_avdd_high.
     - serious if so
     - The pins require avdd and dvdd at one voltage.
     - ``make crossed`` record.

Changes reviewed
----------------

- bias_ok passes a two-flop synchroniser cleared by en low.
- clock_gen counted in master and slave latches opened by p1e and p2e, and re-timed the resets and
  fast with latches transparent while clk is high. The counter has since moved into the sequencer
  (RV8 to RV16).
- Each biquad branch returns its left plate to vcm on the complement of its sample gate.
- The OTA pulls its outputs and CMFB node to vss in power-down.
- The gain bench reads the input at the source, starts its tone at 131.96 us and fits one cycle
  from 300 us later (1.45 ms record). The mismatch bench runs the same tone over the 20 mV input and
  reads the wake-up against the fit's offset.
- Transients run with KLU, device bypass, abstol = 1e-10, chgtol = 1e-13 and trtol kept at 7. A
  trial at reltol = 2e-3 left a 7 mV rms wander under the tone, so reltol stays at 1e-3. The
  comparison run at tighter abstol and chgtol that the review asks for has not been made.
- Each leak bit is 2^k unit switches with gating sized to its weight, the summing-node side opens
  on lk1 and p1e, and every unit is cleared while rhp is high (RV1, RV2).
- Transients run without device bypass (RV3), and the sequencer's input bridge has one threshold
  (RV7).
- The OTA and gain_network are drawn and simulated from their extracted layouts in every bench.
- The wake bench runs a duty cycle (RV2, RV5). The gain stage has a short bench of its own.
- The leak counter is in the sequencer, whose fast output became the leak_connect and leak_clear
  requests, re-timed there with the resets, and clock_gen is combinational (RV8, RV17 onwards).
  Transients use the damped trapezoidal rule, xmu = 0.4.
- The gain bench fits half a cycle from 200 us after its tone (0.84 ms record), and the mismatch
  bench reads the wake-up before its tone and the gain by a half-cycle fit (1.01 ms record, RV14,
  RV16).
- Cin and Cf are 1100 and 110 Cu in rows of 55 units, and the leak units' risers alternate sides
  with a vss riser between each unit's own pair (RV27 onwards).
- FAST lasts 16 clocks and lp_sel stays at 15 through SETTLE (RV27).
- The gain bench also runs the model bench's block runs and the model, and prints model_error_db.
- Each leak unit's bottom plate stays on its output, and its top plate joins the summing node in
  the connect phase and is held on the output at every other time by lkh, rhp or its bit being
  off. Minimum switches sit beside each unit, and Cf and Cin are 137 and 1370 units (RV32, RV40).
- The leak unit is 1.675 x 2.48 um, with the 2 x 2 um unit's 1/w + 1/l and 3.8% more MIM, which
  centres the high-pass corner on the corrected extraction merge (RV46).
- The biquad's arrays are bit slices scaled with their weight (RV33).
- FAST runs 12 clocks and rst_lp is released one clock into RESET (RV42).

