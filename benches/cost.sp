clutchband simulation cost over the first wake-up, whole circuit

* The wake bench's harness and parameters over its first 80 us, with a fixed asymmetric input
* (20 mV offset, 40 mV tone at 1 kHz from 20 us) so that the differential output is not exactly
* zero in a nominal run. The output is read at four instants 0.35 of a clock after a rising clk
* edge (clocks 10, 17, 24 and 27), where every phase has settled, so that two runs under different
* transient options can be compared sample by sample.
.param hp_code = 8
.param lp_code = 8
.param t_en = 2u
.param vin_dc = 20m
.param avdd_ramp = 0
.param clock_on = 1
.param duty = 1
.param t_tone = 20u
.param t_arm = 257u
.param t_off = 20u
.param tone_amp = 40m

.include include/harness.spice

* TONE
btone tone 0 v = {tone_amp} * (time > {t_tone}) * sin(6.283185307 * 1000 * (time - {t_tone}))

.save v(clk) v(ready) v(outp) v(outn)
.control
option numdgt=10
tran 200n 80u

* OUTPUT AT FIXED INSTANTS
let vdiff = 1000 * (v(outp) - v(outn))
let vcm_out = 500 * (v(outp) + v(outn))
meas tran at_30 find vdiff at=29.9479u
meas tran at_50 find vdiff at=50.2025u
meas tran at_70 find vdiff at=70.4572u
meas tran at_80 find vdiff at=79.1385u
meas tran cm_80 find vcm_out at=79.1385u
meas tran ready_at when v(ready)=0.9 rise=1
let vout_30_mv = at_30
let vout_50_mv = at_50
let vout_70_mv = at_70
let vout_80_mv = at_80
let vcm_80_mv = cm_80
let ready_us = ready_at * 1e6
print vout_30_mv vout_50_mv vout_70_mv vout_80_mv vcm_80_mv ready_us

* SIMULATOR STATISTICS
rusage time trantime tranpoints accept rejected traniter tranloadtime trantrunc transolvetime equations
.endc
.end
