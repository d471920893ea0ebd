Design notes
============

Failures met while designing the first cut, each with its cause and the fix that went in. Figures
are from scratch decks at the corner named, on the schematic.

OTA
---

- Open-loop gain was 42 dB at tt. The cascode bias put the folding nodes at 0.09 V, so the current
  sinks sat in triode. The self-cascode bias devices were lengthened (L = 16 um NMOS, 4 um PMOS),
  which gives 69 dB at tt and 68.5 dB at ss_cold.
- An open-loop test read 46 dB because its 1e6 H feedback inductor loaded the output at 1 Hz. The
  inductor was raised to 1e12 H. This was a test fault, not a circuit one.
- GBW was low because the short lvt pair ran at gm/Id of about 17. The pair was widened and the tail
  raised from 4 to 5 uA, for 4.7 MHz into 1.5 pF. This is still short of the 5 MHz target.
- The CMFB was attenuated by large sink gates against small sense capacitors. The sinks were made
  smaller.
- After power-down the sense capacitors held the full output voltage, so the output woke far from vcm
  and the summing nodes were caught at 1.13 V. The outputs are now grounded together with the CMFB
  node in power-down, and the refresh capacitor was doubled, so the capacitors wake uncharged.

Switch networks
---------------

- A 0.42 um transmission gate measured 855 kohm at vcm at ss, 0 C, 1.62 V, against 32 kohm at tt, a
  narrow-width threshold effect. Every array switch is now 1 um wide for both devices (126 kohm at
  ss_cold) and the gain-stage reset 2 um (41 kohm).
- The biquad's gating took 64 gates, and the whole-circuit transient runs in time proportional to
  its device count. The left plate of each branch now returns to vcm on the complement of its sample
  gate instead of a gate of its own, which removes 16 gates (48 transistors). The right plate still
  opens on the early phase before the left plate moves, so bottom-plate sampling holds. With the
  stand-in OTA at tt the biquad still gives a DC gain of 1.0005 and -3.00 dB at 5 kHz.

Bias
----

- The bias bench read a start-up time of 29 us at ss_cold. Trapezoidal ringing after the start-up
  kick appeared as a slow drift of the load current. The bench uses Gear integration.
- Power-down current was 25 nA at ff, 70 C, through minimum-length off devices (the pd inverter, the
  start-up enable and the bias_ok driver). They are now 1 um long, for 0.1 nA.

Clock generator
---------------

- The leak counter miscounted, first as a ripple counter and then as a synchronous counter of
  dfrtp flip-flops, because the carry raced through the flip-flops on slow clock edges. The counter
  now uses master and slave latches opened by p1e and p2e, so no path can race.
- The complement outputs were skewed by 1.5 to 2.3 ns into 0.3 pF. An inverter now sharpens the edge
  ahead of the output pair. The real loads are nearer 0.1 pF, so the output pair is the smallest
  kit buffer and inverter that keeps the skew under 1 ns at tt.

Whole-circuit simulation
------------------------

