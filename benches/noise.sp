clutchband input-referred noise, estimate from .noise plus kT/C and sampled-noise terms

* ngspice has no periodic noise analysis, so the figure is an estimate from .noise plus kT/C and
* sampled-noise terms, in four parts:
* 1. .noise of the gain stage in its hold state, A1 and the leak, integrated from 250 Hz to 5 kHz
*    at the input. The leak is represented by its average resistance, 1/(Cl f_leak) at code 8.
* 2. kT/C of the biquad's input and feedback branches (G and A), sampled and transferred once a
*    clock on each side, spread evenly to fs/2, and referred to the input through the gain of 10.
* 3. The noise of A2's summing node in its transfer phase, integrated over all frequencies by
*    .noise, frozen onto G and A at the end of the phase and referred the same way.
* 4. A1's wideband output noise, which G samples once a clock. It is integrated over all
*    frequencies, spread evenly to fs/2 and referred the same way.
* The branches of the second integrator are left out, because the first integrator's gain shapes
* them away from the band.

* KLU cannot run .noise, so this deck returns to the sparse solver.
.options sparse

.param cu_nominal = 9.245f
* A drawn leak unit with its top-plate wiring and switches moves 1.35 Cu an event (model bench, tt).
.param leak_ohms = {1/(8*1.35*cu_nominal*345.6k/16)}

* SUPPLIES AND PHASE LEVELS
vavdd avdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vhigh high 0 {vdd}
btemp celsius 0 v = temper
rtemp celsius 0 1meg

* BIAS
* The bias block gives both OTAs their reference currents, as in the macro, so its mirrors' noise
* reaches the OTAs' tails as it does there. Its start-up is static, so the operating point finds
* the non-zero state. The third output feeds a diode like an OTA's reference.
vpd pd 0 0
xbias pd ib1 ib2 spare bias_ok avdd 0 bias
xspare spare spare avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2 $ stands in for an OTA's reference diode on the unused output

* GAIN STAGE, HOLD STATE
* The 1 Gohm paths give the floating summing and CMFB nodes their operating point; see the
* stability bench. The CMFB path is common mode only, so it adds nothing differential.
vdiff diff 0 dc 0 ac 1
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5
xa1 s1p s1n o1p o1n vcm ib1 high 0 0 high 0 avdd 0 ota
xcin1p inp s1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1370 m=1370
xcin1n inn s1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1370 m=1370
xcf1p s1p o1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=137 m=137
xcf1n s1n o1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=137 m=137
rleak1p s1p o1n {leak_ohms}
rleak1n s1n o1p {leak_ohms}
cs1p s1p 0 0.1p
cs1n s1n 0 0.1p
cl1p o1p 0 1.2p
cl1n o1n 0 1.2p
ecm1 cm1 0 vol='v(xa1.vbn)+(v(o1p)+v(o1n))/2-v(vcm)'
rcm1 cm1 xa1.cmfb 1g

* INTEGRATOR 1, TRANSFER PHASE
* G and A (8 Cu each per side) hang on the summing node with their left plates at vcm.
vdummy vcm2 vcm dc 0 ac 0
xa2 s2p s2n o2p o2n vcm ib2 0 high high 0 0 avdd 0 ota
xb2p s2p o2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124
xb2n s2n o2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124
xga2p s2p vcm2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
xga2n s2n vcm2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
rb2p s2p o2n 1g
rb2n s2n o2p 1g
cs2p s2p 0 0.05p
cs2n s2n 0 0.05p
cl2p o2p 0 0.3p
cl2n o2n 0 0.3p
ecm2 cm2 0 vol='v(xa2.vbn)+(v(o2p)+v(o2n))/2-v(vcm)'
rcm2 cm2 xa2.cmfb 1g

* UNIT CAPACITOR AT THIS CORNER
vunit unit 0 dc 0 ac 1
xunit unit unit_sense sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1
vunit_sense unit_sense 0 0

.control
set num_threads=1
op
if v(bias_ok) < 0.8
  echo "Error: the bias block is off at the operating point"
  quit 1
end
let kt = 1.380649e-23 * (v(celsius) + 273.15)
ac lin 1 1meg 1meg
let cu = mag(i(vunit_sense)) / (2 * pi * 1e6)
noise v(o1p, o1n) vdiff dec 20 250 5k
setplot noise2
let gain_stage_uv = 1e6 * inoise_total
noise v(s2p, s2n) vdummy dec 10 1 1g
setplot noise4
let summing_v2 = onoise_total^2

* A1 OUTPUT NOISE, WHOLE BAND
* The closed-loop pole is near 0.3 MHz. The integral is taken to 10 MHz, 100 MHz and 1 GHz to
* show that it has converged, and the last is used.
noise v(o1p, o1n) vdiff dec 20 1 10meg
setplot noise6
let a1_output_10meg_uv = 1e6 * onoise_total
noise v(o1p, o1n) vdiff dec 20 1 100meg
setplot noise8
let a1_output_100meg_uv = 1e6 * onoise_total
noise v(o1p, o1n) vdiff dec 20 1 1g
setplot noise10
let a1_output_1g_uv = 1e6 * onoise_total

* SAMPLED TERMS, REFERRED TO THE INPUT
let share = (5k - 250) / (345.6k / 2)
let g = 8 * ac1.cu
let a = 8 * ac1.cu
let ktc_v2 = share * 2 * 2 * op1.kt * (1 / g + a / g^2)
let ota_v2 = share * noise4.summing_v2 * ((g + a) / g)^2
let biquad_uv = 1e6 * sqrt(ktc_v2 + ota_v2) / 10
let folded_uvrms = sqrt(share) * a1_output_1g_uv / 10

* TOTAL
let gain_stage_uv = noise2.gain_stage_uv
let noise_uvrms = sqrt(gain_stage_uv^2 + biquad_uv^2 + folded_uvrms^2)
let a1_output_10meg_uv = noise6.a1_output_10meg_uv
let a1_output_100meg_uv = noise8.a1_output_100meg_uv
print a1_output_10meg_uv a1_output_100meg_uv a1_output_1g_uv
print gain_stage_uv biquad_uv folded_uvrms noise_uvrms
.endc
.end
