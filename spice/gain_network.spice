.subckt gain_network_tg a b on onb avdd vss
* Both devices are 1 um wide because narrower ones leave a dead zone of several hundred kilohms around vcm at ss, 1.62 V.
xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum L, 1 um for the vcm dead zone
xp a onb b avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum L, 1 um for the vcm dead zone
.ends gain_network_tg

.subckt gain_network inp inn sump sumn outp outn vcm rhp rhpb lk1 lk1b lk2 lk2b hp_sel0 hp_sel1 hp_sel2 hp_sel3 avdd vss

* INPUT AND FEEDBACK CAPACITORS
xcinp sump inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1060 m=1060 $ 1060 Cu, ten times Cf for 20 dB
xcinn sumn inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1060 m=1060 $ 1060 Cu, ten times Cf for 20 dB
xcfp sump outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=106 m=106 $ 106 Cu, 8 Cu of leak gives 250 Hz at code 8
xcfn sumn outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=106 m=106 $ 106 Cu, 8 Cu of leak gives 250 Hz at code 8

* RESET SWITCHES
xresetpn sump rhp outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, 2 um wide to charge Cin quickly from the OTA output at wake-up
xresetpp sump rhpb outn avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, 2 um wide to charge Cin quickly from the OTA output at wake-up
xresetnn sumn rhp outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, 2 um wide to charge Cin quickly from the OTA output at wake-up
xresetnp sumn rhpb outp avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, 2 um wide to charge Cin quickly from the OTA output at wake-up

* LEAK GATING
* connect = lk1 and hp_sel, clear = lk2 or not hp_sel
xconnectnand0 lk1 hp_sel0 vss vss avdd avdd connect0b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xconnectinv0 connect0b vss vss avdd avdd connect0 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xclearnand0 lk2b hp_sel0 vss vss avdd avdd clear0 sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xclearinv0 clear0 vss vss avdd avdd clear0b sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only

xconnectnand1 lk1 hp_sel1 vss vss avdd avdd connect1b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xconnectinv1 connect1b vss vss avdd avdd connect1 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xclearnand1 lk2b hp_sel1 vss vss avdd avdd clear1 sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xclearinv1 clear1 vss vss avdd avdd clear1b sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only

xconnectnand2 lk1 hp_sel2 vss vss avdd avdd connect2b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xconnectinv2 connect2b vss vss avdd avdd connect2 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xclearnand2 lk2b hp_sel2 vss vss avdd avdd clear2 sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xclearinv2 clear2 vss vss avdd avdd clear2b sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only

xconnectnand3 lk1 hp_sel3 vss vss avdd avdd connect3b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xconnectinv3 connect3b vss vss avdd avdd connect3 sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xclearnand3 lk2b hp_sel3 vss vss avdd avdd clear3 sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xclearinv3 clear3 vss vss avdd avdd clear3b sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only

* LEAK ARRAY, P SIDE
xleakp0 leaktopp0 leakbottomp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1 $ 1 Cu, binary leak weight
xleakp1 leaktopp1 leakbottomp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2 $ 2 Cu, binary leak weight
xleakp2 leaktopp2 leakbottomp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4 $ 4 Cu, binary leak weight
xleakp3 leaktopp3 leakbottomp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8 $ 8 Cu, binary leak weight

xswtopp0 leaktopp0 sump connect0 connect0b avdd vss gain_network_tg
xswbottomp0 leakbottomp0 outn connect0 connect0b avdd vss gain_network_tg
xcltopp0 leaktopp0 vcm clear0 clear0b avdd vss gain_network_tg
xclbottomp0 leakbottomp0 vcm clear0 clear0b avdd vss gain_network_tg

xswtopp1 leaktopp1 sump connect1 connect1b avdd vss gain_network_tg
xswbottomp1 leakbottomp1 outn connect1 connect1b avdd vss gain_network_tg
xcltopp1 leaktopp1 vcm clear1 clear1b avdd vss gain_network_tg
xclbottomp1 leakbottomp1 vcm clear1 clear1b avdd vss gain_network_tg

xswtopp2 leaktopp2 sump connect2 connect2b avdd vss gain_network_tg
xswbottomp2 leakbottomp2 outn connect2 connect2b avdd vss gain_network_tg
xcltopp2 leaktopp2 vcm clear2 clear2b avdd vss gain_network_tg
xclbottomp2 leakbottomp2 vcm clear2 clear2b avdd vss gain_network_tg

