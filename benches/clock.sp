clutchband clock generator alone: non-overlap, early-phase lead, leak and hold phases, gate supply current

.param period = {1/345.6k}
.param skew = 10n
.csparam period_value = {period}
.csparam dvdd_value = {dvdd}

* SUPPLIES
* vdd is avdd. The gating cells and switches that the phases drive have avdd of their own, so
* that the current drawn where dvdd and avdd differ can be read apart from clock_gen's.
vdvdd dvdd 0 {dvdd}
vavdd avdd 0 {vdd}
vsource source 0 {dvdd}
vvcm vcm 0 {vdd/2}

* CLOCK AND SEQUENCER OUTPUTS
* Clock k rises at k periods. The sequencer moves its outputs 10 ns after a clock edge, as its flops
* and buffers do: rst_lp falls at the rising edge of clock 2 and rst_hp at that of clock 3. The leak
* connect request is set for clocks 18 and 34, as once in 16 clocks, and for clocks 36 to 38, as in
* FAST, and the clear request follows each half a clock later.
vclock clock_raw 0 pulse(0 {dvdd} {period} 2n 2n {period/2 - 2n} {period})
vrst_lp rst_lp_raw 0 pwl(0 {dvdd} {2*period + skew} {dvdd} {2*period + skew + 2n} 0)
vrst_hp rst_hp_raw 0 pwl(0 {dvdd} {3*period + skew} {dvdd} {3*period + skew + 2n} 0)
vconnect connect_raw 0 pwl(0 0 {18*period + skew} 0 {18*period + skew + 2n} {dvdd}
+ {19*period + skew} {dvdd} {19*period + skew + 2n} 0
+ {34*period + skew} 0 {34*period + skew + 2n} {dvdd}
+ {35*period + skew} {dvdd} {35*period + skew + 2n} 0
+ {36*period + skew} 0 {36*period + skew + 2n} {dvdd}
+ {39*period + skew} {dvdd} {39*period + skew + 2n} 0)
vclear clear_raw 0 pwl(0 0 {18.5*period + skew} 0 {18.5*period + skew + 2n} {dvdd}
+ {19.5*period + skew} {dvdd} {19.5*period + skew + 2n} 0
+ {34.5*period + skew} 0 {34.5*period + skew + 2n} {dvdd}
+ {35.5*period + skew} {dvdd} {35.5*period + skew + 2n} 0
+ {36.5*period + skew} 0 {36.5*period + skew + 2n} {dvdd}
+ {39.5*period + skew} {dvdd} {39.5*period + skew + 2n} 0)
xclock_buf clock_raw 0 0 source source clk sky130_fd_sc_hd__buf_2
xrst_lp_buf rst_lp_raw 0 0 source source rst_lp sky130_fd_sc_hd__buf_2
xrst_hp_buf rst_hp_raw 0 0 source source rst_hp sky130_fd_sc_hd__buf_2
xconnect_buf connect_raw 0 0 source source leak_connect sky130_fd_sc_hd__buf_2
xclear_buf clear_raw 0 0 source source leak_clear sky130_fd_sc_hd__buf_2

xdut clk rst_hp rst_lp leak_connect leak_clear p1 p1b p2 p2b p1e p1eb p2e p2eb lk1 lk1b lkh lkhb rhp rhpb rlp rlpb
+ dvdd 0 clock_gen

* SWITCH-GATE LOADS
* One gating pair of gain_network or biquad_network, its code input high from the sequencer. The
* biquad's pairs are sized with their bit's weight, 1, 2, 4 and 8.
.subckt gating_load in avdd dvdd
xnand in dvdd 0 0 avdd avdd gated_b sky130_fd_sc_hd__nand2_1
xinv gated_b 0 0 avdd avdd gated sky130_fd_sc_hd__inv_1
cw_gated_b gated_b 0 5.5f
cw_gated gated 0 4f
.ends gating_load

.subckt gating_load2 in avdd dvdd
xnand in dvdd 0 0 avdd avdd gated_b sky130_fd_sc_hd__nand2_2
xinv gated_b 0 0 avdd avdd gated sky130_fd_sc_hd__inv_2
cw_gated_b gated_b 0 5.5f
cw_gated gated 0 4f
.ends gating_load2

.subckt gating_load4 in avdd dvdd
xnand in dvdd 0 0 avdd avdd gated_b sky130_fd_sc_hd__nand2_4
xinv gated_b 0 0 avdd avdd gated sky130_fd_sc_hd__inv_4
cw_gated_b gated_b 0 5.5f
cw_gated gated 0 4f
.ends gating_load4

