Real-number model
=================

clutchband_model is a real-number SystemVerilog model of the whole filter: the gain stage with its
leak, the Fleischer-Laker biquad, the bias start-up and the SAR sampling. It keeps the charge on
each summing node as its state and updates it at every clock edge, from the same capacitor ratios
and OTA figures that the block benches measure. The model gives the corner and distortion rows
(highpass_corner, lowpass_corner, thd), its 1 kHz gain is held against the transistor gain bench
(model_agreement), and the sequencer's self-checking bench runs around it.

Voltages are differential. Charges are normalised to Cf in the gain stage and to B and D in the
integrators, and are written in the sign of the output. Each OTA gives
``vo = f(sum + vos)`` from its summing-node voltage, where ``f`` is the large-signal transfer
below. An edge reads the inputs as they stood through the half period that the edge ends, so
the model needs no knowledge of the early and late phases.

Gain stage
----------

The stage is a continuous-time capacitive amplifier, so the model evaluates it at both edges. The
summing node holds ``Q = Cin (sum - vin) + Cf (sum + vmid) + Csum sum``, and with ``Q`` fixed the
output follows the input through ``Cin/Cf``, reduced by the OTA's finite gain.

A leak event is a p1 with leak_connect high. The model takes it whole at the end of that p1.
Between events every unit's top plate is held on its output, so the array ``Cl`` (hp_sel units)
joins Cf empty and its top-plate parasitic ``Cpt = cpt_over_cl Cl`` joins the summing node charged
to the output, ``-Cpt vmid``. The loop is solved again, and the array leaves carrying::

    q_leak = Cl (sum + vmid) + Cpt sum

which is taken off ``Q``, while the held charge ``-Cpt vmid`` is added. The hold in the following
p2 returns the array to the output. For an ideal OTA (``sum = -vos1``) this is the charge balance
``Cf (vos - vo_before) = (Cf + Cl + Cpt) (vos - vo_after)``, whose equilibrium is ``vmid = vos1``,
the state that reset leaves, at every code. Each event multiplies the departure from it by
``Cf/(Cf + Cl + Cpt)``, so the high-pass corner is close to
``f_clk/16 ln(1 + (Cl + Cpt)/Cf) / (2 pi)``.

While rst_hp is high, Cf is shorted, A1 sits in unity feedback at ``vmid = vos1``, Cin follows the
input and the leak array is held empty. After the release the output moves with the input
relative to its value at the release.

Biquad
------

The integrators follow the switch phases of the biquad network. The update equations below were
checked against the netlist (G and A sample vinn and v2p on p1 on the p side, C and F sample v1n
and v2p on p2, B runs from s1p to v1n and D from s2p to v2n), and agree with it::

    p1, integrator 2 transfer:  v2 <- v2 + (C/D) v1_s - (F/D) v2_s    (samples from the end of p2)
    end of p1:                  integrator 1 samples vmid and the new v2
    p2, integrator 1 transfer:  v1 <- v1 + (G/B) vin1_s - (A/B) v2_s
    end of p2:                  integrator 2 samples the new v1 and v2

At lp code L the arrays are ``G = A = L Cu``, ``C = F = 2L Cu`` and ``B = D = 124 Cu``. From the
two updates::

    H(z) = (G/B)(C/D) z^-1 / (1 - (2 - F/D - (A/B)(C/D)) z^-1 + (1 - F/D) z^-2)

whose DC gain is ``G/A``. Its -3 dB point at code 8 is 5020 Hz, and its poles mapped by
``s = f_clk ln z`` give f0 = 5195 Hz and Q = 0.684, against 0.707 from the continuous-time
approximation.

In the model each transfer adds the sampled charge to the summing node, solves the loop with the
branch capacitors and the summing-node parasitic (csum1_over_b, csum2_over_d) on that node, and
lets the branch capacitors leave with the summing-node voltage. The finite OTA gain therefore
enters exactly as it does in the circuit. While rst_lp is high, B and D are shorted and each
output sits at its OTA's offset.

OTA
---

One OTA design is used three times. Its static transfer is::

    vo = vsat tanh(A0 vid / vsat)

and the loop ``vo = f(drive - beta vo)`` is solved by Newton steps, bracketed by the rails. After
each update the output is left short of the static solution by the settling error of a half
period, ``exp(-2 pi beta GBW T/2)``. The feedback factor beta is ``Cf/(Cin + Cf + Csum)`` for A1
(with the leak array added during a leak event) and ``B/(B + G + A + Csum1)`` and
``D/(D + C + F + Csum2)`` for A2 and A3 in their transfers. Slewing is not modelled.

Power-down, bias and preset
---------------------------

- pd high clears every state and output at once and drops bias_ok.
- bias_ok rises bias_start_us after pd falls. The OTAs work only while pd is low and bias_ok is
  high, so a reset released before the bias is ready shows at the output.
- preset high sets every state to its RUN equilibrium at the present codes and input. vmid is
  where a leak event carries no net charge, ``vos1`` for an ideal OTA and solved with
  the finite gain here, and each integrator is where its transfer carries no net charge. preset
  wins over both resets. It gives a reference instance that starts settled.