- A 30 us whole-circuit transient took 12 minutes. ngspice lowers trtol from 7 to 1 for every device
  as soon as the deck holds an XSPICE device (the sequencer's d_cosim and its bridges), which tripled
  the timepoints. The sign-off configuration sets ``xtrtol=7`` to keep the default, and uses KLU,
  device bypass, abstol = 1e-10 and chgtol = 1e-13. Together these run 200 us in about 190 s at tt.
- The noise bench returns to the sparse solver, because ngspice refuses .noise with KLU.
- A trial at reltol = 2e-3 ran 1.4 times faster but left a slow wander of 7 mV rms under the tone,
  against 1.5 mV at the default 1e-3, so reltol stays at 1e-3.

Gain measurement
----------------

- The first gain run read 19.39 dB at tt with a fit residue of 37 mV rms. The tone's first step
  passes the gain stage at once, but the 5 kHz low-pass takes about 200 us to follow it, so a fit
  that started 10 us after the tone saw that transient. The fit now starts 300 us after the tone,
  which reads 19.61 dB with a residue of 1.5 mV.
- The input read at the pins was 40.5 mV for a 40 mV source, because the switching kicks through
  Cin reach the pins through the 10 kohm source resistance at the sampling instants. The input is
  now read at the source.

Wake-up with mismatch
---------------------

- With mismatch the output does not reach its final value by 100 us. In the first two samples of
  the sign-off run the output sits 9.5 mV and 3.7 mV from its final value (2.1 and 3.0 mV) when the
  tone starts at 132 us, and the fitted residue leaves the 2 mV band only at about 670 and 490 us.
  The residue then decays with the 637 us high-pass time constant, so FAST does not reach it. The
  final offset itself is set by the leak: each leak event injects the charge of its switches into the
  summing nodes, and a mismatch of 0.1 fC between the sides balances against Cl at about 1.4 mV of
  output. At reset release the stage starts from zero, not from that offset. Sample 1 also shows a
  20 mV step at reset release that FAST removes only in part.
- Not fixed in this cut. The next attempt opens the summing-node side of the leak array on an early
  phase, shrinks those switches and adds half-size dummies, and lets FAST run at code 15 until the
  leak equilibrium is reached. The row is listed as unmet in signoff/pending with its figures.
- The first mismatch bench judged the band under the tone as well, against the fit. The tone's own
  distortion and the fit's residue (1.4 to 3.5 mV rms) are of the order of the band, so every sample
  read as unsettled to the end of the record. The band is now judged only before the tone; an output
  still outside it then leaves the band when the fitted exponential residue falls below 2 mV.

Transient settings
------------------

- With device bypass, abstol = 1e-10 and chgtol = 1e-13, the gain stage's RUN equilibrium in the
  short bench (benches/stage_wake.sp, seeds 1 and 2 at tt) sat 6 to 10 mV away from the one found
  with bypass off, abstol = 1e-12 and chgtol = 1e-15, and its wake-up read 418 us against 74.7 us.
  The summing node's only DC path is the leak, about 626 Mohm at code 8, so a bypassed device or a
  current error of 100 pA moves it by tens of millivolts. Both halves carry the same error in a
  symmetric netlist, which is why the nominal runs hid it. Keeping bypass with the tight abstol and
  chgtol did not help (10 mV in one sample).
- Bypass off with abstol = 1e-10 and chgtol = 1e-13 moves the RUN equilibrium by 0.10 and 0.12 mV
  from the reference and leaves the wake-up unchanged, at 1.45 times the CPU time of the first-cut
  settings (the reference costs 1.9 times). These are the sign-off settings now. The record is
  doc/runs/tolerance.txt.
- Most of the wake-up failure with mismatch in the first cut came from these settings, not from the
  circuit. In the two samples rerun at the reference settings, the first-cut leak array gave FAST to
  RUN gaps of 0.25 and -0.08 mV.

Sequencer bridge
----------------

- At the tight settings the sequencer sometimes left RESET and FAST up to three clocks early. The
  bridge that feeds it had an undefined band from 0.3 to 0.7 of dvdd. When an analog timepoint fell
  inside the band on a clock edge, the edge reached the RTL as 1 -> x -> 0, and the flops counted it
  twice. The bridge now has one threshold at half of dvdd, and every run since shows RESET at 6
  clocks, FAST at 12 and ready 74.68 us after en.

Leak array, attempt 2
---------------------

- Following the review of the first cut, each bit of the leak array is now 2^k unit cells in
  effect: the four switches of a bit have 2^k fingers of the 1 um unit switch, the bit's gating
  cells are sized 1, 2, 4 and 8, and the estimated straps are 2.5 fF per unit on either plate. The
  switch charge and top-plate parasitic per unit of leak capacitance are then the same at code 15 in
  FAST and at the pin code in RUN. The summing-node side opens on lk1 and p1e, about 10 ns before the
  output side, and every unit is cleared to vcm while rhp is high (clear = lk2 or rhp or not hp_sel).
- At the reference settings, seeds 1 and 2 gave FAST to RUN gaps of 0.62 and -0.25 mV and a wake-up
  equal to the ready time, 74.7 us. The gap is set by the random part of the switch charge, which
  does not scale exactly between codes, so it does not vanish. The 16-seed record is in
  doc/runs/stage_wake_tt.txt.
- In the whole circuit with the extracted core, a wake-only run of the 8 fixed seeds at tt
  (the mismatch bench's netlist without its tone, 450 us, final value fitted over the last 300 us)
  settled at 74.7 us in five samples, at 84.8 and 90.6 us in two, and at 113.7 us in sample 8. In
  sample 8 the output reaches its final -9 mV from -14.8 mV at 40 us with a time constant near
  35 us, which is the biquad's and FAST's settling of a large offset rather than the 637 us
  leak. The gain stage itself wakes at the ready time in every seed of the stage bench, so the
  next attempt looks at the biquad's release with A1's offset (DR6) and at the 2-clock SETTLE.
  wakeup_mismatch stays unmet after this second attempt.

Drawn core in the whole circuit
-------------------------------

- With the OTA and gain_network simulated from their extractions, a 100 us whole-circuit window
  took 6.9 CPU-minutes at tt against 3.0 for the first cut's netlists, both measured while other
  runs shared the cores. Magic keeps every finger and MIM unit as its own device (528 MOSFETs and
  2,708 MIM units in gain_network, 115 MOSFETs in each OTA). layout/merge_extracted.py now folds
  parallel fingers and units into multiplied instances (150 MOSFETs and 12 MIM groups, 44 MOSFETs)
  with the same wiring capacitance, and the benches simulate that netlist.
- The planted cascode fault patched the OTA schematic, which no bench simulates once the OTA is
  drawn, and its context no longer matched the netlist. It is replaced by a bias start-up enable
  driven from the wrong polarity, which bias_current catches at every corner.

Duty-cycle bench
----------------

- The first sign-off run of the duty-cycle wake bench saw en rise once and never fall, so the
  measurement refused the record. The harness gave duty, t_arm and t_off defaults with .param after
  the deck had set them, and in ngspice the later definition wins, so every deck ran with duty = 0.
  The harness now sets none of them, and every deck that includes it sets all three.

Leak counter at ss_cold
-----------------------

- The duty-cycle wake bench at ss_cold (ss, 1.62 V, 0 C) saw no leak event in RUN: lk1 pulses in
  every clock of FAST and never again, so en never fell and the record was refused. The leak
  counter in clock_gen does not reach its full count at that corner. The first cut's wake bench
  could not see this, and its gain at ss_cold (19.90 dB against 19.61 at tt) is what a stage with
  no high-pass roll-off gives.
- Cause. The counter's standard-cell latches lost and gained counts in the simulator, not in the
  circuit. With the node voltages of the counter saved, a 130 us run of the same deck read counts
  such as 3, 1, 1, 2 and 13, 0, and a bit flipped in a single timestep while its latch was closed,
  at the edge of the other early phase. The latches' internal nodes carry well under 1 fF (the
  kit's cell netlists have no junction areas), and at a timestep of 5 to 15 ns the trapezoidal
  rule rings on them by a tenth of a volt or more. The pattern changed with every setting tried:
  chgtol = 1e-15, Gear integration and a 10 ns step limit each still miscounted, a 5 ns limit
  counted correctly over 50 us at three times the CPU time, and the damped trapezoidal rule
  (xmu = 0.4) counted correctly over 130 us. The clock bench alone at sf with a 3 ns limit and
  xmu = 0.4 still miscounted. A real race showed up on the way: the counter's clear was released
  at the same rising clk edge at which its slave latches closed, so the first count after reset
  could be 0 or 1 depending on the corner.
- Fix. The leak counter moved into the sequencer, where it is digital logic: cleared while rst_hp
  is asserted, with the leak request (the former fast output) set on every clock of FAST and then on
  one clock in 16, the first at the 16th clock after the gain stage's release, as before. A first
  version kept two latches in clock_gen to re-time the request, and at ff with high resistance and
  capacitance the clock bench saw the lk2 latch flip from 0 to 1 in one 2 ns step at a p2e edge,
  with its input at 0 and its gate closed, which no circuit can do. clock_gen is now combinational.
  The sequencer delivers leak_connect from a rising-edge flop and leak_clear half a clock later from
  a falling-edge flop, and releases rst_hp and rst_lp at the rising edge through a rising-edge copy
  of each, so lk1 = p1 and leak_connect and lk2 = p2 and leak_clear need no latch. This takes 292
  transistors out of every whole-circuit run. The transients also run with xmu = 0.4 now, which
  moved the RUN equilibrium by 0.07 mV and the wake-up by nothing in the tolerance comparison
  (doc/runs/tolerance.txt).

Wake-up with mismatch, attempt 3
--------------------------------

- What changed: the leak counter and the re-timing moved into the sequencer (above), the
  transients run with xmu = 0.4, and the mismatch bench reads the wake-up from the 300 us before
  its tone, against a final value fitted over the last 200 us of it as an offset and the 637 us
  leak exponential.
- Result, CI run of commit 1e6d9b4 (8 fixed seeds at tt, extracted core): 74.7, 76.1 and 84.8 us
  in three samples, 134.0 and 157.1 us in two, and 296 us, the end of the pre-tone record, in
  three. The gain over the same samples is 19.50 to 19.53 dB. The row stays
  unmet after three recorded attempts.
- Reading the records. Whole-leak-period averages of the output show two parts. In six samples
  the output still moves by 1.2 to 4.1 mV after ready with a time constant near 40 us, close to the
  biquad's 45 us (sample 6: -11.3 mV at 77 us, -8.5 at 125, -7.8 at 150, -7.3 at 200), and is
  within a few tenths of a millivolt of its last value by 200 us. In two a slow drift of about
  0.4 mV remains, which is the gain stage's 637 us part.
- The gain stage alone, 16 seeds at tt on this design (doc/runs/stage_wake_tt.txt): wake-up at the
  ready time in 14 seeds, 171.6 and 217.9 us in seeds 6 and 11; FAST to RUN gap -2.60 to +1.79 mV
  (sigma 1.33 mV), A1's offset sigma 2.85 mV. The gap follows A1's offset at about -0.5 times it.
  The RUN equilibrium sits at 1.8 to 2.5 times the offset, which puts the top-plate parasitic of
  the drawn leak units (8.4 to 9.1 fF of wiring on each 9.2 fF unit, with the switch junctions) at
  about 1.2 times the leak capacitance, against the 0.1 to 0.3 that the plan's budget assumed. FAST
  starts from the reset state, the offset itself, and covers only about half of the step to that
  equilibrium in its 12 clocks (seed 6: 3.95 mV at release, 6.12 at the end of FAST, 8.51 in RUN),
  either because its own equilibrium at code 15 differs from RUN's at code 8 or because 12 clocks
  are too few. The rest is left to the 637 us pole, so the plan's budget (a residue below about
  5 mV at release, 80% of it removed in FAST) does not hold.
- The measurement is part of the problem, as the review of the change said (RV15). A fit of an
  offset and the 637 us exponential over 100 to 300 us takes the fast tail for a slow residue and
  moves the final value by up to 2 mV, so three samples read the record's end. Fitted over 150 to
  300 us the same records read 74.7 us in five samples and 96.4, 102.1 and 119.5 us in three
  (post-processed by hand, not a sign-off figure).
- Next attempt. First make the reading sound: a longer pre-tone record (tone at 500 us, final
  value from 250 us on) costs 0.2 ms a sample. Then the gain stage: less top-plate wiring on the
  leak units brings the equilibrium nearer the reset state, and a leak event in both phases of
  each FAST clock would halve FAST's time constant. Then the biquad: the working explanation of the
  fast part is the biquad's code-dependent offset. lp_sel returns from 15 to the pin code at SETTLE, and with
  mismatch the biquad's output offset (A2's and A3's offsets and switch charge, scaled by the
  arrays in use) differs between the two codes, so the return is a step of a few millivolts that
  settles with the biquad at 5 kHz. Returning lp_sel at the start of FAST, or not using code 15 at
  all, would move that step 35 us earlier. Neither was run.

