# clutchband

clutchband is a switched-capacitor spike-band filter macro for one recording channel of an
implantable neural recorder, on the SKY130 1.8 V devices. It follows a 40 dB electrode amplifier,
adds 20 dB of gain, passes 250 Hz to 5 kHz and drives the 2 pF per-side sampling capacitors of a
10-bit SAR. Both corners are set by 4-bit codes that switch binary-weighted groups of unit MIM
capacitors fully in or out, so no corner depends on an analog bias. A sequencer wakes the channel
from power-down in under 100 us, so that the channel can be duty-cycled.

```
 inp/inn --Cin--+--[ OTA A1 ]--+-- mid --[ biquad: A2, A3, G A C F arrays ]-- outp/outn -- SAR 2 pF/side
                +-- Cf --------+                    ^ lp_sel[3:0], rlp
                +-- leak array + <- hp_sel[3:0], leak phases lk1 (connect), lkh (hold on the output)
                +-- reset -----+ <- rhp
 bias (beta multiplier, pd -> bias_ok) --> A1, A2, A3 reference currents
 clock_gen (clk, rst_hp, rst_lp, leak_connect, leak_clear -> p1, p2, early/late, lk1, lkh, rhp, rlp) --> every switch
 sequencer (rtl/sequencer.sv: en, clk, bias_ok, hp_code, lp_code -> pd, rst_hp, rst_lp, leak_connect, leak_clear, hp_sel, lp_sel, ready)
```

## Results

The OTA and the gain network are drawn and every whole-circuit figure below simulates their
extracted layouts (Magic, capacitance only, parallel fingers merged); the biquad network, bias and
clock_gen are schematics with estimated wire loads and MIM bottom plates. The block benches
(stability, noise) use the extracted OTA. The model's rows come from the real-number model with
parameters from block runs at the same corner: the extracted OTA and gain network and the
schematic biquad network (doc/model.rst). The specification reads the phase margins on the
schematic, so their rows give the OTA's schematic from `make stability-views` (junction areas, and
no wire loads since the block is drawn) beside the extracted OTA that sign-off judges. Every other
figure in the table is from the "CI run": the whole `.ci/run` on a clean clone of commit 49d22cd,
2026-12-22 (signoff/pending lists what is open). Every row of clutchband was met in it. A range
gives the least and greatest value over the row's corners or samples. doc/datasheet.md carries the
same record with margins.

