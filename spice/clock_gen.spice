.subckt clock_gen_delay in out dvdd vss side=6 length=320
xr in rc vss sky130_fd_pr__res_high_po w=0.35 l={length} $ high-resistance poly, 0.3 Mohm at 320 um, for the guard delay
xc rc vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=1 m=1 $ guard-delay capacitor, with the 320 um resistor about 50 ns of non-overlap at tt
xn out rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long L, limits crossbar current on the slow ramp
xp out rc dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long L, limits crossbar current on the slow ramp

* WIRE LOADS
cw_rc rc vss 4f
cw_out out vss 2f
.ends clock_gen_delay

.subckt clock_gen_drive in out out_b dvdd vss
xsharp in vss vss dvdd dvdd in_b sky130_fd_sc_hd__inv_1 $ minimum drive, sharpens the edge ahead of the output pair
xinv in_b vss vss dvdd dvdd out sky130_fd_sc_hd__inv_2 $ drives about 0.1 pF of switch gates in a few ns
xbuf in_b vss vss dvdd dvdd out_b sky130_fd_sc_hd__buf_2 $ drives about 0.1 pF of switch gates in a few ns

* WIRE LOADS
cw_in_b in_b vss 4f
.ends clock_gen_drive

.subckt clock_gen_drive_small in out out_b dvdd vss
xbuf in vss vss dvdd dvdd out sky130_fd_sc_hd__buf_2 $ drives about 0.1 pF of switch gates in a few ns
xinv in vss vss dvdd dvdd out_b sky130_fd_sc_hd__inv_2 $ drives about 0.1 pF of switch gates in a few ns
.ends clock_gen_drive_small

.subckt clock_gen clk rst_hp rst_lp leak_connect leak_clear p1 p1b p2 p2b p1e p1eb p2e p2eb lk1 lk1b lkh lkhb rhp rhpb rlp rlpb dvdd vss

* NON-OVERLAP GENERATOR
* The p1e and p2e gates wait for the other side's late phase to fall and then the guard delay.
* The late phase is the early one held for a further delay on its falling edge.
xclk_n clk vss vss dvdd dvdd clk_n sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only

xp1e_gate clk p2_dly_n vss vss dvdd dvdd p1e_int sky130_fd_sc_hd__and2_1 $ minimum drive, internal logic
xp1e_inv p1e_int vss vss dvdd dvdd p1e_n sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xp1e_dly p1e_int p1e_dly_n dvdd vss clock_gen_delay side=2 length=80 $ p1e falls 10 ns before p1 at tt, 7 ns at ff_hot
xp1_gate p1e_n p1e_dly_n vss vss dvdd dvdd p1_int sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xp1_dly p1_int p1_dly_n dvdd vss clock_gen_delay side=6.5

xp2e_gate clk_n p1_dly_n vss vss dvdd dvdd p2e_int sky130_fd_sc_hd__and2_1 $ minimum drive, internal logic
xp2e_inv p2e_int vss vss dvdd dvdd p2e_n sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xp2e_dly p2e_int p2e_dly_n dvdd vss clock_gen_delay side=2 length=80 $ p2e falls 10 ns before p2 at tt, 7 ns at ff_hot
xp2_gate p2e_n p2e_dly_n vss vss dvdd dvdd p2_int sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xp2_dly p2_int p2_dly_n dvdd vss clock_gen_delay side=6.5

* LEAK PHASES
* The sequencer moves leak_connect at the rising clk edge and leak_clear at the falling one, each
* well ahead of the phase it gates and long after that phase has ended, so no latch is needed here.
* lkh holds the leak units on their outputs: in p2 of a leak event and in every clock without one.
* It falls with leak_connect, ahead of p2's fall and the guard delay, so it is low before p1e rises.
xlk1_gate p1_int leak_connect vss vss dvdd dvdd lk1_int sky130_fd_sc_hd__and2_1 $ minimum drive, internal logic
xlk2_gate p2_int leak_clear vss vss dvdd dvdd lk2_int sky130_fd_sc_hd__and2_1 $ minimum drive, internal logic
xlkh_gate lk2_int leak_connect vss vss dvdd dvdd lkh_int sky130_fd_sc_hd__or2b_1 $ minimum drive, internal logic

* OUTPUT DRIVERS
xp1e_drive p1e_int p1e p1eb dvdd vss clock_gen_drive
xp1_drive p1_int p1 p1b dvdd vss clock_gen_drive
xp2e_drive p2e_int p2e p2eb dvdd vss clock_gen_drive
xp2_drive p2_int p2 p2b dvdd vss clock_gen_drive
xlk1_drive lk1_int lk1 lk1b dvdd vss clock_gen_drive
xlkh_drive lkh_int lkh lkhb dvdd vss clock_gen_drive
xrhp_drive rst_hp rhp rhpb dvdd vss clock_gen_drive_small
xrlp_drive rst_lp rlp rlpb dvdd vss clock_gen_drive_small

* WIRE LOADS
cw_clk_n clk_n vss 2.5f
cw_p1e_int p1e_int vss 2f
cw_p1e_n p1e_n vss 2f
cw_p1e_dly_n p1e_dly_n vss 1.5f
cw_p1_int p1_int vss 4f
cw_p1_dly_n p1_dly_n vss 1.5f
cw_p2e_int p2e_int vss 2f
cw_p2e_n p2e_n vss 2f
cw_p2e_dly_n p2e_dly_n vss 1.5f
cw_p2_int p2_int vss 4f
cw_p2_dly_n p2_dly_n vss 1.5f
cw_lk1_int lk1_int vss 2.5f
cw_lk2_int lk2_int vss 1.5f
cw_lkh_int lkh_int vss 2.5f

* MIM BOTTOM PLATES
* The delay capacitors have their bottom plates on vss, so they carry no bottom-plate load.
.ends clock_gen
