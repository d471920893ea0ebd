clutchband gain at 1 kHz, whole circuit

* The tone starts after ready, early in p2, at the phase that leaves the high-pass no transient
* (tan(phase) = f/f_hp at code 8). The fit spans half a cycle from 200 us later, once the low-pass
* has settled from the tone's first step (4.4 of its 45 us time constants): a sine, a cosine and an
* offset of known frequency are fitted exactly over half a cycle, and the half cycle saves a third of
* the record (doc/analysis.rst, gain fit window). The input is read at the source, ahead of the
* 10 kohm, where the switching kicks through Cin do not reach it.
.param hp_code = 8
.param lp_code = 8
.param t_en = 2u
.param vin_dc = 0
.param avdd_ramp = 0
.param duty = 0
.param t_arm = 1
.param t_off = 20u
.param clock_on = 1
.param tone_amp = 40m
.param t_tone = {31.5/345.6k + 0.3u}
.param tone_phase = {atan(4)}

.include include/harness.spice

* TONE
venvelope envelope 0 pwl(0 0 {t_tone} 0 {t_tone + 2n} 1)
btone tone 0 v = v(envelope) * {tone_amp} * sin(6.283185307 * 1000 * (time - {t_tone}) + {tone_phase})

.save v(clk) v(tonep) v(tonen) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 200n 800u
let clk = v(clk)
let srcp = v(tonep)
let srcn = v(tonen)
let outp = v(outp)
let outn = v(outn)
wrdata gain.txt clk srcp srcn outp outn
.endc
.end