High-pass corner of the drawn gain network
------------------------------------------

- The model bench's first run on the extracted gain network gave Cl/Cf = 0.0918 at code 8, where
  the schematic gives 8/106 = 0.0755. That puts the high-pass corner near 302 Hz, outside the 5%
  of the specification, and it also explains the transistor gain of 19.56 to 19.58 dB at 1 kHz in
  the earlier CI runs, which is what a 300 Hz corner gives.
- Cause. Wiring that joins a leak unit's top and bottom nets adds to Cl when the unit is
  connected, and the drawn units had 2.3 fF of it per unit in bit 3 (18.6 fF between leaktopp3 and
  leakbottomp3). About 1 fF of it was within the unit and the rest came from the neighbouring
  unit: each unit's top riser (met3 and met4) ran 0.38 um from the next unit's bottom riser. The
  bottom risers also crossed the summing-node strap bus and the top columns the output bus, which
  added 3 fF more at code 8. Cf's own wiring is 0.53 fF per unit and is the same in every row.
- Fix, in three parts. Neighbouring units alternate the side of their top riser, so a top riser
  faces a top riser and a bottom one a bottom one. A vss riser runs between each unit's own top and
  bottom risers. The strap buses are ordered avdd, the bottom buses, vcm, the top buses, sum, vss,
  out, so no bottom riser crosses the summing-node bus. Bit 3's top-to-bottom wiring fell from
  18.6 to 5.9 fF, and the wiring left at code 8 is about 8.6 fF against 4.5 fF that Cf's own
  wiring would balance. Cf and Cin therefore grew by 4% to 110 and 1100 Cu, in rows of 55 units,
  which gives Cl/Cf = 0.0765 and Cin/Cf = 9.971 at tt (model bench, extracted core). The vss riser
  adds to the units' top-plate parasitic (0.69 of Cl at tt against 0.58 before).
