* clutchband OTA loop gain and phase margin, hold-phase networks

.subckt stability_tg a b avdd vss
xn a avdd b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xp a vss b avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends

* SUPPLIES AND PHASE LEVELS
vavdd avdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vhigh high 0 {vdd}

* The summing nodes only see switched capacitors, so 1 Gohm across each
* integrating capacitor stands in for the leak path (about 600 Mohm) to set the
* operating point. The CMFB node likewise gets its DC level from a behavioural
* copy of the switched-capacitor CMFB through 1 Gohm; both are negligible above
* a few kHz, far below every crossover.

* BIAS
* Two copies of the bias block give the five OTAs their reference currents, so each OTA runs at
* the corner's own current (0.40 uA at ss_cold to 0.67 uA at ff_hot) as in the whole circuit.
* Each output mirror loads an OTA's reference diode, as in the macro; the start-up is static, so
* the operating point finds the non-zero state.
vpd pd 0 0
xbiasa pd ibg1 ibg2 ibi1 bias_oka avdd 0 bias
xbiasb pd ibi2 ibi3 spare bias_okb avdd 0 bias
xspare spare spare avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2 $ stands in for an OTA's reference diode on the unused output

* GAIN STAGE, P1 FROZEN
xg1 sg1p sg1n og1p og1n vcm ibg1 high 0 0 high 0 avdd 0 ota
vtg1p ng1p og1p dc 0 ac 1
vtg1n ng1n og1n dc 0 ac 1 180
itg1p 0 ng1p dc 0 ac 0
itg1n 0 ng1n dc 0 ac 0 180
xcing1p sg1p vcm sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1370 m=1370
xcing1n sg1n vcm sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1370 m=1370
xcfg1p sg1n ng1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=137 m=137
xcfg1n sg1p ng1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=137 m=137
rlkg1p sg1n ng1p 1g
rlkg1n sg1p ng1n 1g
csg1p sg1p 0 0.1p
csg1n sg1n 0 0.1p
cbg1p ng1p 0 39f
cbg1n ng1n 0 39f
clg1p ng1p 0 1.2p
clg1n ng1n 0 1.2p
ecmg1 cmg1 0 vol='v(xg1.vbn)+(v(og1p)+v(og1n))/2-v(vcm)'
rcmg1 cmg1 xg1.cmfb 1g
ckg1 xg1.cmfb 0 1e-21

* GAIN STAGE, P2 FROZEN
xg2 sg2p sg2n og2p og2n vcm ibg2 0 high high 0 0 avdd 0 ota
vtg2p ng2p og2p dc 0 ac 1
vtg2n ng2n og2n dc 0 ac 1 180
itg2p 0 ng2p dc 0 ac 0
itg2n 0 ng2n dc 0 ac 0 180
xcing2p sg2p vcm sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1370 m=1370
xcing2n sg2n vcm sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1370 m=1370
xcfg2p sg2n ng2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=137 m=137
xcfg2n sg2p ng2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=137 m=137
rlkg2p sg2n ng2p 1g
rlkg2n sg2p ng2n 1g
csg2p sg2p 0 0.1p
csg2n sg2n 0 0.1p
cbg2p ng2p 0 39f
cbg2n ng2n 0 39f
clg2p ng2p 0 1.2p
clg2n ng2n 0 1.2p
ecmg2 cmg2 0 vol='v(xg2.vbn)+(v(og2p)+v(og2n))/2-v(vcm)'
rcmg2 cmg2 xg2.cmfb 1g
ckg2 xg2.cmfb 0 1e-21

* INTEGRATOR 1, P1 FROZEN
* The C branch samples v1 in p2 only, so in p1 the output carries B, the CMFB and wiring alone.
xi1 si1p si1n oi1p oi1n vcm ibi1 high 0 0 high 0 avdd 0 ota
vti1p ni1p oi1p dc 0 ac 1
vti1n ni1n oi1n dc 0 ac 1 180
iti1p 0 ni1p dc 0 ac 0
iti1n 0 ni1n dc 0 ac 0 180
xbi1p si1n ni1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124
xbi1n si1p ni1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124
rlki1p si1n ni1p 1g
rlki1n si1p ni1n 1g
csi1p si1p 0 0.1p
csi1n si1n 0 0.1p
cbi1p ni1p 0 46f
cbi1n ni1n 0 46f
cwi1p ni1p 0 50f
cwi1n ni1n 0 50f
ecmi1 cmi1 0 vol='v(xi1.vbn)+(v(oi1p)+v(oi1n))/2-v(vcm)'
rcmi1 cmi1 xi1.cmfb 1g
cki1 xi1.cmfb 0 1e-21

