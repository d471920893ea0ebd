clutchband OTA large-signal transfer and gain-stage error at 1 kHz

.param rin = 10g
.param rf = 100g

* Tight tolerances, because the OTA's input voltage is tens of microvolts.
.options reltol=1e-6 vntol=1e-10 abstol=1e-15 bypass=0

* SUPPLIES AND PHASE LEVELS
vavdd avdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vhigh high 0 {vdd}

* INPUT
vamp amp 0 dc 0
edcp inp vcm amp 0 0.5
edcn inn vcm amp 0 -0.5

* GAIN STAGE AT DC
* Resistors in the ratio of Cin to Cf stand in for the capacitors, large enough not to load the
* OTA. The CMFB node takes its level from a behavioural copy of the switched-capacitor CMFB,
* as in the stability bench.
ib1 ib1 0 0.5u
xa1 sump sumn outp outn vcm ib1 high 0 0 high 0 avdd 0 ota
rinp inp sump {rin}
rinn inn sumn {rin}
rfp sump outn {rf}
rfn sumn outp {rf}
ecm1 cm1 0 vol='v(xa1.vbn)+(v(outp)+v(outn))/2-v(vcm)'
rcm1 cm1 xa1.cmfb 1g

* GAIN STAGE AT 1 KHZ
* Hold state, with 1 Tohm in place of the leak so that the high-pass stays out of the figure.
ib2 ib2 0 0.5u
vdiff diff 0 dc 0 ac 1
einp acinp vcm diff 0 0.5
einn acinn vcm diff 0 -0.5
xa2 acsump acsumn acoutp acoutn vcm ib2 high 0 0 high 0 avdd 0 ota
xcinp acinp acsump sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1100 m=1100
xcinn acinn acsumn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1100 m=1100
xcfp acsump acoutn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=110 m=110
xcfn acsumn acoutp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=110 m=110
rbp acsump acoutn 1t
rbn acsumn acoutp 1t
csump acsump 0 0.1p
csumn acsumn 0 0.1p
cloadp acoutp 0 1.2p
cloadn acoutn 0 1.2p
ecm2 cm2 0 vol='v(xa2.vbn)+(v(acoutp)+v(acoutn))/2-v(vcm)'
rcm2 cm2 xa2.cmfb 1g

.control
set num_threads=1

* INCREMENTAL GAIN AGAINST SWING
dc vamp -0.1 0.1 0.25m
let vo = v(outp) - v(outn)
let side = vo / 2
let gain = deriv(vo) / deriv(v(sump) - v(sumn))
let gain_db = db(gain)
meas dc gain_0_db find gain_db when side=0
meas dc gain_p200_db find gain_db when side=0.2
meas dc gain_m200_db find gain_db when side=-0.2
meas dc gain_p300_db find gain_db when side=0.3
meas dc gain_m300_db find gain_db when side=-0.3
meas dc gain_p400_db find gain_db when side=0.4
meas dc gain_m400_db find gain_db when side=-0.4
meas dc gain_p430_db find gain_db when side=0.43
meas dc gain_m430_db find gain_db when side=-0.43
meas dc gain_p450_db find gain_db when side=0.45
meas dc gain_m450_db find gain_db when side=-0.45
meas dc side_max max side
meas dc side_min min side

* HARMONICS AT 1.6 AND 1.68 VPP DIFFERENTIAL
* For an input x cos(theta) into a static transfer of slope g, the n-th harmonic at the output is
* (2/(n pi)) times the integral of g(x) U(n-1)(x/X) sqrt(1 - (x/X)^2) over -X to X, with U the
* Chebyshev polynomials of the second kind. This needs the slope only on the uniform grid of the
* sweep. The slope at zero is taken out of the third harmonic, where it integrates to zero, so
* that the grid's error on the weight does not swamp the result.
let vin = v(amp)
let slope = deriv(vo)
meas dc slope_0 find slope at=0
meas dc slope_max max slope from=-0.09 to=0.09
meas dc slope_min min slope from=-0.09 to=0.09
let slope_spread_pct = 100 * (slope_max - slope_min) / abs(slope_0)

