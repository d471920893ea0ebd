Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan.
They worked failing cases through it by hand and by calculation. A second reading of the plan added
the cases R1 and R2. Each case below is kept with its fix and the test or run that covers it. The
status column says what has been run, where, and with what result, and it is updated after each run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR1
     - The MIM edge term moves a 2 x 2 um unit 9% more than a 10 x 10 um one, so Cin/Cf falls 6.6%
       at ss_cold and rises 7.4% at ff_hot (gain 19.10 and 20.3 dB).
     - serious
     - Every ratio-setting capacitor is built from 2 x 2 um units.
     - ``make review`` prints the ratios at the three corners (bench ratios); the gain row runs at
       ss_cold and ff_hot; tests/test_netlists.py holds every network MIM to the unit size.
       Status: see below.
   * - DR2
     - With whole units, F = 11.3 Cu cannot be made, and F = 11.3 Cu would make A2 swing 1.43 times
       the output, beyond +-0.4 V per side at 1.62 V.
     - serious
     - G = A = 8 Cu, C = F = 16 Cu, B = D = 124 Cu: Q = 0.707 and a peak A2 swing of 1.05 times the
       input.
     - ``make review`` runs bench swing at ss_cold, a 1.6 Vpp output tone, and prints A2's peak swing.
       Status: see below.
   * - DR3
     - Three switched arrays cannot scale a Fleischer-Laker low-pass: code 4 gives 4.46 kHz with
       1.35 dB of peaking.
     - moderate
     - Four arrays per side (G, A, C, F), all switched by lp_sel.
     - The model's f_lp at codes 1, 4, 8 and 15. Status: not built yet (model pending).
   * - DR4
     - pd alone followed en; a clock stopped just after en falls, or a short en-low pulse, left the
       sequencer in RUN with the bias off.
     - serious
     - en low clears the synchronisers and the state register at once; pd, the resets and ready
       follow en low directly.
     - tests/sequencer_tb.sv (en-low pulses, clock stopped after en falls, no unknown output without
       a clock edge). Status: see below.
   * - DR5
     - RESET was not tied to the bias, so during a 100 us avdd ramp with en high the stage reset at
       0.2 to 0.6 V and ready rose before avdd was up.
     - serious
     - bias_ok from the bias block; RESET counts only after the synchronised bias_ok.
     - ``make review`` runs bench wake_ramp at ss_cold (avdd ramped over 100 us, en high from
       t = 0): ready must not rise before the output is within 2 mV. Status: see below.
   * - DR6
     - The biquad left reset with A1's offset on its input and a 5 kHz Butterworth was not settled
       by 100 us.
     - serious
     - The biquad leaves reset first with lp_sel at 15; ready follows a 2-clock SETTLE.
     - Rows wakeup and wakeup_mismatch (8 samples). Status: see below.
   * - DR7
     - Code pins in one flop: a 7 to 8 change with bit skew could be read as 15 or 0.
     - minor
     - A code is taken when two successive samples agree; code 0 is taken as 1.
     - tests/sequencer_tb.sv, bit-skew case. Status: see below.
   * - DR8
     - The whole-circuit transient was estimated far too slow for CI.
     - serious
     - The tone starts at the transient-free phase and two cycles are fitted; the model agreement
       reuses the gain run; benches save only measured nodes.
     - Bench times recorded in the README from the last whole run. Status: see below.
   * - DR9
     - Wake-up line items were wrong.
     - minor
     - Budget 10 + 10 + 17 + 35 + 6 us, plus 6 us for the bias_ok synchroniser (R2): 84 us.
     - Row wakeup at every corner. Status: see below.
   * - DR10
     - With 0.1 pF at the summing node, beta = 0.77 and GBW = 1 MHz miss 0.1% settling in 1.35 us.
     - minor
     - beta times GBW of at least 0.85 MHz; GBW of at least 2 MHz.
     - Rows phase_margin_integrator1 and 2 (bench stability); the settling step transient is not
       built yet. Status: see below.
   * - R1
     - The wake bench did not say when the final value is read. A 15 mV residue with the 637 us
       leak time constant reads as settled if the record ends at 500 us.
     - serious
     - The final value is extrapolated from three averages over whole leak periods, 100 us apart,
       which form a geometric sequence around it (benches/measure.py). Both the wake and mismatch
       benches use it, and the band exit is read against that value.
     - tests/test_measure.py (a 637 us residue is extrapolated, not taken as final). Status: the
       test passes.
   * - R2
     - bias_ok entered the state machine without a synchroniser, so a flag rising at a clock edge
       could leave the machine in no state.
     - serious
     - A two-flop synchroniser, cleared by en low, and only its output is used; 6 us more in the
       wake-up budget (84 us).
     - tests/sequencer_tb.sv (bias_ok rising at a falling clk edge). Status: see below.
