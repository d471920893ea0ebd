Noise, settling and OTA linearity
=================================

The gain stage of clutchband is a continuous-time capacitive amplifier whose output the first
integrator samples once a clock. The three OTAs share one folded-cascode design with 4.7 MHz of
GBW into 1.5 pF, short of its 5 MHz target, and a design swing of +-0.4 V per side that full scale
(1.6 to 1.68 Vpp differential) exceeds by about 30 mV. We checked what the sampling adds to the
noise, how an integrator settles after a large transfer, and what the GBW and the swing cost.

Every figure below is from the schematic and was run with ``signoff sim`` on a scratch
configuration that holds the project's corners. The networks around the OTA carry estimated wire
loads and MIM bottom plates. The OTA is drawn, so its schematic no longer carries its own, and the
noise and transfer benches and the settling bench at tt were run again with the OTA extracted from
its layout (Magic, capacitance only). They agree with the schematic within 0.07 uVrms on every
noise term, 0.001 dB of gain error, 1% of bandwidth and 2% of settling time, and the DC transfer is
the same. Figures that combine a simulation with a calculation are marked as estimates.

Noise folding
-------------

A1 is a continuous-time stage, but G samples its output once a clock, so all of A1's output noise
is folded into the first Nyquist band. Its closed-loop bandwidth (0.31 MHz at tt, see below) lies
far above fs/2 = 172.8 kHz, so we take the sampled noise as white from 0 to fs/2. The band from
250 Hz to 5 kHz then holds 2.75% of its power.

The noise bench adds this term to its other three:

- A1's differential output noise is integrated by .noise from 1 Hz, in the hold state with the
  1.2 pF per-side load.
- The band's share is taken and the result is referred to the input through the gain of 10.
- The term is added in power to the total.

The integral has converged well before 1 GHz:

.. list-table::
   :header-rows: 1

   * - Upper limit of the integral
     - A1 output noise (uVrms)
   * - 10 MHz
     - 529.3
   * - 100 MHz
     - 530.9
   * - 1 GHz
     - 531.0

Bench noise, schematic, estimate (.noise plus kT/C and sampled-noise terms, because ngspice has no
periodic noise analysis):

.. list-table::
   :header-rows: 1

   * - Term (input-referred, uVrms)
     - tt
     - ss_cold
     - ff_hot
   * - Gain stage, A1 and leak, 250 Hz to 5 kHz
     - 23.51
     - 23.36
     - 24.39
   * - Biquad kT/C and A2 summing node, sampled
     - 12.43
     - 11.01
     - 14.52
   * - A1 output noise sampled by G
     - 8.80
     - 8.50
     - 9.31
   * - Total (``noise_uvrms``)
     - 28.01
     - 27.19
     - 29.88

The total stays well inside the specification's 50 uVrms at tt. Without the folded term the
total is 26.59 uVrms. Note that the folded term counts the noise below 5 kHz a second time at
2.75% of its power. Of the 531 uVrms at A1's output, 235 uVrms lie below 5 kHz and are
already in the first term. Leaving them out gives 7.9 uVrms for the folded term and 27.7 uVrms in
total, so the figure in the bench is slightly pessimistic.

Integrator settling
-------------------

The settling bench builds the first integrator around one ota with the biquad's own network at
lp code 15: B = 124 Cu per side, G and A of 15 Cu each per side in 1, 2, 4 and 8 Cu bits with
their own 1 um transmission gates, 0.1 pF of estimated parasitic on each summing node, and the
second integrator's C array (30 Cu per side at code 15) sampling the output in p2. Code 15 gives
the smallest feedback factor, 124/(124 + 30 + 10.8) = 0.75 at tt, and the largest load. The CMFB
is clocked through the OTA's own p1 and p2 pins. The phases, the inputs and the bias current are
ideal bench sources. The phases have 2 ns edges, each rises 40 ns after the other side's early
phase falls, and the late phases fall 10 ns after the early ones. This leaves a transfer window
(p2e) of 1.407 us.

After eight clocks in reset, one transfer moves the output by 0.377 V differential, about half
of the per-side swing. This is close to the largest single transfer the network can make at
1.62 V. The output is read just before p2e falls. Its final value is taken from a second run in
which the phases are held in p2 from the middle of that transfer for four more clocks. Both runs
are identical up to that point.

