clutchband capacitor ratios at the cap corners

* Each ratio-setting capacitor of the two networks, built as they are from 2 x 2 um units, driven
* into its own sense source. Equal ratios at every corner show that the edge term cancels.
vdrive drive 0 dc {vdd/2} ac 1

* GAIN STAGE
xcin drive s_cin sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1100 m=1100
xcf drive s_cf sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=110 m=110
xcl drive s_cl sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8
vcin s_cin 0 0
vcf s_cf 0 0
vcl s_cl 0 0

* BIQUAD AT CODE 8
xcg drive s_g sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8
xca drive s_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8
xcc drive s_c sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
xcfd drive s_f sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
xcb drive s_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=124 m=124
vg s_g 0 0
va s_a 0 0
vc s_c 0 0
vf s_f 0 0
vb s_b 0 0

.control
ac lin 1 1meg 1meg
let unit_ff = mag(i(vcl)) / (2 * pi * 1e6) / 8 * 1e15
let cin_over_cf = mag(i(vcin)) / mag(i(vcf))
let cl_over_cf = mag(i(vcl)) / mag(i(vcf))
let g_over_b = mag(i(vg)) / mag(i(vb))
let a_over_b = mag(i(va)) / mag(i(vb))
let c_over_b = mag(i(vc)) / mag(i(vb))
let f_over_b = mag(i(vf)) / mag(i(vb))
print unit_ff cin_over_cf cl_over_cf g_over_b a_over_b c_over_b f_over_b
.endc
.end
