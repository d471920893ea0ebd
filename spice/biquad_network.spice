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
* sample = Ps late and lp_sel, and its complement returns the left plate to vcm
* clamp = Ps early or not lp_sel, transfer = Pt early and lp_sel
xint1samplenand0 p1 lp_sel0 vss vss avdd avdd int1sample0b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint1sampleinv0 int1sample0b vss vss avdd avdd int1sample0 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint1clampnand0 p1eb lp_sel0 vss vss avdd avdd int1clamp0 sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint1clampinv0 int1clamp0 vss vss avdd avdd int1clamp0b sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint1transfernand0 p2e lp_sel0 vss vss avdd avdd int1transfer0b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint1transferinv0 int1transfer0b vss vss avdd avdd int1transfer0 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint2samplenand0 p2 lp_sel0 vss vss avdd avdd int2sample0b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint2sampleinv0 int2sample0b vss vss avdd avdd int2sample0 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint2clampnand0 p2eb lp_sel0 vss vss avdd avdd int2clamp0 sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint2clampinv0 int2clamp0 vss vss avdd avdd int2clamp0b sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint2transfernand0 p1e lp_sel0 vss vss avdd avdd int2transfer0b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint2transferinv0 int2transfer0b vss vss avdd avdd int2transfer0 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only

xint1samplenand1 p1 lp_sel1 vss vss avdd avdd int1sample1b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint1sampleinv1 int1sample1b vss vss avdd avdd int1sample1 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint1clampnand1 p1eb lp_sel1 vss vss avdd avdd int1clamp1 sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint1clampinv1 int1clamp1 vss vss avdd avdd int1clamp1b sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint1transfernand1 p2e lp_sel1 vss vss avdd avdd int1transfer1b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint1transferinv1 int1transfer1b vss vss avdd avdd int1transfer1 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint2samplenand1 p2 lp_sel1 vss vss avdd avdd int2sample1b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint2sampleinv1 int2sample1b vss vss avdd avdd int2sample1 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint2clampnand1 p2eb lp_sel1 vss vss avdd avdd int2clamp1 sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint2clampinv1 int2clamp1 vss vss avdd avdd int2clamp1b sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint2transfernand1 p1e lp_sel1 vss vss avdd avdd int2transfer1b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint2transferinv1 int2transfer1b vss vss avdd avdd int2transfer1 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only

xint1samplenand2 p1 lp_sel2 vss vss avdd avdd int1sample2b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint1sampleinv2 int1sample2b vss vss avdd avdd int1sample2 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint1clampnand2 p1eb lp_sel2 vss vss avdd avdd int1clamp2 sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint1clampinv2 int1clamp2 vss vss avdd avdd int1clamp2b sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint1transfernand2 p2e lp_sel2 vss vss avdd avdd int1transfer2b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint1transferinv2 int1transfer2b vss vss avdd avdd int1transfer2 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint2samplenand2 p2 lp_sel2 vss vss avdd avdd int2sample2b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint2sampleinv2 int2sample2b vss vss avdd avdd int2sample2 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint2clampnand2 p2eb lp_sel2 vss vss avdd avdd int2clamp2 sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint2clampinv2 int2clamp2 vss vss avdd avdd int2clamp2b sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint2transfernand2 p1e lp_sel2 vss vss avdd avdd int2transfer2b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint2transferinv2 int2transfer2b vss vss avdd avdd int2transfer2 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only

xint1samplenand3 p1 lp_sel3 vss vss avdd avdd int1sample3b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint1sampleinv3 int1sample3b vss vss avdd avdd int1sample3 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint1clampnand3 p1eb lp_sel3 vss vss avdd avdd int1clamp3 sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint1clampinv3 int1clamp3 vss vss avdd avdd int1clamp3b sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint1transfernand3 p2e lp_sel3 vss vss avdd avdd int1transfer3b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint1transferinv3 int1transfer3b vss vss avdd avdd int1transfer3 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint2samplenand3 p2 lp_sel3 vss vss avdd avdd int2sample3b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint2sampleinv3 int2sample3b vss vss avdd avdd int2sample3 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint2clampnand3 p2eb lp_sel3 vss vss avdd avdd int2clamp3 sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint2clampinv3 int2clamp3 vss vss avdd avdd int2clamp3b sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xint2transfernand3 p1e lp_sel3 vss vss avdd avdd int2transfer3b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xint2transferinv3 int2transfer3b vss vss avdd avdd int2transfer3 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only