- The layout stays DRC clean and matches its schematic (signoff run of signoff/gain_network.toml,
  with its planted fault, which was moved to the new riser code). The block is 44,983 um².
- That drawing, its vss risers and its bus order were replaced when the leak units moved their
  clear to the output (leak equilibrium at the reset state, below).

Wake-up band in the model
-------------------------

- The sequencer's self-checking bench around the model found ready rising while vout was still
  outside the 2 mV band, in every wake with A1 offsets of +6 and -4 mV: 2.84 mV from the settled
  reference at +6 mV with the block-run parameters of tt.
- Cause. The model reproduces what the mismatch records show. FAST's 12 leak events at code 15
  remove about 80% of the gain stage's step to its RUN equilibrium, which sits at
  vos1 (1 + Cpt/Cl). The biquad, released early at code 15, follows FAST's exponential with a lag
  of about 24 us and finished at code 8 from SETTLE on, which is slower still. The error at ready
  was about 0.47 times the offset.
- Fix. FAST lasts 16 clocks and lp_sel stays at 15 through SETTLE, so the biquad takes the pin
  code with ready. The model was run with FAST at 12 to 18 clocks and SETTLE at 2 to 4 clocks,
  with and without code 15 through SETTLE. Only the 16-clock FAST with code 15 through SETTLE held
  the band at ready at +8.5 mV with the tt parameters; a 16-clock FAST alone failed at 8.5 mV
  (2.58 mV), and 14 clocks with code 15 through SETTLE failed there too (2.63 mV). The change
  costs 4 clocks (11.6 us) of wake-up.

