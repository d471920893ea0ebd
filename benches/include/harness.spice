* Whole-circuit test harness: supplies, source impedances, sequencer, SAR load.
* Parameters set by the including deck: hp_code lp_code t_en vin_dc clock_on avdd_ramp.

.param period = {1/345.6k}
.param vincm = 0.9
.param rsource = 10k

* SUPPLIES
* avdd_ramp > 0 ramps avdd from 0 V, as at the recorder's power-up.
vavdd avdd 0 pwl(0 {avdd_ramp > 0 ? 0 : vdd} {max(avdd_ramp, 1n)} {vdd})
vdvdd dvdd 0 {vdd}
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
vclock clock_raw 0 pulse(0 {vdd*clock_on} 0 2n 2n {period/2 - 2n} {period})
xclkbuf clock_raw vss vss vbench vbench clk sky130_fd_sc_hd__buf_2
vvss vss 0 0

* SEQUENCER
ven en_raw 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
vhp3 hpc3 0 {vdd * (floor(hp_code/8) - 2*floor(hp_code/16))}
vhp2 hpc2 0 {vdd * (floor(hp_code/4) - 2*floor(hp_code/8))}
vhp1 hpc1 0 {vdd * (floor(hp_code/2) - 2*floor(hp_code/4))}
vhp0 hpc0 0 {vdd * (hp_code - 2*floor(hp_code/2))}
vlp3 lpc3 0 {vdd * (floor(lp_code/8) - 2*floor(lp_code/16))}
vlp2 lpc2 0 {vdd * (floor(lp_code/4) - 2*floor(lp_code/8))}
vlp1 lpc1 0 {vdd * (floor(lp_code/2) - 2*floor(lp_code/4))}
vlp0 lpc0 0 {vdd * (lp_code - 2*floor(lp_code/2))}
aseq_in [clk en_raw bias_ok hpc3 hpc2 hpc1 hpc0 lpc3 lpc2 lpc1 lpc0]
+ [d_clk d_en d_bias_ok d_hp3 d_hp2 d_hp1 d_hp0 d_lp3 d_lp2 d_lp1 d_lp0] seq_in
.model seq_in adc_bridge(in_low = {0.3*vdd} in_high = {0.7*vdd} rise_delay = 1e-10 fall_delay = 1e-10)
aseq [d_clk d_en d_bias_ok d_hp3 d_hp2 d_hp1 d_hp0 d_lp3 d_lp2 d_lp1 d_lp0]
+ [d_pd d_rst_hp d_rst_lp d_fast d_ready d_hs3 d_hs2 d_hs1 d_hs0 d_ls3 d_ls2 d_ls1 d_ls0] sequencer
.model sequencer d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/sequencer_cosim.vvp"]
aseq_out [d_pd d_rst_hp d_rst_lp d_fast d_ready d_hs3 d_hs2 d_hs1 d_hs0 d_ls3 d_ls2 d_ls1 d_ls0]
+ [q_pd q_rst_hp q_rst_lp q_fast q_ready q_hs3 q_hs2 q_hs1 q_hs0 q_ls3 q_ls2 q_ls1 q_ls0] seq_out
.model seq_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = 0 t_rise = 1n t_fall = 1n)

* The sequencer's output cells, from the kit, give the analog blocks real edges.
xo_pd q_pd vss vss dvdd dvdd pd sky130_fd_sc_hd__buf_2
xo_rhp q_rst_hp vss vss dvdd dvdd rst_hp sky130_fd_sc_hd__buf_2
xo_rlp q_rst_lp vss vss dvdd dvdd rst_lp sky130_fd_sc_hd__buf_2
xo_fast q_fast vss vss dvdd dvdd fast sky130_fd_sc_hd__buf_2
xo_ready q_ready vss vss dvdd dvdd ready sky130_fd_sc_hd__buf_2
xo_hs3 q_hs3 vss vss dvdd dvdd hp_sel3 sky130_fd_sc_hd__buf_2
xo_hs2 q_hs2 vss vss dvdd dvdd hp_sel2 sky130_fd_sc_hd__buf_2
xo_hs1 q_hs1 vss vss dvdd dvdd hp_sel1 sky130_fd_sc_hd__buf_2
xo_hs0 q_hs0 vss vss dvdd dvdd hp_sel0 sky130_fd_sc_hd__buf_2
xo_ls3 q_ls3 vss vss dvdd dvdd lp_sel3 sky130_fd_sc_hd__buf_2
xo_ls2 q_ls2 vss vss dvdd dvdd lp_sel2 sky130_fd_sc_hd__buf_2
xo_ls1 q_ls1 vss vss dvdd dvdd lp_sel1 sky130_fd_sc_hd__buf_2
xo_ls0 q_ls0 vss vss dvdd dvdd lp_sel0 sky130_fd_sc_hd__buf_2
cready ready vss 5f

* DEVICE UNDER TEST
.include ../../spice/clutchband.spice
.include ../../spice/gain_stage.spice
.include ../../spice/biquad.spice
xdut inp inn outp outn vcm clk pd rst_hp rst_lp fast hp_sel0 hp_sel1 hp_sel2 hp_sel3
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
