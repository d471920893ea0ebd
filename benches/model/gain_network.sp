clutchband model parameters: gain network capacitor ratios

* An ideal differential amplifier of gain 1e6 holds the summing nodes at virtual ground, as in the
* gain network's own ratio bench. The leak phase is held connected (lk1 and p1e high) and the code
* is stepped, so the gain at code c is Cin/(Cf + Cl(c)); code 0 connects no unit and gives Cin/Cf.
* A second copy has its p-side summing node driven with everything else at AC ground, which gives
* Cin, Cf and the summing node's total capacitance, and with a code the top-plate parasitic of the
* connected units.
.param gain = 1e6

* SUPPLIES AND CONTROLS
vavdd avdd 0 {vdd}
vvss vss 0 0
vvcm vcm 0 {vdd/2}
vhigh high 0 {vdd}
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
esel0 sel0 0 bit0 0 {vdd}
esel1 sel1 0 bit1 0 {vdd}
esel2 sel2 0 bit2 0 {vdd}
esel3 sel3 0 bit3 0 {vdd}

* RATIO COPY
xratio inp inn sump sumn outp outn vss high high vss high sel0 sel1 sel2 sel3 avdd vss gain_network
eoutp outp vcm sump sumn {gain/2}
eoutn outn vcm sumn sump {gain/2}
lsump sump vcm 1e12
lsumn sumn vcm 1e12
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180
eoutput output 0 outp outn 1
einput input 0 inp inn 1

* SUMMING-NODE COPY
xsum sinp sinn ssump ssumn soutp soutn vss high high vss high sel0 sel1 sel2 sel3 avdd vss gain_network
vssump ssump 0 dc {vdd/2} ac 1
vssumn ssumn 0 dc {vdd/2}
vsinp sinp 0 dc {vdd/2}
vsinn sinn 0 dc {vdd/2}
vsoutp soutp 0 dc {vdd/2}
vsoutn soutn 0 dc {vdd/2}

.control
set num_threads=1
let omega = 2 * pi * 10k
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vbit0 dc = $code % 2 >= 1
  alter vbit1 dc = $code % 4 >= 2
  alter vbit2 dc = $code % 8 >= 4
  alter vbit3 dc = $code >= 8
  ac lin 1 10k 10k
  let ratio = mag(v(output)) / mag(v(input))
  let total_ff = mag(i(vssump)) / const.omega * 1e15
  if $code = 0
    let cin_ff = mag(i(vsinp)) / const.omega * 1e15
    let cf_ff = mag(i(vsoutn)) / const.omega * 1e15
    let csum_over_cf = (total_ff - cin_ff - cf_ff) / cf_ff
    set cin_over_cf = "$&ratio"
    set cf_ff = "$&cf_ff"
    set idle_ff = "$&total_ff"
    echo "cin_over_cf = $&ratio"
    echo "cin_ff = $&cin_ff"
    echo "cf_ff = $&cf_ff"
    echo "csum_over_cf = $&csum_over_cf"
  else
    let cl_over_cf = $cin_over_cf / ratio - 1
    let cl_ff = cl_over_cf * $cf_ff
    let cpt_over_cl = (total_ff - $idle_ff - cl_ff) / cl_ff
    echo "cl_over_cf_code$code = $&cl_over_cf"
    echo "cpt_over_cl_code$code = $&cpt_over_cl"
  end
end
.endc
.end