* INTEGRATOR 1 ARRAYS G AND A, P SIDE
xgp0 right1p0 gleftp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1 $ 1 Cu, G array bit, 1 Cu LSB
xap0 right1p0 aleftp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1 $ 1 Cu, A array bit, 1 Cu LSB
xswgp0 gleftp0 vinn int1sample0 int1sample0b avdd vss biquad_network_tg
xclgp0 gleftp0 vcm int1sample0b int1sample0 avdd vss biquad_network_tg
xswap0 aleftp0 v2p int1sample0 int1sample0b avdd vss biquad_network_tg
xclap0 aleftp0 vcm int1sample0b int1sample0 avdd vss biquad_network_tg
xclright1p0 right1p0 vcm int1clamp0 int1clamp0b avdd vss biquad_network_tg
xswright1p0 right1p0 s1p int1transfer0 int1transfer0b avdd vss biquad_network_tg

xgp1 right1p1 gleftp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2 $ 2 Cu, G array bit, 1 Cu LSB
xap1 right1p1 aleftp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2 $ 2 Cu, A array bit, 1 Cu LSB
xswgp1 gleftp1 vinn int1sample1 int1sample1b avdd vss biquad_network_tg
xclgp1 gleftp1 vcm int1sample1b int1sample1 avdd vss biquad_network_tg
xswap1 aleftp1 v2p int1sample1 int1sample1b avdd vss biquad_network_tg
xclap1 aleftp1 vcm int1sample1b int1sample1 avdd vss biquad_network_tg
xclright1p1 right1p1 vcm int1clamp1 int1clamp1b avdd vss biquad_network_tg
xswright1p1 right1p1 s1p int1transfer1 int1transfer1b avdd vss biquad_network_tg

xgp2 right1p2 gleftp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4 $ 4 Cu, G array bit, 1 Cu LSB
xap2 right1p2 aleftp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4 $ 4 Cu, A array bit, 1 Cu LSB
xswgp2 gleftp2 vinn int1sample2 int1sample2b avdd vss biquad_network_tg
xclgp2 gleftp2 vcm int1sample2b int1sample2 avdd vss biquad_network_tg
xswap2 aleftp2 v2p int1sample2 int1sample2b avdd vss biquad_network_tg
xclap2 aleftp2 vcm int1sample2b int1sample2 avdd vss biquad_network_tg
xclright1p2 right1p2 vcm int1clamp2 int1clamp2b avdd vss biquad_network_tg
xswright1p2 right1p2 s1p int1transfer2 int1transfer2b avdd vss biquad_network_tg

xgp3 right1p3 gleftp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8 $ 8 Cu, G array bit, 1 Cu LSB
xap3 right1p3 aleftp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8 $ 8 Cu, A array bit, 1 Cu LSB
xswgp3 gleftp3 vinn int1sample3 int1sample3b avdd vss biquad_network_tg
xclgp3 gleftp3 vcm int1sample3b int1sample3 avdd vss biquad_network_tg
xswap3 aleftp3 v2p int1sample3 int1sample3b avdd vss biquad_network_tg
xclap3 aleftp3 vcm int1sample3b int1sample3 avdd vss biquad_network_tg
xclright1p3 right1p3 vcm int1clamp3 int1clamp3b avdd vss biquad_network_tg
xswright1p3 right1p3 s1p int1transfer3 int1transfer3b avdd vss biquad_network_tg

* INTEGRATOR 1 ARRAYS G AND A, N SIDE
xgn0 right1n0 gleftn0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1 $ 1 Cu, G array bit, 1 Cu LSB
xan0 right1n0 aleftn0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1 $ 1 Cu, A array bit, 1 Cu LSB
xswgn0 gleftn0 vinp int1sample0 int1sample0b avdd vss biquad_network_tg
xclgn0 gleftn0 vcm int1sample0b int1sample0 avdd vss biquad_network_tg
xswan0 aleftn0 v2n int1sample0 int1sample0b avdd vss biquad_network_tg
xclan0 aleftn0 vcm int1sample0b int1sample0 avdd vss biquad_network_tg
xclright1n0 right1n0 vcm int1clamp0 int1clamp0b avdd vss biquad_network_tg
xswright1n0 right1n0 s1n int1transfer0 int1transfer0b avdd vss biquad_network_tg