.subckt gating_load8 in avdd dvdd
xnand in dvdd 0 0 avdd avdd gated_b sky130_fd_sc_hd__nand2_8
xinv gated_b 0 0 avdd avdd gated sky130_fd_sc_hd__inv_8
cw_gated_b gated_b 0 5.5f
cw_gated gated 0 4f
.ends gating_load8

* p1 and p2 each reach the four biquad gating pairs and four CMFB switches in each of the three OTAs
xg_p1_0 p1 avdd dvdd gating_load
xg_p1_1 p1 avdd dvdd gating_load2
xg_p1_2 p1 avdd dvdd gating_load4
xg_p1_3 p1 avdd dvdd gating_load8
xs_p1 vcm p1 vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=12 m=12
xs_p1b vcm p1b vcm avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=6 m=6
cw_p1 p1 0 25f
cw_p1b p1b 0 25f

xg_p2_0 p2 avdd dvdd gating_load
xg_p2_1 p2 avdd dvdd gating_load2
xg_p2_2 p2 avdd dvdd gating_load4
xg_p2_3 p2 avdd dvdd gating_load8
xs_p2 vcm p2 vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=12 m=12
xs_p2b vcm p2b vcm avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=6 m=6
cw_p2 p2 0 25f
cw_p2b p2b 0 25f

* Early phases and their complements each reach four biquad gating cells
xg_p1e_0 p1e avdd dvdd gating_load
xg_p1e_1 p1e avdd dvdd gating_load2
xg_p1e_2 p1e avdd dvdd gating_load4
xg_p1e_3 p1e avdd dvdd gating_load8
xg_p1eb_0 p1eb avdd dvdd gating_load
xg_p1eb_1 p1eb avdd dvdd gating_load2
xg_p1eb_2 p1eb avdd dvdd gating_load4
xg_p1eb_3 p1eb avdd dvdd gating_load8
xg_p2e_0 p2e avdd dvdd gating_load
xg_p2e_1 p2e avdd dvdd gating_load2
xg_p2e_2 p2e avdd dvdd gating_load4
xg_p2e_3 p2e avdd dvdd gating_load8
xg_p2eb_0 p2eb avdd dvdd gating_load
xg_p2eb_1 p2eb avdd dvdd gating_load2
xg_p2eb_2 p2eb avdd dvdd gating_load4
xg_p2eb_3 p2eb avdd dvdd gating_load8
cw_p1e p1e 0 20f
cw_p1eb p1eb 0 20f
cw_p2e p2e 0 20f
cw_p2eb p2eb 0 20f

* lk1 and lkh each reach one gating cell of gain_network
xg_lk1_0 lk1 avdd dvdd gating_load
xg_lkh_0 lkh avdd dvdd gating_load
cw_lk1 lk1 0 15f
cw_lk1b lk1b 0 15f
cw_lkh lkh 0 15f
cw_lkhb lkhb 0 15f

* Resets drive the gain-stage reset switches and the four biquad reset gates
xs_rhp vcm rhp vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 mult=2 m=2
xs_rhpb vcm rhpb vcm avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 mult=2 m=2
xs_rlp vcm rlp vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4
xs_rlpb vcm rlpb vcm avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4
cw_rhp rhp 0 15f
cw_rhpb rhpb 0 15f
cw_rlp rlp 0 15f
cw_rlpb rlpb 0 15f

* A 3 ns step limit. The edge figures have not been compared with a finer step since the
* transients moved to xmu = 0.4; the clock rows keep 18 ns or more of margin.
.save v(p1) v(p2) v(p1e) v(p2e) v(lk1) v(lkh) i(vavdd) i(vdvdd)

.control
let stop_time = 40.5 * period_value
tran 10n $&stop_time 0 3n

