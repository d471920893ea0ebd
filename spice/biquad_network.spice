.subckt biquad_network_branch sum input feedback vcm sample sampleb clamp clampb transfer transferb avdd vss units=1
* One bit of one integrator's branch pair on one side, built from units that each carry their own
* switches and straps, so the switch charge and every parasitic scale with the capacitance switched in.
* The straps are estimated at 1.1 fF a unit on the right plate, 1.0 fF on each left plate, 0.9 fF on
* each sample line and 0.35 fF on each clamp and transfer line.

* CAPACITORS
xinputcap right inputleft sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult={units} m={units} $ one 2 x 2 um unit per weight, bottom plate on the driven side
xfeedbackcap right feedbackleft sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult={units} m={units} $ one 2 x 2 um unit per weight, bottom plate on the driven side

* LEFT PLATES
xinputsamplen inputleft sample input vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a unit for the vcm dead zone at ss, 1.62 V
xinputsamplep inputleft sampleb input avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a unit for the vcm dead zone at ss, 1.62 V
xinputclampn inputleft sampleb vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a unit for the vcm dead zone at ss, 1.62 V
xinputclampp inputleft sample vcm avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a unit for the vcm dead zone at ss, 1.62 V
xfeedbacksamplen feedbackleft sample feedback vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a unit for the vcm dead zone at ss, 1.62 V
xfeedbacksamplep feedbackleft sampleb feedback avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a unit for the vcm dead zone at ss, 1.62 V
xfeedbackclampn feedbackleft sampleb vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a unit for the vcm dead zone at ss, 1.62 V
xfeedbackclampp feedbackleft sample vcm avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a unit for the vcm dead zone at ss, 1.62 V

* RIGHT PLATE
xclampn right clamp vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a unit for the vcm dead zone at ss, 1.62 V
xclampp right clampb vcm avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a unit for the vcm dead zone at ss, 1.62 V
xtransfern right transfer sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a unit for the vcm dead zone at ss, 1.62 V
xtransferp right transferb sum avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a unit for the vcm dead zone at ss, 1.62 V

* MIM BOTTOM PLATES
cbinput inputleft vss {units*0.37f}
cbfeedback feedbackleft vss {units*0.37f}

* WIRE LOADS
cwright right vss {units*1.1f}
cwinputleft inputleft vss {units*1f}
cwfeedbackleft feedbackleft vss {units*1f}
cwsample sample vss {units*0.9f}
cwsampleb sampleb vss {units*0.9f}
cwclamp clamp vss {units*0.35f}
cwclampb clampb vss {units*0.35f}
cwtransfer transfer vss {units*0.35f}
cwtransferb transferb vss {units*0.35f}
.ends biquad_network_branch

.subckt biquad_network_tg a b on onb avdd vss
* Both devices are 1 um wide because narrower ones leave a dead zone of several hundred kilohms around vcm at ss, 1.62 V.
xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum L, 1 um for the vcm dead zone
xp a onb b avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum L, 1 um for the vcm dead zone
.ends biquad_network_tg

.subckt biquad_network vinp vinn s1p s1n v1p v1n s2p s2n v2p v2n vcm rlp rlpb p1 p1b p2 p2b p1e p1eb p2e p2eb lp_sel0 lp_sel1 lp_sel2 lp_sel3 avdd vss

* INTEGRATING CAPACITORS
xbp s1p v1n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124 $ 124 Cu, integrating capacitor for unity internal gain
xbn s1n v1p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124 $ 124 Cu, integrating capacitor for unity internal gain
xdp s2p v2n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124 $ 124 Cu, integrating capacitor for unity internal gain
xdn s2n v2p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124 $ 124 Cu, integrating capacitor for unity internal gain

* RESET SWITCHES
xresetbp s1p v1n rlp rlpb avdd vss biquad_network_tg
xresetbn s1n v1p rlp rlpb avdd vss biquad_network_tg
xresetdp s2p v2n rlp rlpb avdd vss biquad_network_tg
xresetdn s2n v2p rlp rlpb avdd vss biquad_network_tg

