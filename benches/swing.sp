clutchband internal swing at full output, whole circuit

* A 1 kHz tone sized for 1.6 Vpp differential at the output. The peaks of A1 and A2 per side are read
* over the second half of the record, after the high-pass has settled from the tone's start.
.param hp_code = 8
.param lp_code = 8
.param t_en = 2u
.param vin_dc = 0
.param avdd_ramp = 0
.param duty = 0
.param t_arm = 1
.param t_off = 20u
.param clock_on = 1
.param tone_amp = 82.7m
.param t_tone = {45.5/345.6k + 0.3u}
.param tone_phase = {atan(4)}

.include include/harness.spice

* TONE
venvelope envelope 0 pwl(0 0 {t_tone} 0 {t_tone + 2n} 1)
btone tone 0 v = v(envelope) * {tone_amp} * sin(6.283185307 * 1000 * (time - {t_tone}) + {tone_phase})

.save v(vcm) v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(xdut.xbiquad.v1p) v(xdut.xbiquad.v1n)
.tran 200n 1.2m
.meas tran vcm_mean avg v(vcm) from=200u to=1.2m
.meas tran a2_high max v(xdut.xbiquad.v1p) from=200u to=1.2m
.meas tran a2_low min v(xdut.xbiquad.v1p) from=200u to=1.2m
.meas tran a1_high max v(xdut.midp) from=200u to=1.2m
.meas tran a1_low min v(xdut.midp) from=200u to=1.2m
.meas tran out_high max v(outp) from=200u to=1.2m
.meas tran out_low min v(outp) from=200u to=1.2m
.meas tran out_pp_diff pp par('v(outp) - v(outn)') from=200u to=1.2m
.meas tran a2_peak_v param='max(a2_high - vcm_mean, vcm_mean - a2_low)'
.meas tran a1_peak_v param='max(a1_high - vcm_mean, vcm_mean - a1_low)'
.meas tran out_peak_v param='max(out_high - vcm_mean, vcm_mean - out_low)'
.end