* INTEGRATOR 2, P2 FROZEN, SAR IDLE
xi2 si2p si2n oi2p oi2n vcm ibi2 0 high high 0 0 avdd 0 ota
vti2p ni2p oi2p dc 0 ac 1
vti2n ni2n oi2n dc 0 ac 1 180
iti2p 0 ni2p dc 0 ac 0
iti2n 0 ni2n dc 0 ac 0 180
xdi2p si2n ni2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124
xdi2n si2p ni2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124
rlki2p si2n ni2p 1g
rlki2n si2p ni2n 1g
csi2p si2p 0 0.1p
csi2n si2n 0 0.1p
cbi2p ni2p 0 46f
cbi2n ni2n 0 46f
xfi2p fi2p ni2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
xfi2n fi2n ni2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
cbfi2p ni2p 0 6f
cbfi2n ni2n 0 6f
xsfi2p fi2p vcm avdd 0 stability_tg
xsfi2n fi2n vcm avdd 0 stability_tg
cwi2p ni2p 0 50f
cwi2n ni2n 0 50f
ecmi2 cmi2 0 vol='v(xi2.vbn)+(v(oi2p)+v(oi2n))/2-v(vcm)'
rcmi2 cmi2 xi2.cmfb 1g
cki2 xi2.cmfb 0 1e-21

* INTEGRATOR 2, P2 FROZEN, SAR TRACKING
xi3 si3p si3n oi3p oi3n vcm ibi3 0 high high 0 0 avdd 0 ota
vti3p ni3p oi3p dc 0 ac 1
vti3n ni3n oi3n dc 0 ac 1 180
iti3p 0 ni3p dc 0 ac 0
iti3n 0 ni3n dc 0 ac 0 180
xdi3p si3n ni3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124
xdi3n si3p ni3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124
rlki3p si3n ni3p 1g
rlki3n si3p ni3n 1g
csi3p si3p 0 0.1p
csi3n si3n 0 0.1p
cbi3p ni3p 0 46f
cbi3n ni3n 0 46f
xfi3p fi3p ni3p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
xfi3n fi3n ni3n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
cbfi3p ni3p 0 6f
cbfi3n ni3n 0 6f
xsfi3p fi3p vcm avdd 0 stability_tg
xsfi3n fi3n vcm avdd 0 stability_tg
cwi3p ni3p 0 50f
cwi3n ni3n 0 50f
csari3p ni3p 0 2p
csari3n ni3n 0 2p
ecmi3 cmi3 0 vol='v(xi3.vbn)+(v(oi3p)+v(oi3n))/2-v(vcm)'
rcmi3 cmi3 xi3.cmfb 1g
cki3 xi3.cmfb 0 1e-21

.control
set num_threads=1

* BIAS CHECK
op
if v(bias_oka) < 0.8 | v(bias_okb) < 0.8
  echo "Error: a bias block is off at the operating point"
  quit 1
end

* DIFFERENTIAL VOLTAGE AND CURRENT INJECTION
ac dec 40 1k 1g
alter vtg1p acmag=0
alter vtg1n acmag=0
alter itg1p acmag=1
alter itg1n acmag=1
alter vtg2p acmag=0
alter vtg2n acmag=0
alter itg2p acmag=1
alter itg2n acmag=1
alter vti1p acmag=0
alter vti1n acmag=0
alter iti1p acmag=1
alter iti1n acmag=1
alter vti2p acmag=0
alter vti2n acmag=0
alter iti2p acmag=1
alter iti2n acmag=1
alter vti3p acmag=0
alter vti3n acmag=0
alter iti3p acmag=1
alter iti3n acmag=1
ac dec 40 1k 1g

* COMMON-MODE CURRENT INJECTION, CMFB LIVE THEN DEAD
alter itg1n acphase=0
alter itg2n acphase=0
alter iti1n acphase=0
alter iti2n acphase=0
alter iti3n acphase=0
ac dec 40 1k 1g
alter ckg1 1
alter ckg2 1
alter cki1 1
alter cki2 1
alter cki3 1
ac dec 40 1k 1g