xgn1 right1n1 gleftn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2 $ 2 Cu, G array bit, 1 Cu LSB
xan1 right1n1 aleftn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2 $ 2 Cu, A array bit, 1 Cu LSB
xswgn1 gleftn1 vinp int1sample1 int1sample1b avdd vss biquad_network_tg
xclgn1 gleftn1 vcm int1sample1b int1sample1 avdd vss biquad_network_tg
xswan1 aleftn1 v2n int1sample1 int1sample1b avdd vss biquad_network_tg
xclan1 aleftn1 vcm int1sample1b int1sample1 avdd vss biquad_network_tg
xclright1n1 right1n1 vcm int1clamp1 int1clamp1b avdd vss biquad_network_tg
xswright1n1 right1n1 s1n int1transfer1 int1transfer1b avdd vss biquad_network_tg

xgn2 right1n2 gleftn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4 $ 4 Cu, G array bit, 1 Cu LSB
xan2 right1n2 aleftn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4 $ 4 Cu, A array bit, 1 Cu LSB
xswgn2 gleftn2 vinp int1sample2 int1sample2b avdd vss biquad_network_tg
xclgn2 gleftn2 vcm int1sample2b int1sample2 avdd vss biquad_network_tg
xswan2 aleftn2 v2n int1sample2 int1sample2b avdd vss biquad_network_tg
xclan2 aleftn2 vcm int1sample2b int1sample2 avdd vss biquad_network_tg
xclright1n2 right1n2 vcm int1clamp2 int1clamp2b avdd vss biquad_network_tg
xswright1n2 right1n2 s1n int1transfer2 int1transfer2b avdd vss biquad_network_tg

xgn3 right1n3 gleftn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8 $ 8 Cu, G array bit, 1 Cu LSB
xan3 right1n3 aleftn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8 $ 8 Cu, A array bit, 1 Cu LSB
xswgn3 gleftn3 vinp int1sample3 int1sample3b avdd vss biquad_network_tg
xclgn3 gleftn3 vcm int1sample3b int1sample3 avdd vss biquad_network_tg
xswan3 aleftn3 v2n int1sample3 int1sample3b avdd vss biquad_network_tg
xclan3 aleftn3 vcm int1sample3b int1sample3 avdd vss biquad_network_tg
xclright1n3 right1n3 vcm int1clamp3 int1clamp3b avdd vss biquad_network_tg
xswright1n3 right1n3 s1n int1transfer3 int1transfer3b avdd vss biquad_network_tg

* INTEGRATOR 2 ARRAYS C AND F, P SIDE
xcp0 right2p0 cleftp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2 $ 2 Cu, C array bit, 2 Cu LSB
xfp0 right2p0 fleftp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2 $ 2 Cu, F array bit, 2 Cu LSB
xswcp0 cleftp0 v1n int2sample0 int2sample0b avdd vss biquad_network_tg
xclcp0 cleftp0 vcm int2sample0b int2sample0 avdd vss biquad_network_tg
xswfp0 fleftp0 v2p int2sample0 int2sample0b avdd vss biquad_network_tg
xclfp0 fleftp0 vcm int2sample0b int2sample0 avdd vss biquad_network_tg
xclright2p0 right2p0 vcm int2clamp0 int2clamp0b avdd vss biquad_network_tg
xswright2p0 right2p0 s2p int2transfer0 int2transfer0b avdd vss biquad_network_tg

