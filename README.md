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
                +-- leak array + <- hp_sel[3:0], leak phase (clk/16, every clk when fast)
                +-- reset -----+ <- rhp
 bias (beta multiplier, pd -> bias_ok) --> A1, A2, A3 reference currents
 clock_gen (clk -> p1, p2, early/late, leak phases, retimed resets) --> every switch
 sequencer (rtl/sequencer.sv: en, clk, bias_ok, hp_code, lp_code -> pd, rst_hp, rst_lp, fast, hp_sel, lp_sel, ready)
```

## Results

Every figure below is from the schematic: transistors with estimated wire loads and MIM bottom
plates. No block is drawn yet, so no figure is from an extracted layout, and the model is not built
yet. "Sign-off" is the whole `signoff run` of CI on 2026-12-20 (build/signoff/clutchband), and
"review" is `make review` (its records are in doc/runs/). A range gives the least and greatest
value over the row's corners or samples.

| Row | Limit | Figure | Where | Status | Run |
|---|---|---|---|---|---|
| gain_typical | >= 19.2 and <= 20.2 dB | 19.61 | tt | met | sign-off, schematic |
| gain | >= 19.2 and <= 20.2 dB | 19.61 to 19.9 | ff_hot, ss_cold, tt | met | sign-off, schematic |
| wakeup | <= 100 us | 74.68 | ff_hot, ss_cold, tt | met | sign-off, schematic |
| phase_margin_gain_stage | >= 60 deg | 89.9 to 89.95 | ff_hot, ss_cold, tt | met | sign-off, schematic |
| phase_margin_integrator1 | >= 60 deg | 80.94 to 85.95 | ff_hot, ss_cold, tt | met | sign-off, schematic |
| phase_margin_integrator2 | >= 60 deg | 80.55 to 84.97 | ff_hot, ss_cold, tt | met | sign-off, schematic |
| phase_margin_common_mode | >= 60 deg | 71.28 to 73 | ff_hot, ss_cold, tt | met | sign-off, schematic |
| bias_startup | <= 20 us | 1.095 to 1.605 | ff_hot, ss_cold, tt | met | sign-off, schematic |
| bias_ramp_startup | <= 20 us | 0 (settled by the ramp end) | ff_hot, ss_cold, tt | met | sign-off, schematic |
| bias_current | >= 0.1 uA | 0.3976 to 0.6713 | ff_hot, ss_cold, tt | met | sign-off, schematic |
| active_power | <= 80 uW | 45.74 | tt | met | sign-off, schematic |
| powerdown_current | <= 200 nA | 8.851 | ff_hot | met | sign-off, schematic |
| noise | <= 50 uV | 26.59 | tt | met | sign-off, schematic |
| gain_mismatch | >= 19.2 and <= 20.2 dB | 19.52 to 19.61 | 8 samples at tt | met | sign-off, schematic |
| wakeup_mismatch | <= 100 us | 71.79 to 1889 | 8 samples at tt | unmet | sign-off, schematic |
| highpass_corner | >= 237.5 and <= 262.5 Hz | not built | | pending | |
| lowpass_corner | >= 4750 and <= 5250 Hz | not built | | pending | |
| thd | <= -55 dB (stretch) | not built | | pending | |
| model_agreement | <= 0.3 dB | not built | | pending | |
| sequencer_bench | <= 0 | not built | | pending | |
| sequencer_reset | <= 0 | 0 | RTL, no corner | met | sign-off, Icarus on the RTL |
| sequencer_route | <= 0 | not built | | pending | |
| sequencer_setup | >= 0 ns | not built | | pending | |
| sequencer_hold | >= 0 ns | not built | | pending | |

The wakeup row holds at every corner because, without mismatch, the output carries no residue
and settles as ready rises. With mismatch, seven of the eight samples miss 100 us: the leak switches'
charge-injection mismatch sets output offsets of -17 to +64 mV that the stage reaches only with the
637 us high-pass (doc/design_notes.rst). The row is listed as unmet in signoff/pending.

Design-review runs, also on the schematic:

| Run | Figure | Corner | Record |
|---|---|---|---|
| Capacitor ratios (DR1) | Cin/Cf = 10, Cl/Cf = 0.075472, G/B = A/B = 0.064516, C/D = F/D = 0.12903 at every corner; unit 9.245, 11.239, 7.517 fF | tt, ss_cold, ff_hot | review, doc/runs/ratios.txt |
| A2 swing at 1.68 Vpp output (DR2) | A2 peak 0.428 V per side, output 0.433 V | ss_cold | review, doc/runs/swing.txt |
| Wake-up during a 100 us avdd ramp (DR5) | ready at 140.3 us, no output sample outside 2 mV | ss_cold | review, doc/runs/wake_ramp.txt |
| Noise parts (noise bench) | gain stage 23.5 uVrms, biquad referred to input 12.4 uVrms | tt | sign-off |


Run times on 8 cores in the same sign-off run: gain 23, 25 and 28 minutes at tt, ss_cold and
ff_hot (1.45 ms of whole-circuit transient each), each mismatch sample 23 to 25 minutes, wake 8 to 9
minutes, the block benches seconds. The whole CI run took 48 minutes (about 290 CPU-minutes), over the
30-minute aim, and this is listed in signoff/pending.

The noise figure is an estimate from .noise of the gain stage in its hold state plus the kT/C of the
biquad's input and feedback branches and the sampled noise of A2's summing node. ngspice has no
periodic noise analysis, so no switched-capacitor noise folding is simulated beyond these terms.

## Pins

| Pin | Direction | Description |
|---|---|---|
| avdd, dvdd, vss | supply | 1.62 to 1.98 V. avdd feeds the OTAs, bias and switch networks; dvdd feeds clock_gen and the sequencer. |
| inp, inn | in | From the electrode amplifier, common mode 0.5 to 1.3 V |
| outp, outn | out | To the SAR, common mode vcm, 1.6 Vpp differential at 1.62 V |
| vcm | in | Common-mode reference, avdd/2, switched-capacitor load only |
| clk | in | 345.6 kHz, 50% duty |
| en | in | Asynchronous enable, low is power-down |
| hp_code[3:0], lp_code[3:0] | in | Corner codes, 8 is nominal, each corner in proportion to its code; 0 is taken as 1 |
| ready | out | High once the output has settled after en rises |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block: ota, gain_network, gain_stage, biquad_network, biquad, bias, clock_gen, and the analog top clutchband |
| rtl/ | sequencer.sv |
| benches/ | ngspice benches, one a row group, the shared harness and the measurement script |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests of the measurement code and netlist rules, the sequencer testbench, planted faults |
| doc/ | Design review and design notes |

## Commands

Two commands do all the set-up on a fresh machine:

- `make typ` runs the whole circuit at tt, 1.8 V, 27 C and prints the 1 kHz gain and the wake-up time.
- `make test` runs the project's own tests, then `signoff run signoff/clutchband.toml` whole, and
  prints signoff/pending. This is the test command that CI runs (`.ci/run`).

Longer runs: `make corners CORNER=ss VDD=1.62 T=0` (gain and wake at one corner, plus the
mismatch bench at tt) and `make review` (the runs of the design review, recorded in doc/runs/).

## Sign-off

The project needs `signoff`, the sign-off command installed on the team's machines
(`signoff help`). It judges the benches at the three corners of the locked limits and holds each
figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. Until then,
every figure not yet met and every part not yet built is listed in signoff/pending, which CI
prints.

The tools used are ngspice 45 (with d_cosim on Icarus Verilog 13 for the sequencer), Icarus
Verilog, Yosys, Python 3 with NumPy and pytest, and the sky130A PDK under `$PDK_ROOT`.