Wake-up with mismatch, attempt 4
--------------------------------

- What changed: the resized gain stage with the redrawn leak wiring (above), FAST at 16 clocks with
  lp_sel at 15 through SETTLE, and a mismatch bench that reads the wake-up from 600 us before its
  tone, with the final value fitted over the last 350 us as an offset and the leak exponential.
- Design run, before the change of the bench: the same 8 seeds at tt with the 1.01 ms record read
  86.3 us in two samples, 139.8 us in one and 296 us in five, with the final value fitted over
  100 to 300 us. Averaged over whole leak periods, the same records show that the fit was wrong,
  not the circuit: sample 3 reads -4.51, -5.31, -5.70 and -5.75 mV at 109, 156, 202 and 248 us and
  the fit put its final value at -8.96 mV. A 620 us record of the same seeds without the tone,
  fitted over 270 to 620 us, reads 86.3 us (the ready time) in six samples, 110.8 us in sample 8
  and 238 us in sample 6.
- What is left. Sample 8 carries the biquad's 40 us tail: 3.88, 2.14 and 1.59 mV at 109, 156 and
  202 us against a final 1.67 mV. Sample 6 carries that tail and a slow drift of 0.1 mV per leak
  period, which is a FAST-to-RUN gap of about 2 mV decaying with the 627 us pole. The review of the
  change (RV28) traces such a gap to the leak switches' own threshold mismatch, which the per-unit
  matching of the switches does not remove, and proposes PMOS-only switches on the summing-node
  side. That change to the gain network's schematic and layout was not made or run.
