clutchband gain network: Cin/Cf through the extracted parasitics

* An ideal differential amplifier of gain 1e6 holds the summing nodes at virtual ground, so their
* capacitance to ground drops out and the gain is the ratio of what couples the inputs and the
* outputs to the summing nodes: the MIM units, the wiring between them and the cross terms of
* the other side. The reset switches are open and the leak array is idle at code 0, with every
* unit held on its output.
.param gain = 1e6

* SUPPLIES
vavdd avdd 0 {vdd}
vvss vss 0 0
vvcm vcm 0 {vdd/2}
vhigh high 0 {vdd}

* NETWORK, RESET OPEN, LEAK IDLE AT CODE 0
xdut inp inn sump sumn outp outn vss high vss high vss vss vss vss vss avdd vss gain_network

* BENCH AMPLIFIER
* The inductors set the summing nodes to vcm at DC only.
eoutp outp vcm sump sumn {gain/2}
eoutn outn vcm sumn sump {gain/2}
lsump sump vcm 1e12
lsumn sumn vcm 1e12

* STIMULUS
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180

* READOUT
eoutput output 0 outp outn 1
einput input 0 inp inn 1

.save v(output) v(input)
.ac dec 5 1k 100k
.meas ac output find vm(output) at=10k
.meas ac input find vm(input) at=10k
.meas ac cin_over_cf param='output/input'

.end