| Row | Limit | Figure | Where | Status | Run |
|---|---|---|---|---|---|
| gain_typical | >= 19.2 and <= 20.2 dB | 19.64 | tt | met | CI run, extracted core |
| gain | >= 19.2 and <= 20.2 dB | 19.62 to 19.64 | ff_hot, ss_cold, tt | met | CI run, extracted core |
| wakeup | <= 100 us | 74.68 (worse of the two wakes of the duty cycle) | ff_hot, ss_cold, tt | met | CI run, extracted core |
| phase_margin_gain_stage | >= 60 deg | 89.96 to 90.00 on the schematic OTA; 89.60 to 89.71 extracted | ff_hot, ss_cold, tt | met | make stability-views (schematic OTA); CI run (extracted OTA) |
| phase_margin_integrator1 | >= 60 deg | 73.18 to 73.98 on the schematic OTA; 61.37 to 61.62 extracted | ff_hot, ss_cold, tt | met | make stability-views (schematic OTA); CI run (extracted OTA) |
| phase_margin_integrator2 | >= 60 deg | 81.69 to 86.07 on the schematic OTA; 72.01 to 76.14 extracted | ff_hot, ss_cold, tt | met | make stability-views (schematic OTA); CI run (extracted OTA) |
| phase_margin_common_mode | >= 60 deg | 71.27 to 75.76 on the schematic OTA; 70.98 to 73.05 extracted | ff_hot, ss_cold, tt | met | make stability-views (schematic OTA); CI run (extracted OTA) |
| bias_startup | <= 20 us | 1.055 to 1.445 | ff_hot, ss_cold, tt | met | CI run, schematic |
| bias_ramp_startup | <= 20 us | 0 (settled by the ramp end) | ff_hot, ss_cold, tt | met | CI run, schematic |
| bias_current | >= 0.1 uA | 0.3976 to 0.6714 | ff_hot, ss_cold, tt | met | CI run, schematic |
| active_power | <= 80 uW | 46.55 | tt | met | CI run, extracted core |
| powerdown_current | <= 200 nA | 16.26 | ff_hot | met | CI run, extracted core |
| noise | <= 50 uV | 27.61 (estimate) | tt | met | CI run, extracted OTA |
| gain_mismatch | >= 19.2 and <= 20.2 dB | 19.62 to 19.65 | 8 samples at tt | met | CI run, extracted core |
| wakeup_mismatch | <= 100 us | 74.68 in all eight samples (the ready time) | 8 samples at tt | met | CI run, extracted core |
| highpass_corner | >= 237.5 and <= 262.5 Hz | 239.57 to 258.95 | ff_hot, ss_cold, tt | met | CI run, model |
| lowpass_corner | >= 4750 and <= 5250 Hz | 5016.5 to 5018.0 | ff_hot, ss_cold, tt | met | CI run, model |
| thd (stretch) | <= -55 dB | -66.2 at ff_hot, -79.1 at ss_cold | ff_hot, ss_cold, tt | met | CI run, model |
| model_agreement | <= 0.3 dB | 0.002 to 0.051 | ff_hot, ss_cold, tt | met | CI run, model against extracted core |
| highpass_corner_transistors (the project's own) | >= 237.5 and <= 262.5 Hz | 238.67 to 261.28 | ff_hot, ss_cold, tt | met | CI run, extracted core |
| sequencer_bench | <= 0 | 0 failed checks | RTL with the model, no corner | met | CI run, Icarus |
| sequencer_reset | <= 0 | 0 | RTL, no corner | met | CI run, Icarus on the RTL |
| sequencer_route | <= 0 | 0 | routed sequencer | met | CI run, OpenROAD flow |
| sequencer_setup | >= 0 ns | 17.37 | the flow's slow and fast corners, 5% derate | met | CI run, OpenROAD flow |
| sequencer_hold | >= 0 ns | 0.171 | the flow's slow and fast corners, 5% derate | met | CI run, OpenROAD flow |

Each leak unit's bottom plate stays on the output that it leaks to, and its top plate joins the
summing node in the connect phase and is held on that output at every other time, so at code 8
the gain stage settles where reset leaves it, whatever A1's offset (doc/design_notes.rst, leak
equilibrium at the reset state). In the CI run all eight mismatch samples are within 2 mV
of their final values when ready rises, 74.68 us after en; they leave the band for the last time
9.6 to 73.2 us after en. The gain stage's own records over 16 seeds give a slope of RUN minus
reset on A1's offset of -0.047 at tt, 0.001 at ss_cold and -0.067 at ff_hot, against 0.99 before,
with the wake-up at the ready time in all 48 seeds (doc/runs/stage_wake_tt.txt,
stage_wake_ss_cold.txt and stage_wake_ff_hot.txt). The largest RUN-minus-reset step is 1.84 mV at
tt and 2.26 mV at ff_hot, above the 1 mV aim, because the reset switches leave a step of about
-0.6 mV in every seed.

The top plate's wiring and switches count in the leak, and only the MIM part of it follows the cap
corners, so the switches are minimum size and sit beside their units. Cf and Cin are 137 and 1370
units of 2 x 2 um (rows of 69 and 68), and each leak unit is 1.675 x 2.48 um, with 3.8% more MIM
and the same 1/w + 1/l, which centres the corner. Read on the transistors from the gain stage's
decay after a step (make hp-corner, doc/runs/highpass_corner.txt), the corner is 249.42, 238.67
and 261.28 Hz at tt, ss_cold and ff_hot, against the model's 249.01, 239.57 and 258.95 Hz. The
transistors spread by 1.095 between ss_cold and ff_hot and the model by 1.081, against the 1.105
that the 5% of the specification allows, so the margin is small: 0.49% above the lower limit at
ss_cold and 0.46% below the upper one at ff_hot on the transistors. The project's own row
highpass_corner_transistors holds the transistors to the limits of highpass_corner.