Bench settling, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Step (V differential)
     - 0.3772
     - 0.3772
   * - Time to 0.1% from the start of p2e (``settle_time_us``)
     - 0.539 us
     - 0.765 us
   * - Time to 1%
     - 0.476 us
     - 0.633 us
   * - Time constant of the tail, 1% to 0.1%
     - 27.4 ns
     - 57.5 ns
   * - Error at the end of p2e (``settle_error_pct``)
     - 0 (below 0.1 uV)
     - 0 (below 0.1 uV)
   * - Output in the following hold phase against the final value
     - 0.0005%
     - 0.0002%

The step settles to 0.1% with 0.64 us to spare at ss_cold. At the start of p2e the output first
moves about 0.2 V the wrong way, as the branches' charge reaches the summing node and couples
through B. It then slews for about 0.5 us, because only about 0.7 uA flows in each output branch,
and the linear tail is short. The tail's time constant corresponds to a feedback factor times GBW
of 5.8 MHz at tt and 2.8 MHz at ss_cold, against the 0.85 MHz budgeted for the integrators. With
the OTA extracted from its layout the step settles to 0.1% in 0.550 us at tt, with a tail of 25.4
ns. The error left at the end of the phase is below the 0.1 uV that the measurement resolves. The
waveform at ss_cold shows about 5 nV, or 1e-6 %, which is what the tail extrapolates to. The small
shift in the hold phase comes from the transfer switches opening and from the finite-gain error
changing as the branches leave the summing node.

OTA bandwidth and swing
-----------------------

Gain error from the GBW
~~~~~~~~~~~~~~~~~~~~~~~

The gain stage is a continuous-time capacitive amplifier with Cin = 1060 Cu and Cf = 106 Cu in the
first cut (1100 and 110 Cu now, which leaves the ratios below as they were), so its feedback factor
is beta = 106/(1060 + 106 + 10.8) = 0.090 with the 0.1 pF summing-node parasitic. With a dominant-pole OTA the closed-loop error at frequency f is 1/(beta A0) in phase
with the signal plus f/(beta GBW) in quadrature. At 1 kHz the quadrature part is 2.4e-3 for
4.7 MHz, which costs 2.4e-5 dB of gain and 0.135 degrees of phase. At 5 MHz it would be 2.1e-5 dB,
so the shortfall in GBW moves the 1 kHz gain by about 3e-6 dB. The error that remains is set by
the DC gain, 1/(0.090 x 2830) = 0.39% or -0.034 dB at tt.

The ota_transfer bench confirms this with .ac of the stage (hold state, 1.2 pF per-side load,
1 Tohm across Cf so that the high-pass stays out):

.. list-table::
   :header-rows: 1

   * - Figure, schematic
     - tt
     - ss_cold
   * - Gain at 1 kHz (ideal 20 dB from Cin/Cf)
     - 19.966 dB
     - 19.964 dB
   * - Error (``gain_error_1k_db``)
     - -0.034 dB
     - -0.036 dB
   * - A1 open-loop gain at 1 kHz in the stage
     - 66.6 dB
     - 66.1 dB
   * - Closed-loop bandwidth of the stage
     - 0.308 MHz
     - 0.290 MHz

In the integrators the GBW acts on the linear part of the settling above, and the slewing does
not depend on it. Even if the whole 0.765 us at ss_cold scaled with the 6% shortfall, it would
grow by 46 ns against 0.64 us of margin. The 4.7 MHz GBW therefore needs no design change.

Large-signal transfer and distortion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ota_transfer bench sweeps the gain stage at DC, with ideal resistors of 10 and 100 Gohm in the
ratio of Cin to Cf and the CMFB node held by a behavioural copy of the switched-capacitor CMFB. The
incremental open-loop gain is the slope of the output against the OTA's own input voltage.

Bench ota_transfer, schematic, incremental open-loop gain (dB) against output swing per side:

.. list-table::
   :header-rows: 1

   * - Swing per side (V)
     - 0
     - 0.2
     - 0.3
     - 0.4
     - 0.43
     - 0.45
   * - tt
     - 69.0
     - 68.7
     - 68.2
     - 67.3
     - 66.8
     - 66.5
   * - ss_cold
     - 68.5
     - 68.0
     - 67.2
     - 65.4
     - 64.2
     - 63.2

