clutchband wake-up and gain with mismatch, whole circuit

* One transient serves both figures. The input carries its 20 mV offset from the start. The wake-up
* is read from the 600 us before the tone, against the final value fitted over its last 350 us as an
* offset and the leak exponential (measure.py wake, --stop at the tone). The fit must start after
* the biquad's own 45 us tail has gone: a window from 100 us took that tail for the start of a slow
* residue and read samples that settle at ready as waking at 99 to 296 us. The tone then starts in
* p2 at the high-pass's transient-free phase, and a half-cycle fit from 200 us later gives the gain.
.param hp_code = 8
.param lp_code = 8
.param t_en = 2u
.param vin_dc = 20m
.param avdd_ramp = 0
.param duty = 0
.param t_arm = 1
.param t_off = 20u
.param clock_on = 1
.param tone_amp = 40m
.param t_tone = {207.5/345.6k + 0.3u}
.param tone_phase = {atan(4)}

.include include/harness.spice

* TONE
venvelope envelope 0 pwl(0 0 {t_tone} 0 {t_tone + 2n} 1)
btone tone 0 v = v(envelope) * {tone_amp} * sin(6.283185307 * 1000 * (time - {t_tone}) + {tone_phase})

.save v(clk) v(en_raw) v(ready) v(tonep) v(tonen) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 200n 1.31m
let clk = v(clk)
let en = v(en_raw)
let ready = v(ready)
let srcp = v(tonep)
let srcn = v(tonen)
let outp = v(outp)
let outn = v(outn)
wrdata mismatch.txt clk en ready srcp srcn outp outn
.endc
.end