The duty-cycle wake bench lets en fall inside a leak event under a 1.5 Vpp tone and wakes a second
time 20 us later; both wakes settle at the ready time at every corner. The gain is fitted over
half a cycle of the 1 kHz tone (doc/analysis.rst). The model's 1 kHz gain agrees with the
transistors' within 0.002 dB at tt, 0.051 dB at ss_cold and 0.021 dB at ff_hot. The THD is worst
at ff_hot, where the OTA's incremental gain falls fastest with the output level; the row is a
stretch row and is met there with 11.2 dB to spare.

The drawn blocks have their own configurations, each with one row on the block alone, zero DRC
errors in the kit's KLayout deck and Magic's full rules, and an LVS match (doc/layout.rst):

| Configuration | Row | Figure | Corners |
|---|---|---|---|
| signoff/ota.toml | ota_dc_gain >= 66 dB | 68.5 to 69.1 dB (68.515 to 69.139) | ss_cold, tt, ff_hot, extracted |
| signoff/gain_network.toml | cin_over_cf 9.9 to 10.1 | 9.981 to 9.987 | ff_hot, tt, ss_cold, extracted |

Planted faults, each a patch that the sign-off run applies to a copy of the project:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/startup_enable_inverted.patch | bias start-up enable on the wrong polarity | bias_current |
| tests/faults/biquad_extra_unit.patch | bit 3 of the first integrator's slice (G and A) with 9 units a side, which moves the model's low-pass corner by about 12.6% (5647.7 to 5649.1 Hz in a design run of the model bench on the patched copy) | lowpass_corner, through the model bench |
| tests/faults/ota_layout_missing_unit.patch | one CMFB sense unit missing from the OTA layout | LVS of ota |
| tests/faults/gain_network_layout_floating_top.patch | the top-plate strap of the outermost bit-3 leak unit left out on either side | LVS of gain_network |
| tests/faults/ready_one_state_early.patch | ready raised on entry to SETTLE | sequencer_bench |
| tests/faults/code_restored_in_fast.patch | the pin codes restored on entry to FAST | sequencer_bench |

Design-review runs, on the schematic unless the row says otherwise:

| Run | Figure | Corner | Record |
|---|---|---|---|
| High-pass corner on the transistors (RV38, RV40, RV46) | 249.42, 238.67 and 261.28 Hz, against the model's 249.01, 239.57 and 258.95 Hz | tt, ss_cold, ff_hot | make hp-corner, doc/runs/highpass_corner.txt, extracted core |
| Gain stage alone, 16 seeds (make stage) | wake-up at the ready time (74.68 us) in every seed; RUN minus reset against A1's offset: slope -0.047, largest 1.84 mV; FAST to RUN gap -0.99 to +0.26 mV; A1 offset sigma 3.77 mV | tt | doc/runs/stage_wake_tt.txt, extracted core |
| The same at ss_cold | wake-up at the ready time in every seed; slope 0.001, largest 1.08 mV; gap -0.45 to +0.05 mV; offset sigma 3.72 mV | ss_cold | doc/runs/stage_wake_ss_cold.txt, extracted core |
| The same at ff_hot | wake-up at the ready time in every seed; slope -0.067, largest 2.26 mV; gap -1.07 to +0.21 mV; offset sigma 3.69 mV | ff_hot | doc/runs/stage_wake_ff_hot.txt, extracted core |
| Biquad alone, 16 seeds (make biquad-wake) | wake-up at the ready time in every seed; output -1.81 to +1.21 mV from final at ready; final value sigma 8.1 mV | tt | doc/runs/biquad_wake_tt.txt, gain network not in the bench |
| Cost per clock of the whole circuit's first 80 us (make cost) | 5.56 CPU-s a clock with today's options; xtrtol = 14 takes 4.95 with 31% fewer iterations and moves the output by at most 5 uV | tt, nominal and one seed | doc/runs/sim_cost.txt, gain network schematic |
| Capacitor ratios (DR1) | Cin/Cf = 10, Cl/Cf = 0.075472, G/B = A/B = 0.064516, C/D = F/D = 0.12903 at every corner; unit 9.245, 11.239, 7.517 fF | tt, ss_cold, ff_hot | review, doc/runs/ratios.txt |
| A2 swing at 1.68 Vpp output (DR2) | A2 peak 0.428 V per side, output 0.433 V | ss_cold | review, doc/runs/swing.txt |
| Wake-up during a 100 us avdd ramp (DR5) | ready at 140.3 us, no output sample outside 2 mV | ss_cold | review, doc/runs/wake_ramp.txt |
| Gain stage's worst seed (11) of the first leak at the other corners | 74.68 us at ss_cold and 79.0 us at ff_hot; gap -1.75 and -2.04 mV | ss_cold, ff_hot | make stage-worst SAMPLES=11, doc/runs/stage_wake_worst.txt, extracted core |
| Crossed corners: bias, stability, ratios and clock benches | non-overlap at least 43.99 ns, p1e and p2e windows at least 1374 ns, no leak-phase error, Iref at least 0.44 uA; the record's phase margins come from the stability bench before integrator 1's load was corrected and are not quoted. The three split-supply crossings lie outside the pins' range: at ff_avdd_high the clock bench's avdd-domain gates draw 2233 nA between edges (gate_static) | the nine crossings of doc/runs/crossed_corners.txt | make crossed, extracted OTA, schematic clock_gen and bias |