xcp1 right2p1 cleftp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4 $ 4 Cu, C array bit, 2 Cu LSB
xfp1 right2p1 fleftp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4 $ 4 Cu, F array bit, 2 Cu LSB
xswcp1 cleftp1 v1n int2sample1 int2sample1b avdd vss biquad_network_tg
xclcp1 cleftp1 vcm int2sample1b int2sample1 avdd vss biquad_network_tg
xswfp1 fleftp1 v2p int2sample1 int2sample1b avdd vss biquad_network_tg
xclfp1 fleftp1 vcm int2sample1b int2sample1 avdd vss biquad_network_tg
xclright2p1 right2p1 vcm int2clamp1 int2clamp1b avdd vss biquad_network_tg
xswright2p1 right2p1 s2p int2transfer1 int2transfer1b avdd vss biquad_network_tg

xcp2 right2p2 cleftp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8 $ 8 Cu, C array bit, 2 Cu LSB
xfp2 right2p2 fleftp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8 $ 8 Cu, F array bit, 2 Cu LSB
xswcp2 cleftp2 v1n int2sample2 int2sample2b avdd vss biquad_network_tg
xclcp2 cleftp2 vcm int2sample2b int2sample2 avdd vss biquad_network_tg
xswfp2 fleftp2 v2p int2sample2 int2sample2b avdd vss biquad_network_tg
xclfp2 fleftp2 vcm int2sample2b int2sample2 avdd vss biquad_network_tg
xclright2p2 right2p2 vcm int2clamp2 int2clamp2b avdd vss biquad_network_tg
xswright2p2 right2p2 s2p int2transfer2 int2transfer2b avdd vss biquad_network_tg

xcp3 right2p3 cleftp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16 $ 16 Cu, C array bit, 2 Cu LSB
xfp3 right2p3 fleftp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16 $ 16 Cu, F array bit, 2 Cu LSB
xswcp3 cleftp3 v1n int2sample3 int2sample3b avdd vss biquad_network_tg
xclcp3 cleftp3 vcm int2sample3b int2sample3 avdd vss biquad_network_tg
xswfp3 fleftp3 v2p int2sample3 int2sample3b avdd vss biquad_network_tg
xclfp3 fleftp3 vcm int2sample3b int2sample3 avdd vss biquad_network_tg
xclright2p3 right2p3 vcm int2clamp3 int2clamp3b avdd vss biquad_network_tg
xswright2p3 right2p3 s2p int2transfer3 int2transfer3b avdd vss biquad_network_tg

* INTEGRATOR 2 ARRAYS C AND F, N SIDE
xcn0 right2n0 cleftn0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2 $ 2 Cu, C array bit, 2 Cu LSB
xfn0 right2n0 fleftn0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2 $ 2 Cu, F array bit, 2 Cu LSB
xswcn0 cleftn0 v1p int2sample0 int2sample0b avdd vss biquad_network_tg
xclcn0 cleftn0 vcm int2sample0b int2sample0 avdd vss biquad_network_tg
xswfn0 fleftn0 v2n int2sample0 int2sample0b avdd vss biquad_network_tg
xclfn0 fleftn0 vcm int2sample0b int2sample0 avdd vss biquad_network_tg
xclright2n0 right2n0 vcm int2clamp0 int2clamp0b avdd vss biquad_network_tg
xswright2n0 right2n0 s2n int2transfer0 int2transfer0b avdd vss biquad_network_tg

xcn1 right2n1 cleftn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4 $ 4 Cu, C array bit, 2 Cu LSB
xfn1 right2n1 fleftn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4 $ 4 Cu, F array bit, 2 Cu LSB
xswcn1 cleftn1 v1p int2sample1 int2sample1b avdd vss biquad_network_tg
xclcn1 cleftn1 vcm int2sample1b int2sample1 avdd vss biquad_network_tg
xswfn1 fleftn1 v2n int2sample1 int2sample1b avdd vss biquad_network_tg
xclfn1 fleftn1 vcm int2sample1b int2sample1 avdd vss biquad_network_tg
xclright2n1 right2n1 vcm int2clamp1 int2clamp1b avdd vss biquad_network_tg
xswright2n1 right2n1 s2n int2transfer1 int2transfer1b avdd vss biquad_network_tg

