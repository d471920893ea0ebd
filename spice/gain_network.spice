.subckt gain_network_tg a b on onb avdd vss units=1
* Both devices are 1 um wide because narrower ones leave a dead zone of several hundred kilohms around vcm at ss, 1.62 V.
xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a leak unit for the vcm dead zone
xp a onb b avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult={units} m={units} $ minimum L, 1 um a leak unit for the vcm dead zone
.ends gain_network_tg

.subckt gain_network inp inn sump sumn outp outn vcm rhp rhpb lk1 lk1b lk2 lk2b p1e hp_sel0 hp_sel1 hp_sel2 hp_sel3 avdd vss

* INPUT AND FEEDBACK CAPACITORS
xcinp sump inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1100 m=1100 $ 1100 Cu, ten times Cf for 20 dB
xcinn sumn inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1100 m=1100 $ 1100 Cu, ten times Cf for 20 dB
xcfp sump outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=110 m=110 $ 110 Cu, so that 8 leak units with their extracted wiring give 250 Hz
xcfn sumn outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=110 m=110 $ 110 Cu, so that 8 leak units with their extracted wiring give 250 Hz

* RESET SWITCHES
xresetpn sump rhp outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, 2 um wide to charge Cin quickly from the OTA output at wake-up
xresetpp sump rhpb outn avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, 2 um wide to charge Cin quickly from the OTA output at wake-up
xresetnn sumn rhp outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, 2 um wide to charge Cin quickly from the OTA output at wake-up
xresetnp sumn rhpb outp avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, 2 um wide to charge Cin quickly from the OTA output at wake-up

* LEAK PHASES
* The summing-node side connects on lk1 and p1e, so it opens on the early phase, before the output
* side, and the charge that the leak carries is fixed while the output side still holds. Every unit
* is held at vcm while rhp is high, so no charge survives a power-down into the next wake-up.
xearlynand lk1 p1e vss vss avdd avdd early_b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xearlyinv early_b vss vss avdd avdd early sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xholdnor lk2 rhp vss vss avdd avdd hold_b sky130_fd_sc_hd__nor2_1 $ minimum drive, gate loads only

* LEAK GATING
* top = early and hp_sel, bottom = lk1 and hp_sel, clear = lk2 or rhp or not hp_sel.
* Each bit's gates are sized with its weight, so the switch edges are alike at every code.
xtopnand0 early hp_sel0 vss vss avdd avdd top0b sky130_fd_sc_hd__nand2_1 $ minimum drive, one leak unit of gates
xtopinv0 top0b vss vss avdd avdd top0 sky130_fd_sc_hd__inv_1 $ minimum drive, one leak unit of gates
xbotnand0 lk1 hp_sel0 vss vss avdd avdd bot0b sky130_fd_sc_hd__nand2_1 $ minimum drive, one leak unit of gates
xbotinv0 bot0b vss vss avdd avdd bot0 sky130_fd_sc_hd__inv_1 $ minimum drive, one leak unit of gates
xclearnand0 hold_b hp_sel0 vss vss avdd avdd clear0 sky130_fd_sc_hd__nand2_1 $ minimum drive, one leak unit of gates
xclearinv0 clear0 vss vss avdd avdd clear0b sky130_fd_sc_hd__inv_1 $ minimum drive, one leak unit of gates

xtopnand1 early hp_sel1 vss vss avdd avdd top1b sky130_fd_sc_hd__nand2_2 $ drive in proportion to the bit's weight
xtopinv1 top1b vss vss avdd avdd top1 sky130_fd_sc_hd__inv_2 $ drive in proportion to the bit's weight
xbotnand1 lk1 hp_sel1 vss vss avdd avdd bot1b sky130_fd_sc_hd__nand2_2 $ drive in proportion to the bit's weight
xbotinv1 bot1b vss vss avdd avdd bot1 sky130_fd_sc_hd__inv_2 $ drive in proportion to the bit's weight
xclearnand1 hold_b hp_sel1 vss vss avdd avdd clear1 sky130_fd_sc_hd__nand2_2 $ drive in proportion to the bit's weight
xclearinv1 clear1 vss vss avdd avdd clear1b sky130_fd_sc_hd__inv_2 $ drive in proportion to the bit's weight

xtopnand2 early hp_sel2 vss vss avdd avdd top2b sky130_fd_sc_hd__nand2_4 $ drive in proportion to the bit's weight
xtopinv2 top2b vss vss avdd avdd top2 sky130_fd_sc_hd__inv_4 $ drive in proportion to the bit's weight
xbotnand2 lk1 hp_sel2 vss vss avdd avdd bot2b sky130_fd_sc_hd__nand2_4 $ drive in proportion to the bit's weight
xbotinv2 bot2b vss vss avdd avdd bot2 sky130_fd_sc_hd__inv_4 $ drive in proportion to the bit's weight
xclearnand2 hold_b hp_sel2 vss vss avdd avdd clear2 sky130_fd_sc_hd__nand2_4 $ drive in proportion to the bit's weight
xclearinv2 clear2 vss vss avdd avdd clear2b sky130_fd_sc_hd__inv_4 $ drive in proportion to the bit's weight