The ratio, swing, avdd-ramp, worst-seed and crossed-corner records predate the held leak, the
resized Cin and Cf, the present leak unit and the biquad's bit slices, and were not rerun; the
clock bench now checks lkh (the hold phase) instead of lk2, and make crossed was not run with it.
make mismatch-corners and make code-sweep were not run on the held leak, and a design run at
hp_code 1 shows that the wake-up with mismatch fails there (signoff/pending, code_sweep).

Run times. The CI run was made pinned to two cores (`taskset -c 0,1 bash .ci/run`, so nproc
gave 2 and four simulations ran at a time) on an otherwise idle machine. It passed in 182.6
minutes (3:02:33 from the start of `.ci/run` on the clean clone to the printed pending list), with
356.1 CPU-minutes of user time and 1.7 of system time (GNU time), over the 120-minute bound
(signoff/pending). Its spec check took 10611 s and the planted faults 267 s; ota and gain_network
signed off in under a minute each. The whole-circuit transients set the time: each of the eight
mismatch samples (1.31 ms) took 53 to 66 minutes of wall time. The CI run of commit 4402b87 on all
8 cores took 36.8 minutes and 267 CPU-minutes, with 33 to 34 minutes for each mismatch sample; why
the two-core run used a third more CPU time was not looked for. The cost bench puts the whole
circuit at 5.56 CPU-seconds a clock at tt (doc/runs/sim_cost.txt).

The noise figure is an estimate from .noise plus kT/C and sampled-noise terms, because ngspice has
no periodic noise analysis: the gain stage in its hold state, the kT/C and summing node of the
first integrator, and A1's wideband output noise as the first integrator samples it, each referred
to the input (doc/analysis.rst). In the CI run the three parts were 23.18, 12.37 and 8.48 uVrms
(read from the noise bench's log at tt, which the sign-off record does not keep).

## Pins

| Pin | Direction | Description |
|---|---|---|
| avdd, dvdd, vss | supply | 1.62 to 1.98 V, avdd and dvdd at the same voltage: dvdd below avdd leaves the avdd-domain gates partly on. avdd feeds the OTAs, bias and switch networks; dvdd feeds clock_gen and the sequencer. |
| inp, inn | in | From the electrode amplifier, common mode 0.5 to 1.3 V |
| outp, outn | out | To the SAR, common mode vcm, 1.6 Vpp differential at 1.62 V |
| vcm | in | Common-mode reference, avdd/2, switched-capacitor load only |
| clk | in | 345.6 kHz, 50% duty |
| en | in | Asynchronous enable, low is power-down. Hold it low while dvdd ramps up, because the sequencer has no power-on reset of its own. |
| hp_code[3:0], lp_code[3:0] | in | Corner codes, 8 is nominal, each corner in proportion to its code; 0 is taken as 1 |
| ready | out | High once the output has settled after en rises |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block: ota, gain_network, gain_stage, biquad_network, biquad, bias, clock_gen, and the analog top clutchband |
| layout/ | klayout.db scripts that draw the core (ota.py, gain_network.py, with drawing.py), and the merge of extracted fingers and units |
| rtl/ | sequencer.sv |
| model/ | The real-number SystemVerilog model (clutchband_model.sv), its testbench and its runner |
| flow/ | The OpenROAD flow on the sequencer: configuration, constraints and the script that prints its figures |
| benches/ | ngspice benches, one a row group, the shared harness, the measurement script, the model bench and its block decks (benches/model/), the gain bench with the model, the sequencer's self-checking bench and the crossed-corner configuration |
| signoff/ | The sign-off configurations (clutchband of kind models, ota and gain_network of kind analog), the locked limits and the pending list |
| tests/ | Unit tests of the measurement code, the model and its bench, the netlist rules and the extraction merge, the sequencer's directed testbench and reset test, test cases, planted faults |
| doc/ | Datasheet, design review, design notes, model, sequencer, layout, analysis, and run records in doc/runs/ |

## Commands

Two commands do all the set-up on a fresh machine:

- `make typ` runs the whole circuit at tt, 1.8 V, 27 C and prints the 1 kHz gain and the wake-up time.
  From a fresh clone of commit 9d20776 it passed in 29.4 minutes, sharing the machine with other
  runs, and printed 19.642 dB, 74.68 us and 46.553 uW.
- `make test` runs the project's own tests, draws and extracts the core, then runs `signoff run`
  whole on every configuration in signoff/, and prints signoff/pending. This is the test command
  that CI runs (`.ci/run`).

The model, the logic and the datasheet:

- `make model`: the OTA and capacitor-ratio runs at tt, ss_cold and ff_hot, the model's parameter
  file at each corner and the model's figures (corners at codes 1, 4, 8 and 15, Q, the 1 kHz gain
  and THD), through the model bench (doc/model.rst).