- sar_sample takes vout at every 22nd rising edge of clk once the OTAs work.

x on pd, rst_hp or rst_lp counts as asserted, and x on leak_connect, leak_clear or preset as low.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vin
     - input real
     - Differential input (V), sampled at both edges
   * - clk
     - input
     - 345.6 kHz, p1 while high
   * - pd, rst_hp, rst_lp
     - input
     - Power-down and the two resets, as from the sequencer
   * - leak_connect, leak_clear
     - input
     - Leak event in the p1 that ends at a falling edge. leak_clear is taken and has no effect,
       since the array is held on the output whenever it is not connected
   * - hp_sel[3:0], lp_sel[3:0]
     - input
     - Codes. Code 0 switches no units in.
   * - preset
     - input
     - Sets the RUN equilibrium while high
   * - vmid, vout
     - output real
     - Gain-stage and biquad outputs (V)
   * - sar_sample
     - output real
     - vout as the SAR takes it (V)
   * - bias_ok
     - output
     - Bias ready

Parameters
----------

Every parameter comes from one JSON file, and every key must be present. model/run_model.py
checks the file and writes ``clutchband_model_params.svh``, which the model and its testbench
include. The values come from block runs at one corner. tests/cases/model_nominal.json holds
hand-typed nominal values for the tests.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - Block run that gives it
     - Nominal
   * - ota.dc_gain_db
     - OTA open-loop DC gain
     - ota model bench
     - 69 dB
   * - ota.gbw_hz
     - OTA gain-bandwidth product
     - ota model bench, open-loop AC response into the stage load
     - 4.7 MHz
   * - ota.vsat_v
     - Differential saturation voltage of the tanh transfer
     - ota model bench, fit to the large-signal transfer
     - 1.85 V
   * - vos1_v, vos2_v, vos3_v
     - Input offsets of A1, A2 and A3
     - Mismatch samples, 0 at a corner without mismatch
     - 0
   * - gain_network.cin_over_cf
     - Cin/Cf
     - gain_network model bench
     - 10
   * - gain_network.cl_over_cf
     - Cl/Cf at each hp code (16 values, index 0 unused)
     - gain_network model bench
     - code/106
   * - gain_network.csum_over_cf
     - Summing-node parasitic of A1 over Cf
     - gain_network and ota model benches
     - 0.102
   * - gain_network.cpt_over_cl
     - Top-plate parasitic of the connected leak units over Cl
     - gain_network model bench
     - 1.2
   * - biquad_network.g_over_b, a_over_b
     - G/B and A/B at each lp code (16 values)
     - biquad_network model bench
     - code/124
   * - biquad_network.c_over_d, f_over_d
     - C/D and F/D at each lp code (16 values)
     - biquad_network model bench
     - 2 code/124
   * - biquad_network.csum1_over_b, csum2_over_d
     - Summing-node parasitics of A2 and A3 over B and D
     - biquad_network and ota model benches
     - 0.087
   * - bias_start_us
     - Delay from pd falling to bias_ok
     - Not run: 1.5 us in the model bench, above the 1.06 to 1.44 us of the bias bench, and only
       the sequencer bench reads it
     - 1.3 us
   * - f_clk_hz
     - Clock frequency
     - Specification
     - 345600 Hz

Model bench
-----------

The model bench (``benches/model.py``, bench ``model`` of signoff/clutchband.toml) lists ota,
gain_network, biquad_network and bias as its cells, so signoff hands it the corner's header and the
configured netlists: the extracted OTA and gain network and the biquad network's schematic. It runs
three decks of ``benches/model/`` through them, writes ``params.json`` in its run folder and runs the
model on it. Nothing is shared between corners or benches.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it measures
     - Parameters
   * - ota.sp
     - The bias block's reference current at the corner, from its output into a diode like an
       OTA's reference (the run fails if bias_ok is low there); the three OTA copies take that
       current from sources set to it, because the sweeps re-solve the operating point at every
       point. Open-loop gain at 1 Hz and unity-gain frequency into 1.5 pF a side, with the loop
       closed at DC by 1e12 H. The incremental loop gain of a gain-of-10 stage of resistors at nine output
       levels from -0.8 to +0.8 V, fitted as ``gain(v) = gain(0) (1 - (v/vsat)^2)`` over the levels
       of 0.3 V and more. The input capacitance of one side at 10 kHz with the outputs held.
     - dc_gain_db, gbw_hz, vsat_v, and the OTA's share of each summing-node parasitic (and
       ota_reference_ua, printed only)
   * - gain_network.sp
     - Cin/Cf with an ideal amplifier of gain 1e6, then Cin/(Cf + Cl) with the leak phase held
       connected at every hp code, which gives Cl/Cf. A second copy with its p-side summing node
       driven gives Cin, Cf, the summing node's own capacitance and, with a code, the top-plate
       parasitic of the connected units.
     - cin_over_cf, cl_over_cf (16), csum_over_cf, cpt_over_cl (code 8)
   * - biquad_network.sp
     - The phases held so that each branch sits between a driven plate and a summing node held by a
       sense source. Two arrays share a summing node and are told apart by drives at 0 and 90
       degrees. Every lp code, both sides averaged.
     - g_over_b, a_over_b, c_over_d, f_over_d (16 each)

