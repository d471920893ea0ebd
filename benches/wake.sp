clutchband wake-up over a duty cycle and active power, whole circuit

* First wake, RUN with a near-full-scale 1 kHz tone, en falling inside the first leak event after
* t_arm (the tone at 54 to 71 degrees, 0.8 to 0.95 of its peak), the tone removed, and a second
* wake after 20 us off. The final output is fitted over the last 250 us, and each wake is judged
* against it: the first up to the tone's start, the second to the end of the record.
.param hp_code = 8
.param lp_code = 8
.param t_en = 2u
.param vin_dc = 20m
.param avdd_ramp = 0
.param clock_on = 1
.param duty = 1
.param t_tone = 107u
.param t_arm = 257u
.param t_off = 20u
.param tone_amp = 75m

.include include/harness.spice

* TONE
btone tone 0 v = {tone_amp} * (time > {t_tone}) * (v(trip) < 0.5) * sin(6.283185307 * 1000 * (time - {t_tone}))

.save v(clk) v(en_raw) v(ready) v(outp) v(outn) v(xdut.lk1) i(vavdd) i(vdvdd)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 200n 680u
let clk = v(clk)
let en = v(en_raw)
let ready = v(ready)
let outp = v(outp)
let outn = v(outn)
let lk1 = v(xdut.lk1)
let iavdd = i(vavdd)
let idvdd = i(vdvdd)
wrdata wake.txt clk en ready outp outn lk1 iavdd idvdd
.endc
.end
