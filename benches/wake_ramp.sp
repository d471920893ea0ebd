clutchband wake-up during an avdd ramp, whole circuit

* avdd ramps from 0 V over 100 us with en high from the start. ready must not rise before the
* output is within 2 mV of its final value, so band_exit_us must not exceed ready_us.
.param hp_code = 8
.param lp_code = 8
.param t_en = 10n
.param vin_dc = 20m
.param avdd_ramp = 100u
.param duty = 0
.param t_arm = 1
.param t_off = 20u
.param clock_on = 1

.include include/harness.spice
vtone tone 0 0

.save v(clk) v(en_raw) v(ready) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 200n 660u
let clk = v(clk)
let en = v(en_raw)
let ready = v(ready)
let outp = v(outp)
let outn = v(outn)
wrdata wake_ramp.txt clk en ready outp outn
.endc
.end