- Result, CI runs of commits e886d8a and 6a69cb8 (8 fixed seeds at tt, extracted core), alike:
  86.25 us, the ready time, in six samples, 110.8 us in sample 8 and 249.7 us in sample 6. The row stays unmet after
  four recorded attempts. The next change would be RV28's PMOS-only leak switches on the summing-node
  side, with the biquad's reset released with the gain stage's (RV27).

OTA figures at a fixed reference current
----------------------------------------

- Failure: the stability, noise and model OTA benches fed each OTA a 0.5 uA ideal reference
  instead of the bias block's current, which is 0.40 uA at ss_cold and 0.68 uA at ff_hot. The
  phase margins and the model's GBW and output swing at those corners were therefore those of the
  tt current.
- Cause: the benches predate the bias block and kept its design value.
- Fix: the stability and noise benches take their references from copies of the bias block and
  fail if bias_ok is low at the operating point. The model's OTA deck reads the bias block's output
  current into a reference diode at its first operating point and sets the OTA copies' sources to
  it; a first cut that wired the bias block to the OTAs directly left the beta multiplier in other
  states at points of the DC sweeps at ss_cold and ff_hot (vsat read 0.03 V), so the sweeps no
  longer depend on its state. CI run of commit 6a69cb8: phase margins moved by 0.03 deg at most,
  noise 27.89 uV at tt (27.94), model OTA GBW 3.87 MHz at ss_cold to 5.69 MHz at ff_hot (4.31 to
  4.68 MHz) and THD -66.1 dB at worst, at ff_hot (-59.5 dB).

Leak equilibrium at the reset state
-----------------------------------

- Failure: wake-up with mismatch, unmet after four attempts (above). The 16-seed record of the
  gain stage alone put the RUN level at 2.1 times A1's offset and the reset level at 1.1 times,
  so RUN minus reset followed the offset with a slope of 0.99.
