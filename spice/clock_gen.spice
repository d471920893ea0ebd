.subckt clock_gen_delay in out dvdd vss side=6
xr in rc vss sky130_fd_pr__res_high_po w=0.35 l=320 $ 320 um of high-resistance poly, about 1.8 Mohm, for the guard delay
xc rc vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=1 m=1 $ guard-delay capacitor, with the resistor about 30 ns at tt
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

.subckt clock_gen clk rst_hp rst_lp fast p1 p1b p2 p2b p1e p1eb p2e p2eb lk1 lk1b lk2 lk2b rhp rhpb rlp rlpb dvdd vss

* NON-OVERLAP GENERATOR
* The p1e and p2e gates wait for the other side's late phase to fall and then the guard delay.
* The late phase is the early one held for a further delay on its falling edge.
xclk_n clk vss vss dvdd dvdd clk_n sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only

xp1e_gate clk p2_dly_n vss vss dvdd dvdd p1e_int sky130_fd_sc_hd__and2_1 $ minimum drive, internal logic
xp1e_inv p1e_int vss vss dvdd dvdd p1e_n sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xp1e_dly p1e_int p1e_dly_n dvdd vss clock_gen_delay side=4.5
xp1_gate p1e_n p1e_dly_n vss vss dvdd dvdd p1_int sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xp1_dly p1_int p1_dly_n dvdd vss clock_gen_delay side=6.5

xp2e_gate clk_n p1_dly_n vss vss dvdd dvdd p2e_int sky130_fd_sc_hd__and2_1 $ minimum drive, internal logic
xp2e_inv p2e_int vss vss dvdd dvdd p2e_n sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xp2e_dly p2e_int p2e_dly_n dvdd vss clock_gen_delay side=4.5
xp2_gate p2e_n p2e_dly_n vss vss dvdd dvdd p2_int sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xp2_dly p2_int p2_dly_n dvdd vss clock_gen_delay side=6.5

* RESET AND FAST RE-TIMING
* Latches open while clk is high hold a request that falls after a falling edge until the next rising edge.
xhp_hold rst_hp clk vss vss dvdd dvdd hp_held sky130_fd_sc_hd__dlxtp_1 $ minimum latch, clocked at 345.6 kHz
xhp_or rst_hp hp_held vss vss dvdd dvdd rhp_int sky130_fd_sc_hd__or2_1 $ minimum drive, internal logic
xlp_hold rst_lp clk vss vss dvdd dvdd lp_held sky130_fd_sc_hd__dlxtp_1 $ minimum latch, clocked at 345.6 kHz
xlp_or rst_lp lp_held vss vss dvdd dvdd rlp_int sky130_fd_sc_hd__or2_1 $ minimum drive, internal logic
xfast_hold fast clk vss vss dvdd dvdd fast_int sky130_fd_sc_hd__dlxtp_1 $ minimum latch, clocked at 345.6 kHz

* LEAK COUNTER
* Master latches open in the p1e window and slave latches in the p2e window, so the count moves
* at the start of p2 and no path through the counter can race.
xmaster0 next0 p1e_int vss vss dvdd dvdd held0 sky130_fd_sc_hd__dlxtp_1 $ minimum latch, clocked at 345.6 kHz
xmaster1 next1 p1e_int vss vss dvdd dvdd held1 sky130_fd_sc_hd__dlxtp_1 $ minimum latch, clocked at 345.6 kHz
xmaster2 next2 p1e_int vss vss dvdd dvdd held2 sky130_fd_sc_hd__dlxtp_1 $ minimum latch, clocked at 345.6 kHz
xmaster3 next3 p1e_int vss vss dvdd dvdd held3 sky130_fd_sc_hd__dlxtp_1 $ minimum latch, clocked at 345.6 kHz
xcount0 held0 p2e_int rhpb vss vss dvdd dvdd count0 sky130_fd_sc_hd__dlrtp_1 $ minimum latch, clocked at 345.6 kHz
xcount1 held1 p2e_int rhpb vss vss dvdd dvdd count1 sky130_fd_sc_hd__dlrtp_1 $ minimum latch, clocked at 345.6 kHz
xcount2 held2 p2e_int rhpb vss vss dvdd dvdd count2 sky130_fd_sc_hd__dlrtp_1 $ minimum latch, clocked at 345.6 kHz
xcount3 held3 p2e_int rhpb vss vss dvdd dvdd count3 sky130_fd_sc_hd__dlrtp_1 $ minimum latch, clocked at 345.6 kHz
xnext0 count0 vss vss dvdd dvdd next0 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xnext1 count1 count0 vss vss dvdd dvdd next1 sky130_fd_sc_hd__xor2_1 $ minimum drive, internal logic
xcarry1 count0 count1 vss vss dvdd dvdd carry1 sky130_fd_sc_hd__and2_1 $ minimum drive, internal logic
xnext2 count2 carry1 vss vss dvdd dvdd next2 sky130_fd_sc_hd__xor2_1 $ minimum drive, internal logic
xcarry2 carry1 count2 vss vss dvdd dvdd carry2 sky130_fd_sc_hd__and2_1 $ minimum drive, internal logic
xnext3 count3 carry2 vss vss dvdd dvdd next3 sky130_fd_sc_hd__xor2_1 $ minimum drive, internal logic
xcount_full carry2 count3 vss vss dvdd dvdd count_full sky130_fd_sc_hd__and2_1 $ minimum drive, internal logic