The block runs take about 60 s of one core and the model about 20 s. The gain bench
(``benches/gain_model.py``) runs the whole-circuit gain deck through the same header and netlists,
then these block runs and the model's gain at 1 kHz, and prints model_error_db, the absolute
difference of the two gains.

The extracted Cl/Cf at code 8 is 0.0627 at tt and 0.0624 to 0.0632 over the corners, and the
top-plate parasitic is 0.146 to 0.221 of Cl, against 1.2 in the plan's estimate (make hp-corner,
doc/runs/highpass_corner.txt). The bias start-up is not run here: bias_start_us is set to 1.5 us, which only the
sequencer bench reads.

Figures
-------

The testbench wakes the model as the sequencer does (power-down, bias start-up, both resets, then
RUN with a leak event every 16 clocks) and holds preset for one clock before each measurement, so
no offset settling is read as signal. Tones are fitted by least squares (a sine, a cosine and an
offset of known frequency) to one sample a clock. Every search and record has a fixed length in
clocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - stage_gain_db
     - vmid over vin at 1 kHz with the leak held off, over one period
   * - f_hp_hz, f_hp_hz_codeN
     - -3 dB point of vmid over vin against stage_gain_db. Two search steps from the ideal
       corner, each a 10 mV tone started at the phase atan(f/f_hp) that leaves a first-order
       high-pass no transient, one period of settling and one period of record, both whole
       numbers of leak periods.
   * - q_codeN, f0_pole_hz_code8, lp_dc_gain_code8
     - Pole fit of the biquad's step response. With the leak held off, a 10 mV step of vin
       steps vmid by 0.1 V, and the output's increments are fitted as
       ``d[k] = p d[k-1] + q d[k-2]`` over about 14 envelope time constants. The roots are mapped
       by ``s = f_clk ln z``. The DC gain is the output step over the vmid step.
   * - f_lp_hz, f_lp_hz_codeN
     - -3 dB point of vout over vmid against the DC gain, with the leak held off. Three search
       steps from the pole frequency, each with 14 envelope time constants and one period of
       settling and four periods of record.
   * - gain_1k_db
     - vout over vin at 1 kHz, codes 8 and 8, 40 mV input as in the transistor gain bench,
       eight periods of settling and five periods (exactly 1728 clocks) of record
   * - thd_db, hd2_db, hd3_db, thd_output_vpp
     - The same record with the input set for 1.6 Vpp at the output from gain_1k_db. Harmonics 2
       to 9 are plain DFT sums of the per-clock output over the 1728 clocks.

Each search step is a Newton step on ``ln(R^2 - 1)`` against ``ln f``, with R the reference gain
over the gain at f, so the step lands on the -3 dB point of the response through the measured
point. The first step takes the ideal slope (-2 for the high-pass, 4 for a Butterworth low-pass)
and later steps the secant.

Running the model
-----------------

``python3 model/run_model.py PARAMS.json --out DIR --figures rows`` writes the include file,
compiles with Icarus Verilog into DIR and prints one ``name = value`` line a figure. ``gain``
gives gain_1k_db alone, ``rows`` the code-8 figures, the 1 kHz gain and THD, and ``all`` adds codes
1, 4 and 15 and Q at every lp code. ``response`` prints the stage gain and the two magnitude
sweeps at codes 1, 4, 8 and 15 as ``response hp|lp CODE HERTZ DB`` lines, in about 45 s, for the
datasheet. ``--params-only`` writes the include file and stops. The run
fails on a missing or malformed key, a missing tool, a compile or simulation error, and a missing,
repeated or non-finite figure. ``model_gain_1k_db(params, out_dir)`` in the same script gives the
gain bench its figure.

The rows run takes about 4 s and the whole run about 16 s on one core under Icarus Verilog 13.
The model also builds under Verilator 5 (``--binary --timing``) with the same figures.

Figures at the nominal parameters:

.. list-table::
   :header-rows: 1

   * - Figure
     - Code 1
     - Code 4
     - Code 8
     - Code 15
   * - f_hp_hz
     - 32.20
     - 127.27
     - 250.51
     - 456.74
   * - f_lp_hz
     - 626.89
     - 2507.57
     - 5016.33
     - 9413.55
   * - q
     - 0.7038
     - 0.6951
     - 0.6832
     - 0.6614

At code 8 the stage gain is 19.966 dB, the biquad's DC gain 0.99929, the 1 kHz gain 19.653 dB and
the THD -81.20 dB (HD3 -81.20 dB), with 1.5997 Vpp at the output.

What the model leaves out
-------------------------

- Switch charge injection and clock feedthrough, which set part of the real RUN equilibrium.
- Noise, kT/C included.
- Slewing, the common mode and the CMFB.
- The MIM capacitors' voltage coefficient.
- The output between edges. vmid and vout change only at the edges.