* NON-OVERLAP, EARLY-PHASE LEAD AND WINDOW
* Clock k is judged from its rising edge to the middle of its next p1.
let threshold = dvdd_value / 2
let nonoverlap_ns = 1e9
let lead_p1_ns = 1e9
let lead_p2_ns = 1e9
let window_ns = 1e9
let k = 3
while k < 39
  let rising = k * period_value
  let falling = (k + 0.5) * period_value
  let high_mid = (k + 0.25) * period_value
  let low_mid = (k + 0.75) * period_value
  meas tran gap_p1_p2 trig v(p1) val=$&threshold td=$&high_mid fall=1 targ v(p2) val=$&threshold td=$&high_mid rise=1
  meas tran gap_p2_p1 trig v(p2) val=$&threshold td=$&low_mid fall=1 targ v(p1) val=$&threshold td=$&low_mid rise=1
  meas tran lead_p1 trig v(p1e) val=$&threshold td=$&high_mid fall=1 targ v(p1) val=$&threshold td=$&high_mid fall=1
  meas tran lead_p2 trig v(p2e) val=$&threshold td=$&low_mid fall=1 targ v(p2) val=$&threshold td=$&low_mid fall=1
  let nonoverlap_ns = min(nonoverlap_ns, 1e9 * min(gap_p1_p2, gap_p2_p1))
  let lead_p1_ns = min(lead_p1_ns, 1e9 * lead_p1)
  let lead_p2_ns = min(lead_p2_ns, 1e9 * lead_p2)
  meas tran width_p1e trig v(p1e) val=$&threshold td=$&rising rise=1 targ v(p1e) val=$&threshold td=$&rising fall=1
  meas tran width_p2e trig v(p2e) val=$&threshold td=$&falling rise=1 targ v(p2e) val=$&threshold td=$&falling fall=1
  let window_ns = min(window_ns, 1e9 * min(width_p1e, width_p2e))
  let k = k + 1
end

* LEAK AND HOLD PHASES
* lk1 is expected in clocks 18, 34 and 36 to 38. lkh must be low through p1 of exactly those
* clocks and high through every p2, and it must fall before p1e rises and rise after p1e falls.
let lk1_errors = 0
let lkh_errors = 0
let hold_gap_ns = 1e9
let k = 1
while k < 40
  let start = k * period_value
  let stop = (k + 1) * period_value
  let p1_start = (k + 0.05) * period_value
  let p1_stop = (k + 0.48) * period_value
  let p2_start = (k + 0.55) * period_value
  let p2_stop = (k + 0.98) * period_value
  let expected = (k eq 18) + (k eq 34) + (k ge 36) * (k le 38)
  meas tran lk1_peak max v(lk1) from=$&start to=$&stop
  meas tran lkh_p1_peak max v(lkh) from=$&p1_start to=$&p1_stop
  meas tran lkh_p1_low min v(lkh) from=$&p1_start to=$&p1_stop
  meas tran lkh_p2_low min v(lkh) from=$&p2_start to=$&p2_stop
  let lk1_errors = lk1_errors + ((lk1_peak gt threshold) ne expected)
  let held_in_p1 = expected * (lkh_p1_peak lt threshold) + (1 - expected) * (lkh_p1_low gt threshold)
  let lkh_errors = lkh_errors + (held_in_p1 eq 0) + (lkh_p2_low lt threshold)
  if expected
    let high_mid = (k + 0.25) * period_value
    meas tran hold_lead trig v(lkh) val=$&threshold td=$&start fall=1 targ v(p1e) val=$&threshold td=$&start rise=1
    meas tran hold_lag trig v(p1e) val=$&threshold td=$&high_mid fall=1 targ v(lkh) val=$&threshold td=$&high_mid rise=1
    let hold_gap_ns = min(hold_gap_ns, 1e9 * min(hold_lead, hold_lag))
  end
  let k = k + 1
end

* SUPPLY CURRENTS
* The quiet windows sit inside p1 and p2 of clock 20, away from every edge.
let count_start = 19 * period_value
let count_stop = 35 * period_value
meas tran gate_avdd avg i(vavdd) from=$&count_start to=$&count_stop
meas tran clock_dvdd avg i(vdvdd) from=$&count_start to=$&count_stop
let quiet_p1_start = 20.2 * period_value
let quiet_p1_stop = 20.45 * period_value
let quiet_p2_start = 20.7 * period_value
let quiet_p2_stop = 20.95 * period_value
meas tran quiet_p1 avg i(vavdd) from=$&quiet_p1_start to=$&quiet_p1_stop
meas tran quiet_p2 avg i(vavdd) from=$&quiet_p2_start to=$&quiet_p2_stop
let gate_avdd_ua = -1e6 * gate_avdd
let gate_static_na = -1e9 * min(quiet_p1, quiet_p2)
let clock_dvdd_ua = -1e6 * clock_dvdd

print nonoverlap_ns lead_p1_ns lead_p2_ns window_ns lk1_errors lkh_errors hold_gap_ns gate_avdd_ua gate_static_na clock_dvdd_ua
.endc

.end