* LEAK PHASES
* lk1_en changes only at the start of p2 or just after a rising clk edge, and lk2_en only inside
* the p1e window, so both are steady through the windows they gate.
xlk1_en count_full fast_int vss vss dvdd dvdd lk1_en sky130_fd_sc_hd__or2_1 $ minimum drive, internal logic
xlk2_en lk1_en p1e_int vss vss dvdd dvdd lk2_en sky130_fd_sc_hd__dlxtp_1 $ minimum latch, clocked at 345.6 kHz
xlk1_gate p1_int lk1_en vss vss dvdd dvdd lk1_int sky130_fd_sc_hd__and2_1 $ minimum drive, internal logic
xlk2_gate p2_int lk2_en vss vss dvdd dvdd lk2_int sky130_fd_sc_hd__and2_1 $ minimum drive, internal logic

* OUTPUT DRIVERS
xp1e_drive p1e_int p1e p1eb dvdd vss clock_gen_drive
xp1_drive p1_int p1 p1b dvdd vss clock_gen_drive
xp2e_drive p2e_int p2e p2eb dvdd vss clock_gen_drive
xp2_drive p2_int p2 p2b dvdd vss clock_gen_drive
xlk1_drive lk1_int lk1 lk1b dvdd vss clock_gen_drive
xlk2_drive lk2_int lk2 lk2b dvdd vss clock_gen_drive
xrhp_drive rhp_int rhp rhpb dvdd vss clock_gen_drive_small
xrlp_drive rlp_int rlp rlpb dvdd vss clock_gen_drive_small

* WIRE LOADS
cw_clk_n clk_n vss 2.5f
cw_p1e_int p1e_int vss 7f
cw_p1e_n p1e_n vss 2f
cw_p1e_dly_n p1e_dly_n vss 1.5f
cw_p1_int p1_int vss 4f
cw_p1_dly_n p1_dly_n vss 1.5f
cw_p2e_int p2e_int vss 6f
cw_p2e_n p2e_n vss 2f
cw_p2e_dly_n p2e_dly_n vss 1.5f
cw_p2_int p2_int vss 4f
cw_p2_dly_n p2_dly_n vss 1.5f
cw_hp_held hp_held vss 2f
cw_lp_held lp_held vss 2f
cw_rhp_int rhp_int vss 2f
cw_rlp_int rlp_int vss 2f
cw_fast_int fast_int vss 2f
cw_count0 count0 vss 3f
cw_count1 count1 vss 3f
cw_count2 count2 vss 2.5f
cw_count3 count3 vss 2f
cw_held0 held0 vss 1.5f
cw_held1 held1 vss 1.5f
cw_held2 held2 vss 1.5f
cw_held3 held3 vss 1.5f
cw_next0 next0 vss 1.5f
cw_next1 next1 vss 1.5f
cw_next2 next2 vss 1.5f
cw_next3 next3 vss 1.5f
cw_carry1 carry1 vss 2.5f
cw_carry2 carry2 vss 2.5f
cw_count_full count_full vss 2f
cw_lk1_en lk1_en vss 3f
cw_lk2_en lk2_en vss 2f
cw_lk1_int lk1_int vss 2.5f
cw_lk2_int lk2_int vss 2.5f

* MIM BOTTOM PLATES
* The delay capacitors have their bottom plates on vss, so they carry no bottom-plate load.
.ends clock_gen