- `make seq`: the sequencer's reset test and self-checking bench around the model, then the stock
  OpenROAD flow on the sequencer (doc/sequencer.rst). `make flow` runs the flow alone.
- `make datasheet`: builds doc/datasheet.md and its plots from the recorded sign-off run in
  doc/runs/signoff/. `make record` copies the last sign-off run (build/signoff/clutchband) there.

Longer runs, each writing its record under doc/runs/:

- `make corners CORNER=ss VDD=1.62 T=0`: gain and wake at one corner, plus the gain stage's
  mismatch run (benches/stage_wake.sp over 16 fixed seeds at that corner). `make stage CORNER=...`
  runs the gain stage's part alone, with the slope of its RUN level's step from the reset level
  against A1's offset.
- `make stability-views`: the stability bench at tt, ss_cold and ff_hot on the OTA's schematic and
  on its extraction (doc/runs/stability_views.txt).
- `make hp-corner`: the high-pass corner read on the transistors (benches/stage_corner.sp, the
  gain stage's decay per leak event after an input step) beside the model's, at tt, ss_cold and
  ff_hot.
- `make biquad-wake`: the biquad alone, released as in the whole circuit, over 16 seeds at tt.
- `make mismatch-corners` and `make code-sweep`: the whole circuit's wake-up with mismatch and no
  tone (benches/wake_mismatch.sp), 8 seeds at ss_cold and ff_hot, and 4 seeds at tt at hp_code 1
  and 15.
- `make cost`: the whole circuit's first 80 us under several sets of transient options, with the
  CPU time per clock and the change of the output against a tight reference.
- `make stage-worst SAMPLES=N`: the gain stage's bench over seeds 1 to N at ss_cold and ff_hot, to
  rerun the worst seed of the record at tt, which is seed N.
- `make crossed`: the block benches at the crossings of process, supply, temperature and passives.
- `make review`: the runs of the design review.
- `make layout`: draws the OTA and the gain network, extracts them (capacitance only) and merges
  the extractions for the whole-circuit benches.

## Sign-off

The project needs `signoff`, the sign-off command installed on the team's machines
(`signoff help`). It judges the benches at the three corners of the locked limits and holds each
figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. Until then,
every figure not yet met and every part not yet built is listed in signoff/pending, which CI
prints.

The tools used are ngspice 45 (with d_cosim on Icarus Verilog 13 for the sequencer), Icarus
Verilog (also for the model and the sequencer's benches), Yosys, OpenROAD with the
OpenROAD-flow-scripts in `$FLOW_HOME` (the sequencer's flow, platform sky130hd), KLayout (its
Python module draws the layout and runs the kit's DRC deck), Magic (extraction and DRC), Netgen
(LVS), Python 3 with NumPy and pytest (and matplotlib for the datasheet's plots), and the sky130A
PDK under `$PDK_ROOT`.
