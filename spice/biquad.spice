.subckt biquad vinp vinn outp outn vcm ibias2 ibias3 rlp rlpb p1 p1b p2 p2b p1e p1eb p2e p2eb
+ lp_sel0 lp_sel1 lp_sel2 lp_sel3 pd avdd vss
xnetwork vinp vinn s1p s1n v1p v1n s2p s2n outp outn vcm rlp rlpb p1 p1b p2 p2b p1e p1eb p2e p2eb
+ lp_sel0 lp_sel1 lp_sel2 lp_sel3 avdd vss biquad_network
xa2 s1p s1n v1p v1n vcm ibias2 p1 p1b p2 p2b pd avdd vss ota
xa3 s2p s2n outp outn vcm ibias3 p1 p1b p2 p2b pd avdd vss ota
.ends biquad