* GATING
* sample = Ps late and lp_sel, and its complement returns the left plates to vcm.
* clamp = Ps early or not lp_sel, transfer = Pt early and lp_sel. Each bit's gates are sized with
* its weight, so the switch edges are alike at every code.
xint1samplenand0 p1 lp_sel0 vss vss avdd avdd int1sample0b sky130_fd_sc_hd__nand2_1 $ minimum drive, one unit of the bit's weight
xint1sampleinv0 int1sample0b vss vss avdd avdd int1sample0 sky130_fd_sc_hd__inv_1 $ minimum drive, one unit of the bit's weight
xint1clampnand0 p1eb lp_sel0 vss vss avdd avdd int1clamp0 sky130_fd_sc_hd__nand2_1 $ minimum drive, one unit of the bit's weight
xint1clampinv0 int1clamp0 vss vss avdd avdd int1clamp0b sky130_fd_sc_hd__inv_1 $ minimum drive, one unit of the bit's weight
xint1transfernand0 p2e lp_sel0 vss vss avdd avdd int1transfer0b sky130_fd_sc_hd__nand2_1 $ minimum drive, one unit of the bit's weight
xint1transferinv0 int1transfer0b vss vss avdd avdd int1transfer0 sky130_fd_sc_hd__inv_1 $ minimum drive, one unit of the bit's weight
xint2samplenand0 p2 lp_sel0 vss vss avdd avdd int2sample0b sky130_fd_sc_hd__nand2_1 $ minimum drive, one unit of the bit's weight
xint2sampleinv0 int2sample0b vss vss avdd avdd int2sample0 sky130_fd_sc_hd__inv_1 $ minimum drive, one unit of the bit's weight
xint2clampnand0 p2eb lp_sel0 vss vss avdd avdd int2clamp0 sky130_fd_sc_hd__nand2_1 $ minimum drive, one unit of the bit's weight
xint2clampinv0 int2clamp0 vss vss avdd avdd int2clamp0b sky130_fd_sc_hd__inv_1 $ minimum drive, one unit of the bit's weight
xint2transfernand0 p1e lp_sel0 vss vss avdd avdd int2transfer0b sky130_fd_sc_hd__nand2_1 $ minimum drive, one unit of the bit's weight
xint2transferinv0 int2transfer0b vss vss avdd avdd int2transfer0 sky130_fd_sc_hd__inv_1 $ minimum drive, one unit of the bit's weight

xint1samplenand1 p1 lp_sel1 vss vss avdd avdd int1sample1b sky130_fd_sc_hd__nand2_2 $ drive in proportion to the bit's weight
xint1sampleinv1 int1sample1b vss vss avdd avdd int1sample1 sky130_fd_sc_hd__inv_2 $ drive in proportion to the bit's weight
xint1clampnand1 p1eb lp_sel1 vss vss avdd avdd int1clamp1 sky130_fd_sc_hd__nand2_2 $ drive in proportion to the bit's weight
xint1clampinv1 int1clamp1 vss vss avdd avdd int1clamp1b sky130_fd_sc_hd__inv_2 $ drive in proportion to the bit's weight
xint1transfernand1 p2e lp_sel1 vss vss avdd avdd int1transfer1b sky130_fd_sc_hd__nand2_2 $ drive in proportion to the bit's weight
xint1transferinv1 int1transfer1b vss vss avdd avdd int1transfer1 sky130_fd_sc_hd__inv_2 $ drive in proportion to the bit's weight
xint2samplenand1 p2 lp_sel1 vss vss avdd avdd int2sample1b sky130_fd_sc_hd__nand2_2 $ drive in proportion to the bit's weight
xint2sampleinv1 int2sample1b vss vss avdd avdd int2sample1 sky130_fd_sc_hd__inv_2 $ drive in proportion to the bit's weight
xint2clampnand1 p2eb lp_sel1 vss vss avdd avdd int2clamp1 sky130_fd_sc_hd__nand2_2 $ drive in proportion to the bit's weight
xint2clampinv1 int2clamp1 vss vss avdd avdd int2clamp1b sky130_fd_sc_hd__inv_2 $ drive in proportion to the bit's weight
xint2transfernand1 p1e lp_sel1 vss vss avdd avdd int2transfer1b sky130_fd_sc_hd__nand2_2 $ drive in proportion to the bit's weight
xint2transferinv1 int2transfer1b vss vss avdd avdd int2transfer1 sky130_fd_sc_hd__inv_2 $ drive in proportion to the bit's weight

