bias alone: power-down release and supply-ramp start-up

.param ramp=0
.csparam vdd_value={vdd}
* Gear integration, because trapezoidal ringing after the start-up kick shows as a slow drift in the load current.
.option method=gear

vsup avdd 0 pwl(0 {vdd*(1-ramp)} 100u {vdd})
vpd_in pd_in 0 pwl(0 {vdd*(1-ramp)} 5u {vdd*(1-ramp)} 5.1u 0)
xpd_buf pd_in 0 0 avdd avdd pd sky130_fd_sc_hd__buf_2

xdut pd ibn1 ibn2 ibn3 bias_ok avdd 0 bias

* OTA INPUT LOADS
vmeas1 avdd load1 0
vmeas2 avdd load2 0
vmeas3 avdd load3 0
xload1 ibn1 ibn1 load1 avdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xload2 ibn2 ibn2 load2 avdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xload3 ibn3 ibn3 load3 avdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1

* POWER-DOWN RELEASE
tran 10n 45u
meas tran release when v(pd)=$&vdd_value/2 fall=1
meas tran final avg i(vmeas1) from=40u to=45u
meas tran ok_rise when v(bias_ok)=$&vdd_value/2 rise=1
let outside = (abs(i(vmeas1)/final - 1) gt 0.05) * (time gt release)
let start_us = (vecmax(time * outside) - release) * 1e6
let start_us = abs(start_us * (start_us gt 0))
let bias_ok_us = (ok_rise - release) * 1e6
print start_us bias_ok_us

* SUPPLY RAMP WITH PD LOW
alterparam ramp=1
reset
tran 20n 160u
meas tran ramp_final avg i(vmeas1) from=150u to=160u
let outside = (abs(i(vmeas1)/ramp_final - 1) gt 0.05) * (time gt 100u)
let ramp_start_us = (vecmax(time * outside) - 100u) * 1e6
let ramp_start_us = abs(ramp_start_us * (ramp_start_us gt 0))
let iref_ua = ramp_final * 1e6

print ramp_start_us iref_ua
.endc

.end
