clutchband wake-up with mismatch and no tone, whole circuit

* The wake-up alone, for the mismatch runs at the corners and at other codes that CI does not
* make. The record and the final value's fit over its last 350 us are those of the mismatch bench
* before its tone, with the 637 us leak exponential of code 8. At other codes that exponential is
* only a shape for a residue, which a wake settled at ready does not have.
.param hp_code = 8
.param lp_code = 8
.param t_en = 2u
.param vin_dc = 20m
.param avdd_ramp = 0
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
tran 200n 600u
let clk = v(clk)
let en = v(en_raw)
let ready = v(ready)
let outp = v(outp)
let outn = v(outn)
wrdata wake_mismatch.txt clk en ready outp outn
.endc
.end