xcn2 right2n2 cleftn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8 $ 8 Cu, C array bit, 2 Cu LSB
xfn2 right2n2 fleftn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8 $ 8 Cu, F array bit, 2 Cu LSB
xswcn2 cleftn2 v1p int2sample2 int2sample2b avdd vss biquad_network_tg
xclcn2 cleftn2 vcm int2sample2b int2sample2 avdd vss biquad_network_tg
xswfn2 fleftn2 v2n int2sample2 int2sample2b avdd vss biquad_network_tg
xclfn2 fleftn2 vcm int2sample2b int2sample2 avdd vss biquad_network_tg
xclright2n2 right2n2 vcm int2clamp2 int2clamp2b avdd vss biquad_network_tg
xswright2n2 right2n2 s2n int2transfer2 int2transfer2b avdd vss biquad_network_tg

xcn3 right2n3 cleftn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16 $ 16 Cu, C array bit, 2 Cu LSB
xfn3 right2n3 fleftn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16 $ 16 Cu, F array bit, 2 Cu LSB
xswcn3 cleftn3 v1p int2sample3 int2sample3b avdd vss biquad_network_tg
xclcn3 cleftn3 vcm int2sample3b int2sample3 avdd vss biquad_network_tg
xswfn3 fleftn3 v2n int2sample3 int2sample3b avdd vss biquad_network_tg
xclfn3 fleftn3 vcm int2sample3b int2sample3 avdd vss biquad_network_tg
xclright2n3 right2n3 vcm int2clamp3 int2clamp3b avdd vss biquad_network_tg
xswright2n3 right2n3 s2n int2transfer3 int2transfer3b avdd vss biquad_network_tg

* MIM BOTTOM PLATES
cbbp v1n vss 45.9f
cbbn v1p vss 45.9f
cbdp v2n vss 45.9f
cbdn v2p vss 45.9f
cbgp0 gleftp0 vss 0.37f
cbap0 aleftp0 vss 0.37f
cbgp1 gleftp1 vss 0.74f
cbap1 aleftp1 vss 0.74f
cbgp2 gleftp2 vss 1.48f
cbap2 aleftp2 vss 1.48f
cbgp3 gleftp3 vss 2.96f
cbap3 aleftp3 vss 2.96f
cbgn0 gleftn0 vss 0.37f
cban0 aleftn0 vss 0.37f
cbgn1 gleftn1 vss 0.74f
cban1 aleftn1 vss 0.74f
cbgn2 gleftn2 vss 1.48f
cban2 aleftn2 vss 1.48f
cbgn3 gleftn3 vss 2.96f
cban3 aleftn3 vss 2.96f
cbcp0 cleftp0 vss 0.74f
cbfp0 fleftp0 vss 0.74f
cbcp1 cleftp1 vss 1.48f
cbfp1 fleftp1 vss 1.48f
cbcp2 cleftp2 vss 2.96f
cbfp2 fleftp2 vss 2.96f
cbcp3 cleftp3 vss 5.92f
cbfp3 fleftp3 vss 5.92f
cbcn0 cleftn0 vss 0.74f
cbfn0 fleftn0 vss 0.74f
cbcn1 cleftn1 vss 1.48f
cbfn1 fleftn1 vss 1.48f
cbcn2 cleftn2 vss 2.96f
cbfn2 fleftn2 vss 2.96f
cbcn3 cleftn3 vss 5.92f
cbfn3 fleftn3 vss 5.92f

