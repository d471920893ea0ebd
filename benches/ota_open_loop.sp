clutchband OTA open-loop differential DC gain

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vvss vss 0 0
vvcm vcm 0 {vdd/2}
vhigh high 0 {vdd}
* The bias block's mirrored reference current, taken by the OTA's own reference diode.
ibias ibias vss 0.5u

* OTA, P1 PHASE HELD
xdut inp inn outp outn vcm ibias high vss vss high vss avdd vss ota
cloadp outp vss 1.5p
cloadn outn vss 1.5p

* DC LOOP AND STIMULUS
* The inductors close the differential loop at DC only, so the operating point is the
* OTA's own; 1e12 H leaves the output unloaded at 1 Hz, where the gain is read.
lfbp outn inp 1e12
lfbn outp inn 1e12
vstimp stimp 0 dc 0 ac 0.5
vstimn stimn 0 dc 0 ac 0.5 180
ccouplep stimp inp 1
ccouplen stimn inn 1

* CMFB STAND-IN
* The switched-capacitor CMFB has no DC path in a held phase. Its settled action (cmfb follows vbn
* plus the output common-mode error) drives cmfb through 1 Gohm, far above its pole at 1 Hz.
ecmfb cmfbdrive 0 vol='v(xdut.vbn) + (v(outp) + v(outn))/2 - v(vcm)'
rcmfb cmfbdrive xdut.cmfb 1g

* READOUT
eoutput output 0 outp outn 1
einput input 0 inp inn 1

.save v(output) v(input)
.ac dec 5 0.1 10
.meas ac output_db find vdb(output) at=1
.meas ac input_db find vdb(input) at=1
.meas ac dc_gain_db param='output_db - input_db'

.end