* The CMFB loop closes inside the OTA, so it is taken from Blackman's formula,
* comparing the output impedance with the CMFB node live and grounded by 1 F.
let iv1 = (ac1.i(vtg1p) - ac1.i(vtg1n))/2
let vx1 = (ac1.v(ng1p) - ac1.v(ng1n))/2
let iv2 = (ac2.i(vtg1p) - ac2.i(vtg1n))/2
let vx2 = (ac2.v(ng1p) - ac2.v(ng1n))/2
let td = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) + vx1 + iv2))
let dm_db_g1 = db(td)
let dm_ph_g1 = cph(td)*180/pi
let tc = (ac4.v(ng1p) + ac4.v(ng1n))/(ac3.v(ng1p) + ac3.v(ng1n)) - 1
let cm_db_g1 = db(tc)
let cm_ph_g1 = cph(tc)*180/pi
meas ac fdm_g1 when dm_db_g1=0
meas ac pdm_g1 find dm_ph_g1 at=$&fdm_g1
meas ac fcm_g1 when cm_db_g1=0
meas ac pcm_g1 find cm_ph_g1 at=$&fcm_g1
let iv1 = (ac1.i(vtg2p) - ac1.i(vtg2n))/2
let vx1 = (ac1.v(ng2p) - ac1.v(ng2n))/2
let iv2 = (ac2.i(vtg2p) - ac2.i(vtg2n))/2
let vx2 = (ac2.v(ng2p) - ac2.v(ng2n))/2
let td = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) + vx1 + iv2))
let dm_db_g2 = db(td)
let dm_ph_g2 = cph(td)*180/pi
let tc = (ac4.v(ng2p) + ac4.v(ng2n))/(ac3.v(ng2p) + ac3.v(ng2n)) - 1
let cm_db_g2 = db(tc)
let cm_ph_g2 = cph(tc)*180/pi
meas ac fdm_g2 when dm_db_g2=0
meas ac pdm_g2 find dm_ph_g2 at=$&fdm_g2
meas ac fcm_g2 when cm_db_g2=0
meas ac pcm_g2 find cm_ph_g2 at=$&fcm_g2
let iv1 = (ac1.i(vti1p) - ac1.i(vti1n))/2
let vx1 = (ac1.v(ni1p) - ac1.v(ni1n))/2
let iv2 = (ac2.i(vti1p) - ac2.i(vti1n))/2
let vx2 = (ac2.v(ni1p) - ac2.v(ni1n))/2
let td = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) + vx1 + iv2))
let dm_db_i1 = db(td)
let dm_ph_i1 = cph(td)*180/pi
let tc = (ac4.v(ni1p) + ac4.v(ni1n))/(ac3.v(ni1p) + ac3.v(ni1n)) - 1
let cm_db_i1 = db(tc)
let cm_ph_i1 = cph(tc)*180/pi
meas ac fdm_i1 when dm_db_i1=0
meas ac pdm_i1 find dm_ph_i1 at=$&fdm_i1
meas ac fcm_i1 when cm_db_i1=0
meas ac pcm_i1 find cm_ph_i1 at=$&fcm_i1
let iv1 = (ac1.i(vti2p) - ac1.i(vti2n))/2
let vx1 = (ac1.v(ni2p) - ac1.v(ni2n))/2
let iv2 = (ac2.i(vti2p) - ac2.i(vti2n))/2
let vx2 = (ac2.v(ni2p) - ac2.v(ni2n))/2
let td = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) + vx1 + iv2))
let dm_db_i2 = db(td)
let dm_ph_i2 = cph(td)*180/pi
let tc = (ac4.v(ni2p) + ac4.v(ni2n))/(ac3.v(ni2p) + ac3.v(ni2n)) - 1
let cm_db_i2 = db(tc)
let cm_ph_i2 = cph(tc)*180/pi
meas ac fdm_i2 when dm_db_i2=0
meas ac pdm_i2 find dm_ph_i2 at=$&fdm_i2
meas ac fcm_i2 when cm_db_i2=0
meas ac pcm_i2 find cm_ph_i2 at=$&fcm_i2
let iv1 = (ac1.i(vti3p) - ac1.i(vti3n))/2
let vx1 = (ac1.v(ni3p) - ac1.v(ni3n))/2
let iv2 = (ac2.i(vti3p) - ac2.i(vti3n))/2
let vx2 = (ac2.v(ni3p) - ac2.v(ni3n))/2
let td = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) + vx1 + iv2))
let dm_db_i3 = db(td)
let dm_ph_i3 = cph(td)*180/pi
let tc = (ac4.v(ni3p) + ac4.v(ni3n))/(ac3.v(ni3p) + ac3.v(ni3n)) - 1
let cm_db_i3 = db(tc)
let cm_ph_i3 = cph(tc)*180/pi
meas ac fdm_i3 when dm_db_i3=0
meas ac pdm_i3 find dm_ph_i3 at=$&fdm_i3
meas ac fcm_i3 when cm_db_i3=0
meas ac pcm_i3 find cm_ph_i3 at=$&fcm_i3
* PHASE MARGINS
let pm_gain_stage_deg = 180 + min(pdm_g1, pdm_g2)
let pm_integrator1_deg = 180 + pdm_i1
let pm_integrator2_deg = 180 + min(pdm_i2, pdm_i3)
let pm_common_mode_deg = 180 + min(min(min(pcm_g1, pcm_g2), pcm_i1), min(pcm_i2, pcm_i3))
echo "pm_gain_stage_deg = $&pm_gain_stage_deg"
echo "pm_integrator1_deg = $&pm_integrator1_deg"
echo "pm_integrator2_deg = $&pm_integrator2_deg"
echo "pm_common_mode_deg = $&pm_common_mode_deg"
.endc

.end
