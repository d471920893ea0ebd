clutchband first integrator settling after one large transfer

* Integrator 1 at lp code 15, the smallest feedback factor: G and A give 15 Cu each per side on
* the summing node against B = 124 Cu. The clock phases, the inputs and the next stage's virtual
* ground are ideal bench sources outside the blocks.

.param period = {1/345.6k}
.param guard = 40n
.param late = 10n
.param step_side = 0.78
.param stretch_on = 0
.param t_release = {8*period}
.param t_step = {8.75*period}

* The transfer phase under test is p2e of clock 9. With stretch_on = 1 the phases are held in p2
* from the middle of that phase for four more clocks, which gives its final value.
.param t_hold_from = {9.75*period}
.param t_hold_to = {13.75*period}

.subckt settling_tg a b on onb avdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the biquad's array switch
xp a onb b avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the biquad's array switch
.ends settling_tg

.subckt settling_int1_bit input feedback sum vcm sample sampleb clamp clampb transfer transferb avdd vss weight=1
xg right gleft sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult={weight} m={weight} $ G array bit, 1 Cu LSB
xa right aleft sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult={weight} m={weight} $ A array bit, 1 Cu LSB
xswg gleft input sample sampleb avdd vss settling_tg
xclg gleft vcm sampleb sample avdd vss settling_tg
xswa aleft feedback sample sampleb avdd vss settling_tg
xcla aleft vcm sampleb sample avdd vss settling_tg
xclright right vcm clamp clampb avdd vss settling_tg
xswright right sum transfer transferb avdd vss settling_tg
cbg gleft vss {0.37f*weight}
cba aleft vss {0.37f*weight}
cwg gleft vss 5.5f
cwa aleft vss 5.5f
cwright right vss 6f
.ends settling_int1_bit

.subckt settling_int2_bit input sum vcm sample sampleb clamp clampb transfer transferb avdd vss weight=2
xc right cleft sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult={weight} m={weight} $ C array bit, 2 Cu LSB
xswc cleft input sample sampleb avdd vss settling_tg
xclc cleft vcm sampleb sample avdd vss settling_tg
xclright right vcm clamp clampb avdd vss settling_tg
xswright right sum transfer transferb avdd vss settling_tg
cbc cleft vss {0.37f*weight}
cwc cleft vss 5.5f
cwright right vss 6f
.ends settling_int2_bit

* Tolerances tighter than the defaults, because the figure is a fraction of a millivolt on a node
* near 0.9 V. At tt a run at reltol 1e-5 and chgtol 1e-17 moves the settling time by 2 ns.
.options reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-16 bypass=0

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vvss vss 0 0
vref vref 0 {vdd/2}
rref vref vcm 1k
ibias ibias 0 0.5u $ into the OTA's own PMOS reference diode

* PHASES
* Late phases fall 10 ns after the early ones, and each phase rises 40 ns after the other side's
* early phase falls.
vp1e p1e_raw 0 pulse(0 {vdd} {guard} 2n 2n {period/2 - guard - 2n} {period})
vp1 p1_raw 0 pulse(0 {vdd} {guard} 2n 2n {period/2 - guard - 2n + late} {period})
vp2e p2e_raw 0 pulse(0 {vdd} {period/2 + guard} 2n 2n {period/2 - guard - 2n} {period})
vp2 p2_raw 0 pulse(0 {vdd} {period/2 + guard} 2n 2n {period/2 - guard - 2n + late} {period})
vstretch stretch 0 pwl(0 0 {t_hold_from} 0 {t_hold_from + 2n} {stretch_on*vdd} {t_hold_to} {stretch_on*vdd} {t_hold_to + 2n} 0)
bp1e p1e 0 v = min(v(p1e_raw), {vdd} - v(stretch))
bp1 p1 0 v = min(v(p1_raw), {vdd} - v(stretch))
bp2e p2e 0 v = max(v(p2e_raw), v(stretch))
bp2 p2 0 v = max(v(p2_raw), v(stretch))
bp1eb p1eb 0 v = {vdd} - v(p1e)
bp1b p1b 0 v = {vdd} - v(p1)
bp2eb p2eb 0 v = {vdd} - v(p2e)
bp2b p2b 0 v = {vdd} - v(p2)
vrlp rlp 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 2n} 0)
vrlpb rlpb 0 pwl(0 0 {t_release} 0 {t_release + 2n} {vdd})

* INPUTS
* A1's output on G and A3's output on A, stepped while the sampling switches are open so that
* both branches add charge of the same sign.
vinp inp_src 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 + step_side})
vinn inn_src 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 - step_side})
v2p v2p_src 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 - step_side})
v2n v2n_src 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 10n} {vdd/2 + step_side})
rinp inp_src inp 1k
rinn inn_src inn 1k
r2p v2p_src v2p 1k
r2n v2n_src v2n 1k

