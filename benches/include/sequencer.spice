* SEQUENCER
vhp3 hpc3 0 {dvdd * (floor(hp_code/8) - 2*floor(hp_code/16))}
vhp2 hpc2 0 {dvdd * (floor(hp_code/4) - 2*floor(hp_code/8))}
vhp1 hpc1 0 {dvdd * (floor(hp_code/2) - 2*floor(hp_code/4))}
vhp0 hpc0 0 {dvdd * (hp_code - 2*floor(hp_code/2))}
vlp3 lpc3 0 {dvdd * (floor(lp_code/8) - 2*floor(lp_code/16))}
vlp2 lpc2 0 {dvdd * (floor(lp_code/4) - 2*floor(lp_code/8))}
vlp1 lpc1 0 {dvdd * (floor(lp_code/2) - 2*floor(lp_code/4))}
vlp0 lpc0 0 {dvdd * (lp_code - 2*floor(lp_code/2))}
aseq_in [clk en_raw bias_ok hpc3 hpc2 hpc1 hpc0 lpc3 lpc2 lpc1 lpc0]
+ [d_clk d_en d_bias_ok d_hp3 d_hp2 d_hp1 d_hp0 d_lp3 d_lp2 d_lp1 d_lp0] seq_in
* One threshold for both levels: an undefined band between them turns an edge that an analog
* timepoint splits into 1 -> x -> 0, which the sequencer's flops take as two clock edges.
.model seq_in adc_bridge(in_low = {0.5*dvdd} in_high = {0.5*dvdd} rise_delay = 1e-10 fall_delay = 1e-10)
aseq [d_clk d_en d_bias_ok d_hp3 d_hp2 d_hp1 d_hp0 d_lp3 d_lp2 d_lp1 d_lp0]
+ [d_pd d_rst_hp d_rst_lp d_leak_connect d_leak_clear d_ready d_hs3 d_hs2 d_hs1 d_hs0 d_ls3 d_ls2 d_ls1 d_ls0] sequencer
.model sequencer d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/sequencer_cosim.vvp"]
aseq_out [d_pd d_rst_hp d_rst_lp d_leak_connect d_leak_clear d_ready d_hs3 d_hs2 d_hs1 d_hs0 d_ls3 d_ls2 d_ls1 d_ls0]
+ [q_pd q_rst_hp q_rst_lp q_leak_connect q_leak_clear q_ready q_hs3 q_hs2 q_hs1 q_hs0 q_ls3 q_ls2 q_ls1 q_ls0] seq_out
.model seq_out dac_bridge(out_low = 0 out_high = {dvdd} out_undef = 0 t_rise = 1n t_fall = 1n)

* The sequencer's output cells, from the kit, give the analog blocks real edges.
xo_pd q_pd vss vss dvdd dvdd pd sky130_fd_sc_hd__buf_2
xo_rhp q_rst_hp vss vss dvdd dvdd rst_hp sky130_fd_sc_hd__buf_2
xo_rlp q_rst_lp vss vss dvdd dvdd rst_lp sky130_fd_sc_hd__buf_2
xo_leak_connect q_leak_connect vss vss dvdd dvdd leak_connect sky130_fd_sc_hd__buf_2
xo_leak_clear q_leak_clear vss vss dvdd dvdd leak_clear sky130_fd_sc_hd__buf_2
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