- Cause. Each leak unit cleared both plates to vcm, so one event drew Cl(vs - vo) + Cpt(vs - vcm)
  from the summing node, and the stage settled where those cancel, at vo = Vos1(1 + Cpt/Cl). Reset
  leaves vo = Vos1, so every wake-up had a step of Vos1 Cpt/Cl to remove, and FAST at code 15
  removed it towards a different level than RUN at code 8.
- Fix. The bottom plate of each unit stays on the output that it leaks to, and the top plate goes
  to the summing node in the connect phase and back to that output at every other time. An event
  then draws (Cl + Cpt)(vs - vo) and the stage settles at vo = vs, which is the state that reset
  leaves, whatever A1's offset. The switches' own charge per event is left, and the design review
  traces to it a RUN level away from the reset state at low codes (RV43), so this holds at code 8
  and not at every code (the wake-up with mismatch at hp_code 1 fails). clock_gen's second leak phase became lkh, the
  hold phase: p2 of a leak event and every clock without one. The leak is written once as the bit
  slice gain_network_leak and instantiated per bit with its weight. The model takes the same
  charge equation.
- Result. Gain stage alone, 16 seeds at tt and at ss_cold (make stage): slope of RUN minus reset
  on A1's offset -0.032 and -0.039, wake-up at the ready time in all 32 seeds. The RUN level still
  sat up to 1.87 mV from the reset level, because the reset switches leave a step of about
  -0.6 mV at their release, the same in every seed, and the connect switches' own charge adds a
  random part. Whole circuit, CI run of commit 7b13003: wake-up with mismatch 74.68 us, the ready
  time, in all eight samples at tt, and wakeup_mismatch is met after five attempts.

High-pass corner with the top plate in the leak
-----------------------------------------------

- Failure: the model's high-pass corner read 465 Hz at tt on the first drawing of the new leak,
  and once Cf was scaled to bring tt back to 250 Hz, it spread from 239.7 Hz at ss_cold to 268.2
  Hz at ff_hot, outside the 5% of the specification (model bench; the transistors agreed within
  1.4%, make hp-corner).
- Cause. With the top plate in the leak, every capacitance on it except to the summing node adds
  to the leak in full: junctions, gate overlap and wiring. Only its MIM part moves with the cap
  corners (the 2 x 2 um unit from 9.30 fF at tt to 11.01 fF at cap high and 7.50 fF at cap low),
  while Cf is MIM alone. The first drawing had 1 um transmission gates on both sides (0.46 Cl of
  junction and overlap in the schematic) and an 11 um riser from each unit to its switches
  (0.72 Cl in all).
- Fix, in three steps. The connect switch is one 0.42 um NMOS, since the summing node sits at
  vcm where an NMOS alone conducts at ss, 1.62 V, and the clear switch a 0.42 um transmission
  gate, which took the schematic's share to 0.13 Cl. Each unit's switches sit right beside it,
  with a 1.8 um strap in place of the riser, and Cf and Cin grew to 137 and 1370 units (rows of
  69 and 68). Read through the faulty extraction merge of the next entry, these steps took the
  model's spread from 1.119 to 1.081 (ff_hot over ss_cold) and seemed to centre the corner.
- What is left. On the corrected extraction the drawn share is 0.18 Cl at tt (0.15 to 0.22 over
  the corners) and the spread is 1.081 in the model and 1.095 on the transistors. The rest is the
  three switches and about 0.9 fF a unit of wiring to ground, and a further cut needs the PMOS and
  NMOS rows side by side under the units.

High-pass corner on the corrected extraction merge
--------------------------------------------------

- Failure: once the extraction merge kept each node's own junctions, the high-pass corner at
  code 8 and ss_cold read 231.04 Hz on the transistors (bench stage_corner) and 231.84 Hz in the
  model, under the 237.5 Hz limit. At tt and ff_hot the transistors read 241.62 and 253.28 Hz.
