* Whole-circuit test harness: supplies, source impedances, sequencer, SAR load.
* Parameters set by the including deck: hp_code lp_code t_en vin_dc clock_on avdd_ramp duty t_arm t_off.
* A .param here would override the deck's own, because the later definition wins.

.param period = {1/345.6k}
.param vincm = 0.9
.param rsource = 10k

* SUPPLIES
* avdd_ramp > 0 ramps avdd from 0 V, as at the recorder's power-up.
vavdd avdd 0 pwl(0 {avdd_ramp > 0 ? 0 : vdd} {max(avdd_ramp, 1n)} {vdd})
vdvdd dvdd 0 {dvdd}
vbench vbench 0 {vdd}
* The recorder's reference buffer, about 1 kohm at the switching edges.
vref vref 0 {vdd/2}
rref vref vcm 1k

* INPUT
* vin_dc is the differential DC offset; tone is added by the deck through node tone.
vinp srcp 0 {vincm + vin_dc/2}
vinn srcn 0 {vincm - vin_dc/2}
btone_p tonep srcp v = {0.5} * v(tone)
btone_n tonen srcn v = {-0.5} * v(tone)
rsp tonep inp {rsource}
rsn tonen inn {rsource}

* CLOCK
* The recorder's clock recovery, powered apart so that its power is not the filter's.
vclocksup clocksup 0 {dvdd}
vclock clock_raw 0 pulse(0 {dvdd*clock_on} 0 2n 2n {period/2 - 2n} {period})
xclkbuf clock_raw vss vss clocksup clocksup clk sky130_fd_sc_hd__buf_2
vvss vss 0 0

* ENABLE
* With duty = 1 the bench runs a duty cycle: en falls at the first leak connect after t_arm, inside
* the leak event, and rises again t_off later. trip and timer are bench state, not circuit nodes.
ven en_first 0 pwl(0 0 {t_en} 0 {t_en + 2n} {dvdd})
btrip 0 trip i = {duty} * ((v(xdut.lk1) > {dvdd/2} && time > {t_arm} && v(trip) < 1) ? 5u : 0)
ctrip trip 0 1p
rtrip trip 0 1t
btimer 0 timer i = v(trip) > 0.5 ? 1u : 0
ctimer timer 0 20p
rtimer timer 0 1t
ben en_raw 0 v = v(en_first) * (v(trip) < 0.5 || v(timer) > {t_off * 0.05meg})

.include sequencer.spice

* DEVICE UNDER TEST
.include ../../spice/clutchband.spice
.include ../../spice/gain_stage.spice
.include ../../spice/biquad.spice
xdut inp inn outp outn vcm clk pd rst_hp rst_lp leak_connect leak_clear hp_sel0 hp_sel1 hp_sel2 hp_sel3
+ lp_sel0 lp_sel1 lp_sel2 lp_sel3 bias_ok avdd dvdd vss clutchband

* SAR LOAD
* Tracks during the low half of one clock in 22 and ends at the rising edge of clk.
* Between tracks the converter leaves its capacitors at vcm, the worst kick for the filter.
vtrack track_raw 0 pulse(0 {vdd} {period/2 + 20n} 2n 2n {period/2 - 24n} {22*period})
vclear clear_raw 0 pulse(0 {vdd} {6*period} 2n 2n {period/2} {22*period})
xtrkbuf track_raw vss vss vbench vbench track sky130_fd_sc_hd__buf_2
xtrkinv track_raw vss vss vbench vbench trackb sky130_fd_sc_hd__inv_2
xclrbuf clear_raw vss vss vbench vbench clear sky130_fd_sc_hd__buf_2
xclrinv clear_raw vss vss vbench vbench clearb sky130_fd_sc_hd__inv_2
xsw_np outp track sarp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsw_pp outp trackb sarp vbench sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsw_nn outn track sarn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsw_pn outn trackb sarn vbench sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcl_np vref clear sarp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcl_pp vref clearb sarp vbench sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcl_nn vref clear sarn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcl_pn vref clearb sarn vbench sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsar_p vref sarp sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mult=1 m=1
xsar_n vref sarn sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mult=1 m=1
