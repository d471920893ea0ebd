.subckt gain_network_leak sum out connect clear clearb avdd vss units=1
* One bit of the leak array on one side. The bottom plate never leaves the output. The top plate
* joins the summing node in the connect phase and is held on the output at every other time, so
* an event draws (Cl + Cpt)(vs - vo) and the stage settles where reset left it, vo = vs.
* Everything on the top plate adds to the leak, and only its MIM part tracks Cf over the corners,
* so the switches are minimum width. The summing node sits at vcm, where an NMOS alone conducts
* at ss, 1.62 V; the clear side follows the output's swing and needs both devices.
xcap top out sky130_fd_pr__cap_mim_m3_1 w=1.675 l=2.48 mult={units} m={units} $ one unit per weight, 3.8% more MIM than a unit of Cf with its 1/w + 1/l, to centre the corner, top plate on the toggling side for its smaller parasitic
xconnect top connect sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult={units} m={units} $ minimum size, the least top-plate load
xclearn top clear out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult={units} m={units} $ minimum size, the least top-plate load
xclearp top clearb out avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult={units} m={units} $ minimum size, the least top-plate load
.ends gain_network_leak

.subckt gain_network inp inn sump sumn outp outn rhp rhpb lk1 lkh p1e hp_sel0 hp_sel1 hp_sel2 hp_sel3 avdd vss

* INPUT AND FEEDBACK CAPACITORS
xcinp sump inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1370 m=1370 $ 1370 Cu, ten times Cf for 20 dB
xcinn sumn inn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1370 m=1370 $ 1370 Cu, ten times Cf for 20 dB
xcfp sump outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=137 m=137 $ 137 Cu, so that 8 leak units with their top-plate wiring give 250 Hz
xcfn sumn outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=137 m=137 $ 137 Cu, so that 8 leak units with their top-plate wiring give 250 Hz

* RESET SWITCHES
xresetpn sump rhp outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, 2 um wide to charge Cin quickly from the OTA output at wake-up
xresetpp sump rhpb outn avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, 2 um wide to charge Cin quickly from the OTA output at wake-up
xresetnn sumn rhp outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, 2 um wide to charge Cin quickly from the OTA output at wake-up
xresetnp sumn rhpb outp avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, 2 um wide to charge Cin quickly from the OTA output at wake-up

* LEAK PHASES
* connect = lk1 and p1e, so the summing node lets go on the early phase. lkh, the hold phase,
* covers p2 of a leak event and every clock without one, and rhp holds every unit through reset.
xearlynand lk1 p1e vss vss avdd avdd early_b sky130_fd_sc_hd__nand2_1 $ minimum drive, gate loads only
xearlyinv early_b vss vss avdd avdd early sky130_fd_sc_hd__inv_1 $ minimum drive, gate loads only
xholdnor lkh rhp vss vss avdd avdd hold_b sky130_fd_sc_hd__nor2_1 $ minimum drive, gate loads only

* LEAK GATING
* connect = early and hp_sel, clear = lkh or rhp or not hp_sel. Each bit's gates are sized with
* its weight, so the switch edges are alike at every code.
xconnectnand0 early hp_sel0 vss vss avdd avdd connect0b sky130_fd_sc_hd__nand2_1 $ minimum drive, one leak unit of gates
xconnectinv0 connect0b vss vss avdd avdd connect0 sky130_fd_sc_hd__inv_1 $ minimum drive, one leak unit of gates
xclearnand0 hold_b hp_sel0 vss vss avdd avdd clear0 sky130_fd_sc_hd__nand2_1 $ minimum drive, one leak unit of gates
xclearinv0 clear0 vss vss avdd avdd clear0b sky130_fd_sc_hd__inv_1 $ minimum drive, one leak unit of gates

xconnectnand1 early hp_sel1 vss vss avdd avdd connect1b sky130_fd_sc_hd__nand2_2 $ drive in proportion to the bit's weight
xconnectinv1 connect1b vss vss avdd avdd connect1 sky130_fd_sc_hd__inv_2 $ drive in proportion to the bit's weight
xclearnand1 hold_b hp_sel1 vss vss avdd avdd clear1 sky130_fd_sc_hd__nand2_2 $ drive in proportion to the bit's weight
xclearinv1 clear1 vss vss avdd avdd clear1b sky130_fd_sc_hd__inv_2 $ drive in proportion to the bit's weight

xconnectnand2 early hp_sel2 vss vss avdd avdd connect2b sky130_fd_sc_hd__nand2_4 $ drive in proportion to the bit's weight
xconnectinv2 connect2b vss vss avdd avdd connect2 sky130_fd_sc_hd__inv_4 $ drive in proportion to the bit's weight
xclearnand2 hold_b hp_sel2 vss vss avdd avdd clear2 sky130_fd_sc_hd__nand2_4 $ drive in proportion to the bit's weight
xclearinv2 clear2 vss vss avdd avdd clear2b sky130_fd_sc_hd__inv_4 $ drive in proportion to the bit's weight

xconnectnand3 early hp_sel3 vss vss avdd avdd connect3b sky130_fd_sc_hd__nand2_8 $ drive in proportion to the bit's weight
xconnectinv3 connect3b vss vss avdd avdd connect3 sky130_fd_sc_hd__inv_8 $ drive in proportion to the bit's weight
xclearnand3 hold_b hp_sel3 vss vss avdd avdd clear3 sky130_fd_sc_hd__nand2_8 $ drive in proportion to the bit's weight
xclearinv3 clear3 vss vss avdd avdd clear3b sky130_fd_sc_hd__inv_8 $ drive in proportion to the bit's weight

* LEAK ARRAY
* A bit of weight 2^k is 2^k units, each with its own switches, so the switch charge and the
* top-plate parasitic per unit of leak capacitance are the same at every code.
xleakp0 sump outn connect0 clear0 clear0b avdd vss gain_network_leak units=1
xleakp1 sump outn connect1 clear1 clear1b avdd vss gain_network_leak units=2
xleakp2 sump outn connect2 clear2 clear2b avdd vss gain_network_leak units=4
xleakp3 sump outn connect3 clear3 clear3b avdd vss gain_network_leak units=8

xleakn0 sumn outp connect0 clear0 clear0b avdd vss gain_network_leak units=1
xleakn1 sumn outp connect1 clear1 clear1b avdd vss gain_network_leak units=2
xleakn2 sumn outp connect2 clear2 clear2b avdd vss gain_network_leak units=4
xleakn3 sumn outp connect3 clear3 clear3b avdd vss gain_network_leak units=8
.ends gain_network
