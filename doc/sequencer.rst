Sequencer
=========

The sequencer (``rtl/sequencer.sv``) wakes the channel from power-down. It runs on the falling
edge of clk, takes en through a two-flop synchroniser and bias_ok through another, and re-times
the outputs that gate the switch phases to the edge that clock_gen needs.

.. list-table::
   :header-rows: 1

   * - State
     - Length
     - pd
     - rst_hp
     - rst_lp
     - Leak
     - hp_sel
     - lp_sel
     - ready
   * - OFF
     - while en is low
     - 1
     - 1
     - 1
     - none
     - 15
     - 15
     - 0
   * - SYNC
     - up to 3.5 clk
     - 1
     - 1
     - 1
     - none
     - 15
     - 15
     - 0
   * - BIAS
     - until bias_ok
     - 0
     - 1
     - 1
     - none
     - 15
     - 15
     - 0
   * - RESET
     - 6 clk
     - 0
     - 1
     - 1 for 1 clk
     - none
     - 15
     - 15
     - 0
   * - FAST
     - 12 clk
     - 0
     - 0
     - 0
     - every clock
     - 15
     - 15
     - 0
   * - SETTLE
     - 2 clk
     - 0
     - 0
     - 0
     - 1 in 16
     - pins
     - 15
     - 0
   * - RUN
     - until en falls
     - 0
     - 0
     - 0
     - 1 in 16
     - pins
     - pins
     - 1

The resets are released, and leak_connect and hp_sel move, at the rising edge that follows the
state change. leak_clear follows leak_connect half a clock later. lp_sel moves at the falling edge.
The biquad keeps code 15 through SETTLE, so it follows the end of FAST at its fastest, and it takes
the pin code with ready. Every branch of the biquad scales with the code, so the change adds no
step. en low forces the off outputs directly, with no clock edge.

FAST was 12 clocks and lp_sel took the pin code at SETTLE in the first cut, and FAST grew to 16
clocks when the model showed ready rising with the output 0.47 times A1's offset from its final
value (design notes, wake-up band in the model). Since the leak units are held on their outputs,
the gain stage settles where reset leaves it, and FAST only removes the reset switches' step. It
runs 12 clocks again, and rst_lp is released one clock into RESET, because what limits the wake-up
now is the biquad's step from its reset state to its offset equilibrium, which it removes with
24 us at code 15 (design notes, biquad release). Ready rises 74.68 us after en at tt.

Self-checking bench
-------------------

``benches/sequencer.sh`` runs the reset test (``tests/sequencer_reset_tb.sv``, which counts
unknown outputs after en has been low once) and then ``benches/sequencer_bench.sv`` twice under
Icarus Verilog, around the real-number model. The two runs differ in A1's offset (+6 mV and
-4 mV, about two sigma of the offset that the gain stage's mismatch runs show). The model's other
parameters in tests/cases/sequencer_model_*.json are those that the model bench wrote at tt in the
``make hp-corner`` run of doc/runs/highpass_corner.txt, to five digits, with the bias start at
1.3 us. The bench prints one line per failed check and the script prints their sum as ``failures``.

The bench drives the sequencer from a seeded stimulus and checks it against its own copy of the
state table, clock by clock, with these scenarios:

- wake-ups with en rising at 16 phases across one clock period,
- en-low pulses of 0.1 to 2.5 clocks in every state, and pulses that end within picoseconds of a
  falling edge,
- the clock stopped just after en falls, in RUN at either clk level and in FAST,
- bias_ok 10.3 and 37.6 clocks late, and bias_ok already high,
- codes changed in RUN with their bits skewed across a falling edge, across a rising edge and over
  1.2 clocks, codes to 0 and back, and codes changed during FAST,
- a wake with both codes at 0,
- a duty cycle: a wake, RUN with a 1 kHz tone of 1.5 Vpp at the output, and three off times and
  wakes with the tone still present.

Checks:

- the length of each state in clocks, and pd, rst_hp, rst_lp, ready, hp_sel and lp_sel in each
  state, with the leak events counted (every clock in FAST, one in 16 after it),
- a code taken only after two agreeing samples, code 0 taken as 1, and no code passing through a
  value that neither the old nor the new code allows,
- the off outputs reached without a clock edge when en falls,
- no unknown output after en has been low once, and no NaN from the model,
- ready never high while vout is more than 2 mV from a second model instance that has been held in
  RUN from the start, with the same input and codes (preset). The band is not judged under the
  tone: Cin holds the input present when rst_hp is released, and that step decays only with the
  637 us leak, so even a sound wake leaves vout far from the reference.

Both runs take 7 s on one core. With the design, both give 0 failed checks. The band check
judges the model's gain stage, whose leak now settles where reset leaves it, so the offset no
longer moves the output at ready. The figures in the design notes for offsets of +6, -4 and
+8.5 mV at other corners (wake-up band in the model) were made by hand with the earlier leak and
the 16-clock FAST, and were not rerun.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/ready_one_state_early.patch
     - ready set on entry to SETTLE
     - sequencer_bench (ready in SETTLE)
   * - tests/faults/code_restored_in_fast.patch
     - hp_sel and lp_sel at the pin codes from FAST on
     - sequencer_bench (codes in FAST and SETTLE)

OpenROAD flow
-------------

``flow/run.sh`` runs the stock OpenROAD flow scripts on the sequencer (platform sky130hd,
``flow/config.mk``), with every output in the run's own folder (flow/ under the sign-off run's
folder, or build/flow for ``make flow``), and ``flow/figures.py`` prints
route_violations, setup_slack_ns and hold_slack_ns from the routed design. Both corners are timed
in one run (CORNERS = slow fast, with the kit's ss_n40C_1v60 and ff_n40C_1v95 libraries) and the SDC
sets derates of 0.95 early and 1.05 late. The flow's own LVS step is not run, because it fails as
installed.

Constraints (``flow/constraint.sdc``):

- clk at 2893.5 ns,
- every output valid 20 ns after the clock edge that launches it, with the output delays referred
  to the mean clock arrival at the registers once the tree is built,
- en, bias_ok and the codes false paths, because each reaches the state only through a synchroniser
  or a two-sample agreement,
- rst_hp and rst_lp each timed against the edge of the flop that drives it.

The figures of the last run are in the README's results table. Synthesis gives 64 flip-flops and no
latch. The falling-edge flops that clear to 1 map to dfstp_1 behind an inverter on clk, which the
flow copies once per flop after the clock tree. The D pins of the first synchroniser and code-sample
stages are unconstrained, because their inputs are false paths.