* ngspice falls back to gmin stepping at most points of this sweep, and a sweep of this kind
* once landed on a false operating point. A false point shows as a kink in the slope, so the run
* is failed when the slope spreads by more than 5%.
if slope_spread_pct > 5
  echo "Error: the slope spreads by $&slope_spread_pct % over the sweep, a false operating point"
end
let peak = 0.8 / abs(slope_0)
let u = vin / peak
let weight = sqrt((abs(u) lt 1) * (1 - u^2))
let b1 = 2 / pi * mean(slope * weight) * length(slope) * 0.25m
let peak = peak * 0.8 / abs(b1)
let u = vin / peak
let weight = sqrt((abs(u) lt 1) * (1 - u^2))
let b1 = 2 / pi * mean(slope * weight) * length(slope) * 0.25m
let b3 = 2 / (3 * pi) * mean((slope - slope_0) * (4 * u^2 - 1) * weight) * length(slope) * 0.25m
let out_pp_1600 = 2 * abs(b1)
let hd3_1600_db = db(abs(b3 / b1))
let peak = peak * 0.84 / 0.8
let u = vin / peak
let weight = sqrt((abs(u) lt 1) * (1 - u^2))
let b1 = 2 / pi * mean(slope * weight) * length(slope) * 0.25m
let b3 = 2 / (3 * pi) * mean((slope - slope_0) * (4 * u^2 - 1) * weight) * length(slope) * 0.25m
let out_pp_1680 = 2 * abs(b1)
let hd3_1680_db = db(abs(b3 / b1))

* GAIN AT 1 KHZ AND BANDWIDTH
ac dec 50 100 100meg
let closed = (v(acoutp) - v(acoutn)) / v(diff)
let closed_db = db(closed)
let loop = (v(acoutp) - v(acoutn)) / (v(acsump) - v(acsumn))
meas ac gain_1k_db find closed_db at=1k
let loop_db = db(loop)
meas ac open_1k_db find loop_db at=1k
let edge = gain_1k_db - 3
meas ac bandwidth when closed_db=$&edge fall=last

* FIGURES
let gain_error_1k_db = gain_1k_db - 20
let bandwidth_mhz = bandwidth / 1e6
let gain_300_db = min(dc1.gain_p300_db, dc1.gain_m300_db)
let gain_400_db = min(dc1.gain_p400_db, dc1.gain_m400_db)
let gain_430_db = min(dc1.gain_p430_db, dc1.gain_m430_db)
let gain_450_db = min(dc1.gain_p450_db, dc1.gain_m450_db)
let gain_0_db = dc1.gain_0_db
let slope_spread_pct = dc1.slope_spread_pct
let out_pp_1600 = dc1.out_pp_1600
let hd3_1600_db = dc1.hd3_1600_db
let out_pp_1680 = dc1.out_pp_1680
let hd3_1680_db = dc1.hd3_1680_db
echo "gain_0_db = $&gain_0_db"
echo "gain_300_db = $&gain_300_db"
echo "gain_400_db = $&gain_400_db"
echo "gain_430_db = $&gain_430_db"
echo "gain_450_db = $&gain_450_db"
echo "slope_spread_pct = $&slope_spread_pct"
echo "out_pp_1600 = $&out_pp_1600"
echo "hd3_1600_db = $&hd3_1600_db"
echo "out_pp_1680 = $&out_pp_1680"
echo "hd3_1680_db = $&hd3_1680_db"
echo "gain_1k_db = $&gain_1k_db"
echo "gain_error_1k_db = $&gain_error_1k_db"
echo "open_1k_db = $&open_1k_db"
echo "bandwidth_mhz = $&bandwidth_mhz"
.endc
.end
