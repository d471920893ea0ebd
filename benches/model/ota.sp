clutchband model parameters: OTA gain, bandwidth and large-signal transfer

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vvss vss 0 0
vvcm vcm 0 {vdd/2}
vhigh high 0 {vdd}
* Each OTA copy runs at the corner's own reference current, which the bias block gives into a diode
* like an OTA's reference. The three copies take that current from sources set to it after the
* first operating point, because the sweeps below re-solve the operating point at every point and
* can leave a beta multiplier in another state there.
vpd pd 0 0
xbias pd ibout spare2 spare3 bias_ok avdd vss bias
vmeasref refload ibout 0
xrefload refload refload avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2 $ same as the OTA's reference diode
xload2 spare2 spare2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2 $ same as the OTA's reference diode
xload3 spare3 spare3 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2 $ same as the OTA's reference diode
ibias ibias vss 0.5u
ibias2 ibias2 vss 0.5u
ibias3 ibias3 vss 0.5u

* OPEN LOOP, P1 PHASE HELD
* The inductors close the differential loop at DC only, so the operating point is the OTA's own.
* The load is the gain stage's: Cf in series with the biquad's sampling arrays and the wiring.
xopen inp inn outp outn vcm ibias high vss vss high vss avdd vss ota
cloadp outp vss 1.5p
cloadn outn vss 1.5p
lfbp outn inp 1e12
lfbn outp inn 1e12
vstimp stimp 0 dc 0 ac 0.5
vstimn stimn 0 dc 0 ac 0.5 180
ccouplep stimp inp 1
ccouplen stimn inn 1
* A behavioural copy of the switched-capacitor CMFB, through 1 Gohm, gives the CMFB node its DC
* level, as in the stability bench; it is common mode only and gone above a few Hz.
ecmfb cmfbdrive 0 vol='v(xopen.vbn) + (v(outp) + v(outn))/2 - v(vcm)'
rcmfb cmfbdrive xopen.cmfb 1g
eoutput output 0 outp outn 1
einput input 0 inp inn 1

* CLOSED LOOP AT DC, GAIN 10
* Resistors in the ratio of Cin to Cf stand in for the capacitors and are too large to load the OTA.
vamp amp 0 dc 0
edcp dcinp vcm amp 0 0.5
edcn dcinn vcm amp 0 -0.5
xclosed sump sumn dcoutp dcoutn vcm ibias2 high vss vss high vss avdd vss ota
rinp dcinp sump 10g
rinn dcinn sumn 10g
rfp sump dcoutn 100g
rfn sumn dcoutp 100g
ecm2 cm2 0 vol='v(xclosed.vbn) + (v(dcoutp) + v(dcoutn))/2 - v(vcm)'
rcm2 cm2 xclosed.cmfb 1g

* INPUT CAPACITANCE
* The outputs are held at vcm, so the current into one input is that of its own summing node.
xinput cinp cinn vcm vcm vcm ibias3 high vss vss high vss avdd vss ota
vcinp cinp 0 dc {vdd/2} ac 1
vcinn cinn 0 dc {vdd/2}
ecm3 cm3 0 vol='v(xinput.vbn)'
rcm3 cm3 xinput.cmfb 1g

.control
set num_threads=1
option reltol=1e-6 vntol=1e-10 abstol=1e-15

* REFERENCE CURRENT
op
let reference_a = i(vmeasref)
let ota_reference_ua = reference_a * 1e6
set reference_ua = "$&ota_reference_ua"
if v(bias_ok) < 0.8
  echo "Error: the bias block is off at the operating point"
  quit 1
end
alter ibias dc = $&reference_a
alter ibias2 dc = $&reference_a
alter ibias3 dc = $&reference_a

* GAIN AND UNITY-GAIN FREQUENCY
ac dec 20 0.1 100meg
let gain_db = vdb(output) - vdb(input)
meas ac ota_dc_gain_db find gain_db at=1
meas ac ota_gbw_hz when gain_db=0 fall=last
let input_ff = mag(i(vcinp)) / (2 * pi * frequency) * 1e15
meas ac ota_input_ff find input_ff at=10k

* LARGE-SIGNAL TRANSFER
* The incremental loop gain at nine output levels, from two sweeps 0.5 mV apart because each point
* needs gmin stepping. Its drop fits a tanh transfer: gain(v) = gain(0) (1 - (v/vsat)^2).
dc vamp -0.08 0.08 0.02
dc vamp -0.0795 0.0805 0.02
let vo = 0.5 * (dc1.v(dcoutp) - dc1.v(dcoutn) + dc2.v(dcoutp) - dc2.v(dcoutn))
let slope = (dc2.v(dcoutp) - dc2.v(dcoutn) - dc1.v(dcoutp) + dc1.v(dcoutn)) / (dc2.v(sump) - dc2.v(sumn) - dc1.v(sump) + dc1.v(sumn))
let slope_0 = slope[4]
let drop = 1 - slope / slope_0
let weight = abs(vo) ge 0.3
let inverse_square = mean(weight * drop * vo^2) / mean(weight * vo^4)
if inverse_square <= 0
  echo "Error: the loop gain does not drop over the swing"
end
let ota_vsat_v = 1 / sqrt(inverse_square)
let ota_slope_0_db = db(abs(slope_0))
let low_end = vo[0]
let high_end = vo[8]
echo "ota_dc_gain_db = $&ac1.ota_dc_gain_db"
echo "ota_gbw_hz = $&ac1.ota_gbw_hz"
echo "ota_vsat_v = $&ota_vsat_v"
echo "ota_input_ff = $&ac1.ota_input_ff"
echo "ota_reference_ua = $reference_ua"
echo "ota_slope_0_db = $&ota_slope_0_db"
echo "ota_transfer_low_v = $&low_end"
echo "ota_transfer_high_v = $&high_end"
.endc
.end