The curve is symmetric about vcm within 0.05 dB. At ss_cold and 0.43 V per side the NMOS
cascode of the output that swings low (xcnp, xcnn) is left with 0.18 V across it against a
saturation voltage of 0.05 V, and its output conductance rises from 0.12 to 0.30 uS. The PMOS
cascode of the other output keeps 0.235 V and its conductance rises less (0.09 to 0.17 uS).

The third harmonic is estimated from the closed-loop slope g(x) of the same sweep. For an input
X cos(theta) into a static transfer, the n-th harmonic at the output is (2/(n pi)) times the
integral of g(x) U(n-1)(x/X) sqrt(1 - (x/X)^2) from -X to X, with U the Chebyshev polynomials of
the second kind. X is chosen for a fundamental of 1.6 or 1.68 Vpp differential at the output. A
direct sweep of the input phase gave the same figures within 0.01 dB where it converged.

.. list-table::
   :header-rows: 1

   * - HD3, estimate from the DC transfer
     - tt
     - ss_cold
   * - Gain stage, 1.6 Vpp differential
     - -84.2 dB
     - -78.9 dB
   * - Gain stage, 1.68 Vpp differential
     - -83.0 dB
     - -77.3 dB
   * - Whole filter, 1.68 Vpp differential
     - -80.3 dB
     - -74.6 dB

The whole-filter row is a further estimate. At 1 kHz, well below f0, each biquad integrator passes
an error of about 2/A0 of its output (its branch capacitance over A, or C + F over F), against
11.1/A0 for the gain stage, and all three OTAs swing about the same at full scale. Adding the two
integrators in phase with the gain stage scales the gain stage's HD3 by 15.1/11.1, or +2.7 dB.

The 30 mV of over-swing costs 1.2 dB of HD3 at tt and 1.6 dB at ss_cold, and the estimate stays
about 20 dB better than the specification's stretch row of -55 dB, which the model will judge.
These figures come from the OTA's static transfer only. They leave out the switches, the MIM
capacitors' voltage coefficient (absent from the kit's model) and any dynamic effect. At 1 kHz the
OTA is already at its open-loop pole (its gain has fallen 2.4 dB), where the load capacitance masks
part of the output-conductance change, so the static figure is the pessimistic one. No change to
the OTA is needed for the swing. If more margin were wanted, the NMOS cascodes would gain it from a
lower vcasn, since the current sinks have 0.12 V to spare above their saturation voltage at
ss_cold. This has not been simulated.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Corners run
   * - noise
     - ``noise_uvrms``, ``folded_uvrms`` and the terms above
     - tt, ss_cold and ff_hot, extracted OTA at tt
   * - settling
     - ``settle_time_us``, ``settle_error_pct``, ``tau_ns``, ``hold_error_pct``
     - tt and ss_cold, extracted OTA at tt
   * - ota_transfer
     - incremental gain against swing, ``hd3_1600_db``, ``hd3_1680_db``, ``gain_error_1k_db``
     - tt and ss_cold, extracted OTA at both

None of these benches has a row in the sign-off configuration. ff_hot was not run for settling or
for the transfer, and the settling bench was not run at ss_cold with the extracted OTA.

Gain fit window
---------------

The gain and mismatch benches fit a sine, a cosine and an offset of the known 1 kHz frequency to
the SAR-sampled input and output over half a cycle. Over any window the three terms are
independent, so a clean tone is fitted exactly, and the half cycle saves about a third of each
record. The errors come from what the three terms do not describe. We fitted synthetic records
sampled at the clock rate, with a tone of 0.4 V, by the same least squares as benches/measure.py:

.. list-table::
   :header-rows: 1

   * - Added to the tone
     - Full cycle
     - Half cycle
   * - 3 mV decaying with 637 us, third harmonic at -60 dBc, 0.3 mV at 21.6 kHz
     - 0.015 dB
     - 0.021 dB
   * - The same, with the decaying term fitted as a fourth term
     - 0.004 dB
     - 0.065 dB

The fourth term makes the half-cycle fit worse, because over half a cycle a 637 us exponential
looks much like the offset and the sine together, so both benches fit three terms. The fit window
starts 200 us after the tone, when the biquad's ringing from the tone's first step (45 us time
constant) has fallen by e^-4.4. Started 150 us after the tone, the ringing biases the figure by
0.08 to 0.18 dB (design review, RV14). The tone starts at sin(wt + atan 4), the phase at which the
high-pass at code 8 has no transient.