xswtopp3 leaktopp3 sump connect3 connect3b avdd vss gain_network_tg
xswbottomp3 leakbottomp3 outn connect3 connect3b avdd vss gain_network_tg
xcltopp3 leaktopp3 vcm clear3 clear3b avdd vss gain_network_tg
xclbottomp3 leakbottomp3 vcm clear3 clear3b avdd vss gain_network_tg

* LEAK ARRAY, N SIDE
xleakn0 leaktopn0 leakbottomn0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1 $ 1 Cu, binary leak weight
xleakn1 leaktopn1 leakbottomn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2 $ 2 Cu, binary leak weight
xleakn2 leaktopn2 leakbottomn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4 $ 4 Cu, binary leak weight
xleakn3 leaktopn3 leakbottomn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8 $ 8 Cu, binary leak weight

xswtopn0 leaktopn0 sumn connect0 connect0b avdd vss gain_network_tg
xswbottomn0 leakbottomn0 outp connect0 connect0b avdd vss gain_network_tg
xcltopn0 leaktopn0 vcm clear0 clear0b avdd vss gain_network_tg
xclbottomn0 leakbottomn0 vcm clear0 clear0b avdd vss gain_network_tg

xswtopn1 leaktopn1 sumn connect1 connect1b avdd vss gain_network_tg
xswbottomn1 leakbottomn1 outp connect1 connect1b avdd vss gain_network_tg
xcltopn1 leaktopn1 vcm clear1 clear1b avdd vss gain_network_tg
xclbottomn1 leakbottomn1 vcm clear1 clear1b avdd vss gain_network_tg

xswtopn2 leaktopn2 sumn connect2 connect2b avdd vss gain_network_tg
xswbottomn2 leakbottomn2 outp connect2 connect2b avdd vss gain_network_tg
xcltopn2 leaktopn2 vcm clear2 clear2b avdd vss gain_network_tg
xclbottomn2 leakbottomn2 vcm clear2 clear2b avdd vss gain_network_tg

xswtopn3 leaktopn3 sumn connect3 connect3b avdd vss gain_network_tg
xswbottomn3 leakbottomn3 outp connect3 connect3b avdd vss gain_network_tg
xcltopn3 leaktopn3 vcm clear3 clear3b avdd vss gain_network_tg
xclbottomn3 leakbottomn3 vcm clear3 clear3b avdd vss gain_network_tg

* MIM BOTTOM PLATES
cbinp inp vss 392f
cbinn inn vss 392f
cbfp outn vss 39.2f
cbfn outp vss 39.2f
cbleakp0 leakbottomp0 vss 0.37f
cbleakp1 leakbottomp1 vss 0.74f
cbleakp2 leakbottomp2 vss 1.48f
cbleakp3 leakbottomp3 vss 2.96f
cbleakn0 leakbottomn0 vss 0.37f
cbleakn1 leakbottomn1 vss 0.74f
cbleakn2 leakbottomn2 vss 1.48f
cbleakn3 leakbottomn3 vss 2.96f

* WIRE LOADS
cwsump sump vss 20f
cwsumn sumn vss 20f
cwtopp0 leaktopp0 vss 5.5f
cwtopp1 leaktopp1 vss 5.5f
cwtopp2 leaktopp2 vss 5.5f
cwtopp3 leaktopp3 vss 5.5f
cwbottomp0 leakbottomp0 vss 5.5f
cwbottomp1 leakbottomp1 vss 5.5f
cwbottomp2 leakbottomp2 vss 5.5f
cwbottomp3 leakbottomp3 vss 5.5f
cwtopn0 leaktopn0 vss 5.5f
cwtopn1 leaktopn1 vss 5.5f
cwtopn2 leaktopn2 vss 5.5f
cwtopn3 leaktopn3 vss 5.5f
cwbottomn0 leakbottomn0 vss 5.5f
cwbottomn1 leakbottomn1 vss 5.5f
cwbottomn2 leakbottomn2 vss 5.5f
cwbottomn3 leakbottomn3 vss 5.5f
cwconnect0 connect0 vss 4f
cwconnect1 connect1 vss 4f
cwconnect2 connect2 vss 4f
cwconnect3 connect3 vss 4f
cwconnect0b connect0b vss 5.5f
cwconnect1b connect1b vss 5.5f
cwconnect2b connect2b vss 5.5f
cwconnect3b connect3b vss 5.5f
cwclear0 clear0 vss 5.5f
cwclear1 clear1 vss 5.5f
cwclear2 clear2 vss 5.5f
cwclear3 clear3 vss 5.5f
cwclear0b clear0b vss 4f
cwclear1b clear1b vss 4f
cwclear2b clear2b vss 4f
cwclear3b clear3b vss 4f

.ends gain_network