xint1samplenand2 p1 lp_sel2 vss vss avdd avdd int1sample2b sky130_fd_sc_hd__nand2_4 $ drive in proportion to the bit's weight
xint1sampleinv2 int1sample2b vss vss avdd avdd int1sample2 sky130_fd_sc_hd__inv_4 $ drive in proportion to the bit's weight
xint1clampnand2 p1eb lp_sel2 vss vss avdd avdd int1clamp2 sky130_fd_sc_hd__nand2_4 $ drive in proportion to the bit's weight
xint1clampinv2 int1clamp2 vss vss avdd avdd int1clamp2b sky130_fd_sc_hd__inv_4 $ drive in proportion to the bit's weight
xint1transfernand2 p2e lp_sel2 vss vss avdd avdd int1transfer2b sky130_fd_sc_hd__nand2_4 $ drive in proportion to the bit's weight
xint1transferinv2 int1transfer2b vss vss avdd avdd int1transfer2 sky130_fd_sc_hd__inv_4 $ drive in proportion to the bit's weight
xint2samplenand2 p2 lp_sel2 vss vss avdd avdd int2sample2b sky130_fd_sc_hd__nand2_4 $ drive in proportion to the bit's weight
xint2sampleinv2 int2sample2b vss vss avdd avdd int2sample2 sky130_fd_sc_hd__inv_4 $ drive in proportion to the bit's weight
xint2clampnand2 p2eb lp_sel2 vss vss avdd avdd int2clamp2 sky130_fd_sc_hd__nand2_4 $ drive in proportion to the bit's weight
xint2clampinv2 int2clamp2 vss vss avdd avdd int2clamp2b sky130_fd_sc_hd__inv_4 $ drive in proportion to the bit's weight
xint2transfernand2 p1e lp_sel2 vss vss avdd avdd int2transfer2b sky130_fd_sc_hd__nand2_4 $ drive in proportion to the bit's weight
xint2transferinv2 int2transfer2b vss vss avdd avdd int2transfer2 sky130_fd_sc_hd__inv_4 $ drive in proportion to the bit's weight

xint1samplenand3 p1 lp_sel3 vss vss avdd avdd int1sample3b sky130_fd_sc_hd__nand2_8 $ drive in proportion to the bit's weight
xint1sampleinv3 int1sample3b vss vss avdd avdd int1sample3 sky130_fd_sc_hd__inv_8 $ drive in proportion to the bit's weight
xint1clampnand3 p1eb lp_sel3 vss vss avdd avdd int1clamp3 sky130_fd_sc_hd__nand2_8 $ drive in proportion to the bit's weight
xint1clampinv3 int1clamp3 vss vss avdd avdd int1clamp3b sky130_fd_sc_hd__inv_8 $ drive in proportion to the bit's weight
xint1transfernand3 p2e lp_sel3 vss vss avdd avdd int1transfer3b sky130_fd_sc_hd__nand2_8 $ drive in proportion to the bit's weight
xint1transferinv3 int1transfer3b vss vss avdd avdd int1transfer3 sky130_fd_sc_hd__inv_8 $ drive in proportion to the bit's weight
xint2samplenand3 p2 lp_sel3 vss vss avdd avdd int2sample3b sky130_fd_sc_hd__nand2_8 $ drive in proportion to the bit's weight
xint2sampleinv3 int2sample3b vss vss avdd avdd int2sample3 sky130_fd_sc_hd__inv_8 $ drive in proportion to the bit's weight
xint2clampnand3 p2eb lp_sel3 vss vss avdd avdd int2clamp3 sky130_fd_sc_hd__nand2_8 $ drive in proportion to the bit's weight
xint2clampinv3 int2clamp3 vss vss avdd avdd int2clamp3b sky130_fd_sc_hd__inv_8 $ drive in proportion to the bit's weight
xint2transfernand3 p1e lp_sel3 vss vss avdd avdd int2transfer3b sky130_fd_sc_hd__nand2_8 $ drive in proportion to the bit's weight
xint2transferinv3 int2transfer3b vss vss avdd avdd int2transfer3 sky130_fd_sc_hd__inv_8 $ drive in proportion to the bit's weight