* INTEGRATOR 1
xa2 s1p s1n v1p v1n vcm ibias p1 p1b p2 p2b vss avdd vss ota
xbp s1p v1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124
xbn s1n v1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124
cbbp v1n vss 45.9f
cbbn v1p vss 45.9f
xresetp s1p v1n rlp rlpb avdd vss settling_tg
xresetn s1n v1p rlp rlpb avdd vss settling_tg
* Estimated summing-node parasitic, switches and wiring
csump s1p vss 0.1p
csumn s1n vss 0.1p

xint1p0 inn v2p s1p vcm p1 p1b p1e p1eb p2e p2eb avdd vss settling_int1_bit weight=1
xint1p1 inn v2p s1p vcm p1 p1b p1e p1eb p2e p2eb avdd vss settling_int1_bit weight=2
xint1p2 inn v2p s1p vcm p1 p1b p1e p1eb p2e p2eb avdd vss settling_int1_bit weight=4
xint1p3 inn v2p s1p vcm p1 p1b p1e p1eb p2e p2eb avdd vss settling_int1_bit weight=8
xint1n0 inp v2n s1n vcm p1 p1b p1e p1eb p2e p2eb avdd vss settling_int1_bit weight=1
xint1n1 inp v2n s1n vcm p1 p1b p1e p1eb p2e p2eb avdd vss settling_int1_bit weight=2
xint1n2 inp v2n s1n vcm p1 p1b p1e p1eb p2e p2eb avdd vss settling_int1_bit weight=4
xint1n3 inp v2n s1n vcm p1 p1b p1e p1eb p2e p2eb avdd vss settling_int1_bit weight=8

* NEXT STAGE, C ARRAY AT CODE 15
* C samples v1 in p2 and holds its right plate at vcm in p2e. The right plate goes to A3's
* summing node in p1e, which is taken as vref here.
xint2p0 v1n vref vcm p2 p2b p2e p2eb p1e p1eb avdd vss settling_int2_bit weight=2
xint2p1 v1n vref vcm p2 p2b p2e p2eb p1e p1eb avdd vss settling_int2_bit weight=4
xint2p2 v1n vref vcm p2 p2b p2e p2eb p1e p1eb avdd vss settling_int2_bit weight=8
xint2p3 v1n vref vcm p2 p2b p2e p2eb p1e p1eb avdd vss settling_int2_bit weight=16
xint2n0 v1p vref vcm p2 p2b p2e p2eb p1e p1eb avdd vss settling_int2_bit weight=2
xint2n1 v1p vref vcm p2 p2b p2e p2eb p1e p1eb avdd vss settling_int2_bit weight=4
xint2n2 v1p vref vcm p2 p2b p2e p2eb p1e p1eb avdd vss settling_int2_bit weight=8
xint2n3 v1p vref vcm p2 p2b p2e p2eb p1e p1eb avdd vss settling_int2_bit weight=16

.control
set num_threads=1
let per = 1 / 345.6e3
let t_before = 9.5 * per + 39e-9
let t_start = 9.5 * per + 41e-9
let t_end = 10 * per - 1e-9
let t_hold = 10.5 * per - 1e-9
let t_final = 13.7 * per
let t_stop = 10.6 * per
let t_stop_held = 13.8 * per

* PHASE OF NORMAL LENGTH
save v(v1p) v(v1n)
tran 1n $&t_stop 0 5n
let v1d = v(v1p) - v(v1n)
meas tran v_initial find v1d at=$&t_before
meas tran v_end find v1d at=$&t_end
meas tran v_hold find v1d at=$&t_hold

* PHASE HELD FOR FOUR MORE CLOCKS
alterparam stretch_on = 1
reset
save v(v1p) v(v1n)
tran 1n $&t_stop_held 0 5n
let v1d = v(v1p) - v(v1n)
meas tran v_final find v1d at=$&t_final
meas tran v_end_held find v1d at=$&t_end

* SETTLING
let step_v = v_final - tran1.v_initial
let err = abs(v1d - v_final)
let limit = 1e-3 * abs(step_v)
let limit_1pct = 1e-2 * abs(step_v)
meas tran t_settle when err=$&limit cross=last from=$&t_start to=$&t_final
meas tran t_settle_1pct when err=$&limit_1pct cross=last from=$&t_start to=$&t_final
let settle_error_pct = 100 * abs(tran1.v_end - v_final) / abs(step_v)
let settle_time_us = 1e6 * (t_settle - t_start)
let hold_error_pct = 100 * abs(tran1.v_end - tran1.v_hold) / abs(step_v)
let tau_ns = 1e9 * (t_settle - t_settle_1pct) / 2.302585
let held_match_uv = 1e6 * abs(v_end_held - tran1.v_end)
let settle_error_uv = 1e6 * abs(tran1.v_end - v_final)
echo "step_v = $&step_v"
echo "settle_error_pct = $&settle_error_pct"
echo "settle_error_uv = $&settle_error_uv"
echo "settle_time_us = $&settle_time_us"
echo "hold_error_pct = $&hold_error_pct"
echo "tau_ns = $&tau_ns"
echo "held_match_uv = $&held_match_uv"
.endc
.end
