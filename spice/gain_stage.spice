.subckt gain_stage inp inn outp outn vcm ibias rhp rhpb lk1 lkh hp_sel0 hp_sel1 hp_sel2 hp_sel3
+ p1 p1b p2 p2b p1e pd avdd vss
xnetwork inp inn sump sumn outp outn rhp rhpb lk1 lkh p1e hp_sel0 hp_sel1 hp_sel2 hp_sel3 avdd vss
+ gain_network
xa1 sump sumn outp outn vcm ibias p1 p1b p2 p2b pd avdd vss ota
.ends gain_stage