xtopnand3 early hp_sel3 vss vss avdd avdd top3b sky130_fd_sc_hd__nand2_8 $ drive in proportion to the bit's weight
xtopinv3 top3b vss vss avdd avdd top3 sky130_fd_sc_hd__inv_8 $ drive in proportion to the bit's weight
xbotnand3 lk1 hp_sel3 vss vss avdd avdd bot3b sky130_fd_sc_hd__nand2_8 $ drive in proportion to the bit's weight
xbotinv3 bot3b vss vss avdd avdd bot3 sky130_fd_sc_hd__inv_8 $ drive in proportion to the bit's weight
xclearnand3 hold_b hp_sel3 vss vss avdd avdd clear3 sky130_fd_sc_hd__nand2_8 $ drive in proportion to the bit's weight
xclearinv3 clear3 vss vss avdd avdd clear3b sky130_fd_sc_hd__inv_8 $ drive in proportion to the bit's weight

* LEAK ARRAY, P SIDE
* A bit of weight 2^k is 2^k leak units, each with its own switch fingers, so the switch charge
* and the top-plate parasitic per unit of leak capacitance are the same at every code.
xleakp0 leaktopp0 leakbottomp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1 $ 1 Cu, binary leak weight
xleakp1 leaktopp1 leakbottomp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2 $ 2 Cu, binary leak weight
xleakp2 leaktopp2 leakbottomp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4 $ 4 Cu, binary leak weight
xleakp3 leaktopp3 leakbottomp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8 $ 8 Cu, binary leak weight

xswtopp0 leaktopp0 sump top0 top0b avdd vss gain_network_tg units=1
xswbottomp0 leakbottomp0 outn bot0 bot0b avdd vss gain_network_tg units=1
xcltopp0 leaktopp0 vcm clear0 clear0b avdd vss gain_network_tg units=1
xclbottomp0 leakbottomp0 vcm clear0 clear0b avdd vss gain_network_tg units=1

xswtopp1 leaktopp1 sump top1 top1b avdd vss gain_network_tg units=2
xswbottomp1 leakbottomp1 outn bot1 bot1b avdd vss gain_network_tg units=2
xcltopp1 leaktopp1 vcm clear1 clear1b avdd vss gain_network_tg units=2
xclbottomp1 leakbottomp1 vcm clear1 clear1b avdd vss gain_network_tg units=2

xswtopp2 leaktopp2 sump top2 top2b avdd vss gain_network_tg units=4
xswbottomp2 leakbottomp2 outn bot2 bot2b avdd vss gain_network_tg units=4
xcltopp2 leaktopp2 vcm clear2 clear2b avdd vss gain_network_tg units=4
xclbottomp2 leakbottomp2 vcm clear2 clear2b avdd vss gain_network_tg units=4

xswtopp3 leaktopp3 sump top3 top3b avdd vss gain_network_tg units=8
xswbottomp3 leakbottomp3 outn bot3 bot3b avdd vss gain_network_tg units=8
xcltopp3 leaktopp3 vcm clear3 clear3b avdd vss gain_network_tg units=8
xclbottomp3 leakbottomp3 vcm clear3 clear3b avdd vss gain_network_tg units=8


* LEAK ARRAY, N SIDE
xleakn0 leaktopn0 leakbottomn0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1 $ 1 Cu, binary leak weight
xleakn1 leaktopn1 leakbottomn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2 $ 2 Cu, binary leak weight
xleakn2 leaktopn2 leakbottomn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4 $ 4 Cu, binary leak weight
xleakn3 leaktopn3 leakbottomn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8 $ 8 Cu, binary leak weight

xswtopn0 leaktopn0 sumn top0 top0b avdd vss gain_network_tg units=1
xswbottomn0 leakbottomn0 outp bot0 bot0b avdd vss gain_network_tg units=1
xcltopn0 leaktopn0 vcm clear0 clear0b avdd vss gain_network_tg units=1
xclbottomn0 leakbottomn0 vcm clear0 clear0b avdd vss gain_network_tg units=1

xswtopn1 leaktopn1 sumn top1 top1b avdd vss gain_network_tg units=2
xswbottomn1 leakbottomn1 outp bot1 bot1b avdd vss gain_network_tg units=2
xcltopn1 leaktopn1 vcm clear1 clear1b avdd vss gain_network_tg units=2
xclbottomn1 leakbottomn1 vcm clear1 clear1b avdd vss gain_network_tg units=2

xswtopn2 leaktopn2 sumn top2 top2b avdd vss gain_network_tg units=4
xswbottomn2 leakbottomn2 outp bot2 bot2b avdd vss gain_network_tg units=4
xcltopn2 leaktopn2 vcm clear2 clear2b avdd vss gain_network_tg units=4
xclbottomn2 leakbottomn2 vcm clear2 clear2b avdd vss gain_network_tg units=4

xswtopn3 leaktopn3 sumn top3 top3b avdd vss gain_network_tg units=8
xswbottomn3 leakbottomn3 outp bot3 bot3b avdd vss gain_network_tg units=8
xcltopn3 leaktopn3 vcm clear3 clear3b avdd vss gain_network_tg units=8
xclbottomn3 leakbottomn3 vcm clear3 clear3b avdd vss gain_network_tg units=8

.ends gain_network