* BRANCH ARRAYS
* Integrator 1 takes G from the input and A from the second integrator's output, 1 Cu for the LSB.
* Integrator 2 takes C from the first integrator's output and F from its own, 2 Cu for the LSB.
xint1p0 s1p vinn v2p vcm int1sample0 int1sample0b int1clamp0 int1clamp0b int1transfer0 int1transfer0b avdd vss biquad_network_branch units=1
xint1p1 s1p vinn v2p vcm int1sample1 int1sample1b int1clamp1 int1clamp1b int1transfer1 int1transfer1b avdd vss biquad_network_branch units=2
xint1p2 s1p vinn v2p vcm int1sample2 int1sample2b int1clamp2 int1clamp2b int1transfer2 int1transfer2b avdd vss biquad_network_branch units=4
xint1p3 s1p vinn v2p vcm int1sample3 int1sample3b int1clamp3 int1clamp3b int1transfer3 int1transfer3b avdd vss biquad_network_branch units=8

xint1n0 s1n vinp v2n vcm int1sample0 int1sample0b int1clamp0 int1clamp0b int1transfer0 int1transfer0b avdd vss biquad_network_branch units=1
xint1n1 s1n vinp v2n vcm int1sample1 int1sample1b int1clamp1 int1clamp1b int1transfer1 int1transfer1b avdd vss biquad_network_branch units=2
xint1n2 s1n vinp v2n vcm int1sample2 int1sample2b int1clamp2 int1clamp2b int1transfer2 int1transfer2b avdd vss biquad_network_branch units=4
xint1n3 s1n vinp v2n vcm int1sample3 int1sample3b int1clamp3 int1clamp3b int1transfer3 int1transfer3b avdd vss biquad_network_branch units=8

xint2p0 s2p v1n v2p vcm int2sample0 int2sample0b int2clamp0 int2clamp0b int2transfer0 int2transfer0b avdd vss biquad_network_branch units=2
xint2p1 s2p v1n v2p vcm int2sample1 int2sample1b int2clamp1 int2clamp1b int2transfer1 int2transfer1b avdd vss biquad_network_branch units=4
xint2p2 s2p v1n v2p vcm int2sample2 int2sample2b int2clamp2 int2clamp2b int2transfer2 int2transfer2b avdd vss biquad_network_branch units=8
xint2p3 s2p v1n v2p vcm int2sample3 int2sample3b int2clamp3 int2clamp3b int2transfer3 int2transfer3b avdd vss biquad_network_branch units=16

xint2n0 s2n v1p v2n vcm int2sample0 int2sample0b int2clamp0 int2clamp0b int2transfer0 int2transfer0b avdd vss biquad_network_branch units=2
xint2n1 s2n v1p v2n vcm int2sample1 int2sample1b int2clamp1 int2clamp1b int2transfer1 int2transfer1b avdd vss biquad_network_branch units=4
xint2n2 s2n v1p v2n vcm int2sample2 int2sample2b int2clamp2 int2clamp2b int2transfer2 int2transfer2b avdd vss biquad_network_branch units=8
xint2n3 s2n v1p v2n vcm int2sample3 int2sample3b int2clamp3 int2clamp3b int2transfer3 int2transfer3b avdd vss biquad_network_branch units=16

* MIM BOTTOM PLATES
cbbp v1n vss 45.9f
cbbn v1p vss 45.9f
cbdp v2n vss 45.9f
cbdn v2p vss 45.9f

* WIRE LOADS
cws1p s1p vss 20f
cws1n s1n vss 20f
cws2p s2p vss 20f
cws2n s2n vss 20f
.ends biquad_network