* WIRE LOADS
cws1p s1p vss 20f
cws1n s1n vss 20f
cws2p s2p vss 20f
cws2n s2n vss 20f
cwgleftp0 gleftp0 vss 5.5f
cwaleftp0 aleftp0 vss 5.5f
cwright1p0 right1p0 vss 6f
cwgleftp1 gleftp1 vss 5.5f
cwaleftp1 aleftp1 vss 5.5f
cwright1p1 right1p1 vss 6f
cwgleftp2 gleftp2 vss 5.5f
cwaleftp2 aleftp2 vss 5.5f
cwright1p2 right1p2 vss 6f
cwgleftp3 gleftp3 vss 5.5f
cwaleftp3 aleftp3 vss 5.5f
cwright1p3 right1p3 vss 6f
cwgleftn0 gleftn0 vss 5.5f
cwaleftn0 aleftn0 vss 5.5f
cwright1n0 right1n0 vss 6f
cwgleftn1 gleftn1 vss 5.5f
cwaleftn1 aleftn1 vss 5.5f
cwright1n1 right1n1 vss 6f
cwgleftn2 gleftn2 vss 5.5f
cwaleftn2 aleftn2 vss 5.5f
cwright1n2 right1n2 vss 6f
cwgleftn3 gleftn3 vss 5.5f
cwaleftn3 aleftn3 vss 5.5f
cwright1n3 right1n3 vss 6f
cwcleftp0 cleftp0 vss 5.5f
cwfleftp0 fleftp0 vss 5.5f
cwright2p0 right2p0 vss 6f
cwcleftp1 cleftp1 vss 5.5f
cwfleftp1 fleftp1 vss 5.5f
cwright2p1 right2p1 vss 6f
cwcleftp2 cleftp2 vss 5.5f
cwfleftp2 fleftp2 vss 5.5f
cwright2p2 right2p2 vss 6f
cwcleftp3 cleftp3 vss 5.5f
cwfleftp3 fleftp3 vss 5.5f
cwright2p3 right2p3 vss 6f
cwcleftn0 cleftn0 vss 5.5f
cwfleftn0 fleftn0 vss 5.5f
cwright2n0 right2n0 vss 6f
cwcleftn1 cleftn1 vss 5.5f
cwfleftn1 fleftn1 vss 5.5f
cwright2n1 right2n1 vss 6f
cwcleftn2 cleftn2 vss 5.5f
cwfleftn2 fleftn2 vss 5.5f
cwright2n2 right2n2 vss 6f
cwcleftn3 cleftn3 vss 5.5f
cwfleftn3 fleftn3 vss 5.5f
cwright2n3 right2n3 vss 6f
cwint1sample0 int1sample0 vss 10f
cwint1sample0b int1sample0b vss 10f
cwint1clamp0 int1clamp0 vss 4f
cwint1clamp0b int1clamp0b vss 4f
cwint1transfer0 int1transfer0 vss 4f
cwint1transfer0b int1transfer0b vss 4f
cwint2sample0 int2sample0 vss 10f
cwint2sample0b int2sample0b vss 10f
cwint2clamp0 int2clamp0 vss 4f
cwint2clamp0b int2clamp0b vss 4f
cwint2transfer0 int2transfer0 vss 4f
cwint2transfer0b int2transfer0b vss 4f
cwint1sample1 int1sample1 vss 10f
cwint1sample1b int1sample1b vss 10f
cwint1clamp1 int1clamp1 vss 4f
cwint1clamp1b int1clamp1b vss 4f
cwint1transfer1 int1transfer1 vss 4f
cwint1transfer1b int1transfer1b vss 4f
cwint2sample1 int2sample1 vss 10f
cwint2sample1b int2sample1b vss 10f
cwint2clamp1 int2clamp1 vss 4f
cwint2clamp1b int2clamp1b vss 4f
cwint2transfer1 int2transfer1 vss 4f
cwint2transfer1b int2transfer1b vss 4f
cwint1sample2 int1sample2 vss 10f
cwint1sample2b int1sample2b vss 10f
cwint1clamp2 int1clamp2 vss 4f
cwint1clamp2b int1clamp2b vss 4f
cwint1transfer2 int1transfer2 vss 4f
cwint1transfer2b int1transfer2b vss 4f
cwint2sample2 int2sample2 vss 10f
cwint2sample2b int2sample2b vss 10f
cwint2clamp2 int2clamp2 vss 4f
cwint2clamp2b int2clamp2b vss 4f
cwint2transfer2 int2transfer2 vss 4f
cwint2transfer2b int2transfer2b vss 4f
cwint1sample3 int1sample3 vss 10f
cwint1sample3b int1sample3b vss 10f
cwint1clamp3 int1clamp3 vss 4f
cwint1clamp3b int1clamp3b vss 4f
cwint1transfer3 int1transfer3 vss 4f
cwint1transfer3b int1transfer3b vss 4f
cwint2sample3 int2sample3 vss 10f
cwint2sample3b int2sample3b vss 10f
cwint2clamp3 int2clamp3 vss 4f
cwint2clamp3b int2clamp3b vss 4f
cwint2transfer3 int2transfer3 vss 4f
cwint2transfer3b int2transfer3b vss 4f

.ends biquad_network
