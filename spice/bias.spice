.subckt bias pd ibn1 ibn2 ibn3 bias_ok avdd vss

* POWER-DOWN CONTROL
xpdn_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long L, leakage in power-down
xpdn_p pd_b pd avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long L, leakage in power-down
xclamp_n gate_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long L, leakage in power-down
xclamp_p gate_p pd_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long L, leakage in power-down
xclamp_ok sense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long L, leakage in power-down

* BETA MULTIPLIER
xm1 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 mult=2 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ weak inversion, long L for mirror matching
xm2 gate_p gate_n degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 mult=16 m=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ eight times m1, sets the resistor drop
xr degen vss vss sky130_fd_pr__res_high_po w=0.35 l=360 $ sets the reference current with the m2/m1 ratio
xm3 gate_p gate_p avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long L, mirror matching and output resistance
xm4 gate_n gate_p avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long L, mirror matching and output resistance

* START-UP
* The start-up device feeds gate_n until sense rises, which happens only above half the design current.
xstart start_on sense avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limits the start-up kick
xstart_en gate_n pd start_on avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long L, leakage in power-down

* CURRENT DETECTOR
* md is three times m1 with its own copy of the resistor, so it sinks more than the mirrored
* reference below half the design current and less above it.
xmu sense gate_p avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as m4
xmd sense gate_n detect vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 mult=6 m=6 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ square root of the m2 ratio
xrd detect vss vss sky130_fd_pr__res_high_po w=0.35 l=360 $ copy of the core resistor, so the detector tracks the reference
xok1_n sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long L, slow input edge
xok1_p sense_b sense avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long L, slow input edge
xok2_n bias_ok sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long L, leakage in power-down
xok2_p bias_ok sense_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long L, leakage in power-down

* OUTPUT MIRRORS
xout1 ibn1 gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 mult=5 m=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2.5 times m1, 0.5 uA
xout2 ibn2 gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 mult=5 m=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2.5 times m1, 0.5 uA
xout3 ibn3 gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 mult=5 m=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2.5 times m1, 0.5 uA

* WIRE LOADS
cw_pd_b pd_b vss 2.5f
cw_gate_n gate_n vss 12f
cw_gate_p gate_p vss 5f
cw_degen degen vss 4f
cw_start_on start_on vss 1.5f
cw_sense sense vss 4f
cw_detect detect vss 4f
cw_sense_b sense_b vss 2.5f
.ends bias
