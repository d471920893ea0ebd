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

Figures come from the schematic (transistors with estimated wire loads and MIM bottom plates)
unless a row says otherwise. No block is drawn yet, so no figure is from an extracted layout, and
the model is not built yet. Each figure names the run that made it.

RESULTS_TABLE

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
