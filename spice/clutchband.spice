.subckt clutchband inp inn outp outn vcm clk pd rst_hp rst_lp leak_connect leak_clear hp_sel0 hp_sel1 hp_sel2 hp_sel3
+ lp_sel0 lp_sel1 lp_sel2 lp_sel3 bias_ok avdd dvdd vss

* REFERENCE AND CLOCKS
xbias pd ibn1 ibn2 ibn3 bias_ok avdd vss bias
xclock clk rst_hp rst_lp leak_connect leak_clear p1 p1b p2 p2b p1e p1eb p2e p2eb lk1 lk1b lkh lkhb rhp rhpb rlp rlpb dvdd vss
+ clock_gen

* SIGNAL PATH
xgain inp inn midp midn vcm ibn1 rhp rhpb lk1 lkh hp_sel0 hp_sel1 hp_sel2 hp_sel3
+ p1 p1b p2 p2b p1e pd avdd vss gain_stage
xbiquad midp midn outp outn vcm ibn2 ibn3 rlp rlpb p1 p1b p2 p2b p1e p1eb p2e p2eb
+ lp_sel0 lp_sel1 lp_sel2 lp_sel3 pd avdd vss biquad

* WIRE LOADS
* Phase and reset nets run across the whole macro, about 300 um each on metal2.
cw_p1 p1 vss 25f
cw_p1b p1b vss 25f
cw_p2 p2 vss 25f
cw_p2b p2b vss 25f
cw_p1e p1e vss 20f
cw_p1eb p1eb vss 20f
cw_p2e p2e vss 20f
cw_p2eb p2eb vss 20f
cw_lk1 lk1 vss 15f
cw_lk1b lk1b vss 15f
cw_lkh lkh vss 15f
cw_lkhb lkhb vss 15f
cw_rhp rhp vss 15f
cw_rhpb rhpb vss 15f
cw_rlp rlp vss 15f
cw_rlpb rlpb vss 15f
cw_midp midp vss 10f
cw_midn midn vss 10f
cw_ibn1 ibn1 vss 8f
cw_ibn2 ibn2 vss 12f
cw_ibn3 ibn3 vss 12f
.ends clutchband
