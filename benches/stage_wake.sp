clutchband gain stage alone: wake-up with mismatch and the leak equilibria

* The gain stage wakes as in the whole circuit, driven by the bias block, clock_gen and the
* sequencer, and loaded by the biquad's input sampling branches. The record runs far enough into
* RUN to fit the leak equilibrium with the known high-pass exponential.
.param hp_code = 8
.param lp_code = 8
.param t_en = 2u
.param vin_dc = 20m
.param period = {1/345.6k}
.param vincm = 0.9
.param rsource = 10k

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvss vss 0 0
vref vref 0 {vdd/2}
rref vref vcm 1k

* INPUT
vinp srcp 0 {vincm + vin_dc/2}
vinn srcn 0 {vincm - vin_dc/2}
rsp srcp inp {rsource}
rsn srcn inn {rsource}

* CLOCK AND ENABLE
vclocksup clocksup 0 {dvdd}
vclock clock_raw 0 pulse(0 {dvdd} 0 2n 2n {period/2 - 2n} {period})
xclkbuf clock_raw vss vss clocksup clocksup clk sky130_fd_sc_hd__buf_2
ven en_raw 0 pwl(0 0 {t_en} 0 {t_en + 2n} {dvdd})

.include include/sequencer.spice

* DEVICE UNDER TEST
.include ../spice/gain_stage.spice
xbias pd ibn1 ibn2 ibn3 bias_ok avdd vss bias
xclock clk rst_hp rst_lp leak_connect leak_clear p1 p1b p2 p2b p1e p1eb p2e p2eb lk1 lk1b lkh lkhb rhp rhpb rlp rlpb dvdd vss
+ clock_gen
xgain inp inn midp midn vcm ibn1 rhp rhpb lk1 lkh hp_sel0 hp_sel1 hp_sel2 hp_sel3
+ p1 p1b p2 p2b p1e pd avdd vss gain_stage

* BIQUAD LOADS
* The integrators' reference inputs, and the clock and reset lines of the biquad network as
* lumped gate and wire loads.
xref2 ibn2 ibn2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2
xref3 ibn3 ibn3 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2
cl_p1 p1 vss 100f
cl_p1b p1b vss 100f
cl_p2 p2 vss 100f
cl_p2b p2b vss 100f
cl_p1e p1e vss 60f
cl_p1eb p1eb vss 60f
cl_p2e p2e vss 60f
cl_p2eb p2eb vss 60f
cl_rlp rlp vss 40f
cl_rlpb rlpb vss 40f
cl_lk1 lk1 vss 15f
cl_lk1b lk1b vss 15f
cl_lkh lkh vss 15f
cl_lkhb lkhb vss 15f
cl_rhp rhp vss 15f
cl_rhpb rhpb vss 15f
cl_mid midp vss 10f
cl_mid_n midn vss 10f

* The first integrator's G branches sample the stage's output in p1 and return to vcm in p2:
* bit 3 (8 Cu) at codes 8 and 15, bits 0 to 2 (7 Cu) at code 15 alone, each with a switch, bottom
* plate and 1 fF of wiring per unit as in the biquad's slices.
.subckt stage_load_tg a b on onb avdd vss units=1
xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units}
xp a onb b avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units}
.ends stage_load_tg

.subckt stage_load mid vcm p1 sel_high sel_low avdd vss
xnand8 p1 sel_high vss vss avdd avdd take8b sky130_fd_sc_hd__nand2_1
xinv8 take8b vss vss avdd avdd take8 sky130_fd_sc_hd__inv_1
xnand7 p1 sel_low vss vss avdd avdd take7b sky130_fd_sc_hd__nand2_1
xinv7 take7b vss vss avdd avdd take7 sky130_fd_sc_hd__inv_1
xc8 vcm left8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8
xc7 vcm left7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=7 m=7
xs8 left8 mid take8 take8b avdd vss stage_load_tg units=8
xr8 left8 vcm take8b take8 avdd vss stage_load_tg units=8
xs7 left7 mid take7 take7b avdd vss stage_load_tg units=7
xr7 left7 vcm take7b take7 avdd vss stage_load_tg units=7
cb8 left8 vss 11f
cb7 left7 vss 9.6f
.ends stage_load

xloadp midp vcm p1 lp_sel3 lp_sel0 avdd vss stage_load
xloadn midn vcm p1 lp_sel3 lp_sel0 avdd vss stage_load

.save v(clk) v(en_raw) v(rhp) v(leak_connect) v(ready) v(midp) v(midn)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 200n 420u
let clk = v(clk)
let en = v(en_raw)
let rhp = v(rhp)
let leak = v(leak_connect)
let ready = v(ready)
let outp = v(midp)
let outn = v(midn)
wrdata stage_wake.txt clk en rhp leak ready outp outn
.endc
.end
