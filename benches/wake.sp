clutchband wake-up and active power, whole circuit

* The record runs long enough for three settling windows, one leak period each, 100 us apart,
* from which the final output is extrapolated.
.param hp_code = 8
.param lp_code = 8
.param t_en = 2u
.param vin_dc = 20m
.param avdd_ramp = 0
.param clock_on = 1

.include include/harness.spice
vtone tone 0 0

.save v(clk) v(en_raw) v(ready) v(outp) v(outn) i(vavdd) i(vdvdd)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 200n 560u
let clk = v(clk)
let en = v(en_raw)
let ready = v(ready)
let outp = v(outp)
let outn = v(outn)
let iavdd = i(vavdd)
let idvdd = i(vdvdd)
wrdata wake.txt clk en ready outp outn iavdd idvdd
.endc
.end