- Cause. ``layout/merge_extracted.py`` averaged each finger's ad, as, pd and ps as written, and
  Magic writes the leak switches with drain and source in either order. Each switch has
  0.0756 um² of diffusion on the top plate and 0.4158 um² on the summing node or output, so the
  merge put 0.2457 um² on both sides and the NMOS junctions on every top plate grew 3.25 times.
  That junction counts in the leak in full, so every bench on the merged gain network put the
  corner about 3% high, and Cf had been centred on those figures. The merge's unit test asserted
  the averaged value.
- Fix. The merge swaps a finger's junctions into the merged order before averaging, and its tests
  take fingers in both orders with unequal junctions. The corner is re-centred by the leak unit,
  not by Cf, because one unit of Cf moves it by about 0.7% while the transistors leave less than
  that at either end. A first trial lengthened the leak unit to 2 x 2.09 um, which centred the
  corner but moved its 1/w + 1/l off the unit's, so its edge term no longer followed Cf's over
  the cap corners. The leak unit is now 1.675 x 2.48 um, with 3.8% more MIM than the 2 x 2 um
  unit and the same 1/w + 1/l within 0.03%. The leak row moved 0.15 um towards the centre line
  and its ring row 0.39 um further in to keep the kit's MIM spacings.
- Result, make hp-corner (doc/runs/highpass_corner.txt): 249.42, 238.67 and 261.28 Hz at tt,
  ss_cold and ff_hot on the transistors, 0.49% above the lower limit and 0.46% below the upper
  one, and 249.01, 239.57 and 258.95 Hz in the model. Because the model spreads less than the
  transistors, the project's row highpass_corner_transistors holds the transistors to the same
  limits at every corner.

Biquad release
--------------

- Failure: the biquad's short bench (16 seeds at tt, FAST at 8 clocks, rst_lp released two
  clocks into RESET) read the output 5.3 mV from its final value at ready in the worst seed and a
  wake-up of up to 90.6 us, with no step where lp_sel returns to the pin code.
- Cause. Reset leaves each integrator at its own offset, and the biquad's DC output sits at
  about twice A2's offset plus its input, so the release is a step of several millivolts (final
  value sigma 8.1 mV over the 16 seeds). At code 15 it decays with 24 us, and the 39 us between
  release and ready left up to a fifth of it.
- Fix. rst_lp is released one clock into RESET and FAST runs 12 clocks, which gives the biquad
  55 us at code 15 before ready. Ready moves from 63.1 us to 74.68 us after en at tt. The biquad's
  per-unit slices keep the return to the pin code free of a step.
- Result, make biquad-wake (16 seeds at tt, doc/runs/biquad_wake_tt.txt, which replaced the first
  record): the output is -1.81 to +1.21 mV from its final value at ready and wakes at the ready
  time in every seed.

Wake windows
------------

- Failure: with the wake settling at ready, the mismatch bench's record before its tone was cut
  from 600 to 310 us, with the final value fitted over its last 200 us, and the wake-only deck of
  make mismatch-corners took the same 300 us. At ss_cold its first six seeds read wake-ups of 74.7
  us in four and 99.3 and 296 us in two (design run, stopped and not recorded).
- Cause. The fit takes an offset and the 637 us leak exponential over whole leak periods. From
  110 us on, the biquad's own 45 us tail is still in the record, and the fit took it for the start
  of a slow residue: in seed 4 it put the final value at -18.68 mV while the output sat at -20.78
  mV, flat within 0.03 mV over the last 90 us. Read by hand against its last leak period, every
  one of the six seeds was within 0.8 mV of its final value from ready on. The bench had met the
  same failure before, in attempt 3 above.
- Fix. The mismatch bench keeps its 600 us record before the tone and its fit over the last
  350 us, the duty-cycle bench its 680 us record and 250 us fit, and the wake-only deck has a
  600 us record. Only the gain record was shortened, to 0.80 ms, by starting its tone at 91 us.
