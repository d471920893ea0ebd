clutchband biquad alone: wake-up with mismatch and the return from code 15

* The biquad wakes as in the whole circuit, driven by the bias block, clock_gen and the sequencer,
* and loaded by the SAR. The gain stage is left out. In reset and after it, its output is a DC
* level equal to A1's offset, so the biquad's input is held at a fixed differential level through
* about the gain stage's output resistance. The record runs about six of the biquad's 45 us time
* constants past ready.
.param hp_code = 8
.param lp_code = 8
.param t_en = 2u
.param vin_diff = 0
.param period = {1/345.6k}
.param rstage = 1k

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbench vbench 0 {vdd}
vvss vss 0 0
vref vref 0 {vdd/2}
rref vref vcm 1k

* INPUT
vmidp srcp vcm {vin_diff/2}
vmidn srcn vcm {-vin_diff/2}
rmidp srcp midp {rstage}
rmidn srcn midn {rstage}

* CLOCK AND ENABLE
vclocksup clocksup 0 {dvdd}
vclock clock_raw 0 pulse(0 {dvdd} 0 2n 2n {period/2 - 2n} {period})
xclkbuf clock_raw vss vss clocksup clocksup clk sky130_fd_sc_hd__buf_2
ven en_raw 0 pwl(0 0 {t_en} 0 {t_en + 2n} {dvdd})

.include include/sequencer.spice

* DEVICE UNDER TEST
.include ../spice/biquad.spice
xbias pd ibn1 ibn2 ibn3 bias_ok avdd vss bias
xclock clk rst_hp rst_lp leak_connect leak_clear p1 p1b p2 p2b p1e p1eb p2e p2eb lk1 lk1b lkh lkhb rhp rhpb rlp rlpb dvdd vss
+ clock_gen
xbiquad midp midn outp outn vcm ibn2 ibn3 rlp rlpb p1 p1b p2 p2b p1e p1eb p2e p2eb
+ lp_sel0 lp_sel1 lp_sel2 lp_sel3 pd avdd vss biquad

* GAIN STAGE LOADS
* A1's reference input, and its switch and gating gates on the clock and reset lines, lumped.
xref1 ibn1 ibn1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2
cl_p1 p1 vss 3f
cl_p1b p1b vss 2f
cl_p2 p2 vss 3f
cl_p2b p2b vss 2f
cl_p1e p1e vss 3f
cl_lk1 lk1 vss 3f
cl_lkh lkh vss 3f
cl_rhp rhp vss 15f
cl_rhpb rhpb vss 12f

* WIRE LOADS
* As in the whole circuit.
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

* SAR LOAD
* Tracks during the low half of one clock in 22 and ends at the rising edge of clk.
* Between tracks the converter leaves its capacitors at vcm, the worst kick for the filter.
vtrack track_raw 0 pulse(0 {vdd} {period/2 + 20n} 2n 2n {period/2 - 24n} {22*period})
vclear clear_raw 0 pulse(0 {vdd} {6*period} 2n 2n {period/2} {22*period})
xtrkbuf track_raw vss vss vbench vbench track sky130_fd_sc_hd__buf_2
xtrkinv track_raw vss vss vbench vbench trackb sky130_fd_sc_hd__inv_2
xclrbuf clear_raw vss vss vbench vbench clear sky130_fd_sc_hd__buf_2
xclrinv clear_raw vss vss vbench vbench clearb sky130_fd_sc_hd__inv_2
xsw_np outp track sarp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsw_pp outp trackb sarp vbench sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsw_nn outn track sarn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsw_pn outn trackb sarn vbench sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcl_np vref clear sarp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcl_pp vref clearb sarp vbench sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcl_nn vref clear sarn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcl_pn vref clearb sarn vbench sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsar_p vref sarp sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mult=1 m=1
xsar_n vref sarn sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mult=1 m=1

.save v(clk) v(en_raw) v(rlp) v(ready) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 200n 350u
let clk = v(clk)
let en = v(en_raw)
let rlp = v(rlp)
let ready = v(ready)
let outp = v(outp)
let outn = v(outn)
wrdata biquad_wake.txt clk en rlp ready outp outn
.endc
.end
