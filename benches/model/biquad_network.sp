clutchband model parameters: biquad capacitor ratios

* The phase lines are held so that each branch sits between a driven plate and a summing node held
* at vcm by a sense source, as in its charge transfer: copy one1 has integrator 1 sampling and
* transferring at once (p1 and p2e high), copies two_p and two_n do the same for integrator 2 (p2
* and p1e high). Each array's left plate is driven at 0 or 90 degrees, so one summing-node current
* gives two arrays: G and A, or C and F. The integrating capacitors B and D come from the same
* copies, through drives of their own. The code is stepped with lp_sel.

* SUPPLIES, PHASES AND CODE
vavdd avdd 0 {vdd}
vvss vss 0 0
vvcm vcm 0 {vdd/2}
vhigh high 0 {vdd}
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
esel0 sel0 0 bit0 0 {vdd}
esel1 sel1 0 bit1 0 {vdd}
esel2 sel2 0 bit2 0 {vdd}
esel3 sel3 0 bit3 0 {vdd}

* INTEGRATOR 1: G from vinn, A from v2p, B from v1n into s1p (and the mirror into s1n)
* ports: vinp vinn s1p s1n v1p v1n s2p s2n v2p v2n vcm rlp rlpb p1 p1b p2 p2b p1e p1eb p2e p2eb sel avdd vss
xone1 a_vinp a_vinn a_s1p a_s1n a_v1p a_v1n a_s2p a_s2n a_v2p a_v2n vcm vss high high vss vss high vss high high vss
+ sel0 sel1 sel2 sel3 avdd vss biquad_network
va_vinp a_vinp 0 dc {vdd/2} ac 1
va_vinn a_vinn 0 dc {vdd/2} ac 1
va_v2p a_v2p 0 dc {vdd/2} ac 1 90
va_v2n a_v2n 0 dc {vdd/2} ac 1 90
va_s1p a_s1p 0 dc {vdd/2}
va_s1n a_s1n 0 dc {vdd/2}
va_v1p a_v1p 0 dc {vdd/2}
va_v1n a_v1n 0 dc {vdd/2}
va_s2p a_s2p 0 dc {vdd/2}
va_s2n a_s2n 0 dc {vdd/2}

xbint1 b_vinp b_vinn b_s1p b_s1n b_v1p b_v1n b_s2p b_s2n b_v2p b_v2n vcm vss high high vss vss high vss high high vss
+ sel0 sel1 sel2 sel3 avdd vss biquad_network
vb_vinp b_vinp 0 dc {vdd/2}
vb_vinn b_vinn 0 dc {vdd/2}
vb_v2p b_v2p 0 dc {vdd/2}
vb_v2n b_v2n 0 dc {vdd/2}
vb_s1p b_s1p 0 dc {vdd/2}
vb_s1n b_s1n 0 dc {vdd/2}
vb_v1p b_v1p 0 dc {vdd/2} ac 1
vb_v1n b_v1n 0 dc {vdd/2} ac 1
vb_s2p b_s2p 0 dc {vdd/2}
vb_s2n b_s2n 0 dc {vdd/2}

* INTEGRATOR 2, P SIDE: C from v1n, F from v2p into s2p; D of the n side from v2p into s2n
xtwop c_vinp c_vinn c_s1p c_s1n c_v1p c_v1n c_s2p c_s2n c_v2p c_v2n vcm vss high vss high high vss high vss vss high
+ sel0 sel1 sel2 sel3 avdd vss biquad_network
vc_vinp c_vinp 0 dc {vdd/2}
vc_vinn c_vinn 0 dc {vdd/2}
vc_v1p c_v1p 0 dc {vdd/2}
vc_v1n c_v1n 0 dc {vdd/2} ac 1
vc_v2p c_v2p 0 dc {vdd/2} ac 1 90
vc_v2n c_v2n 0 dc {vdd/2}
vc_s1p c_s1p 0 dc {vdd/2}
vc_s1n c_s1n 0 dc {vdd/2}
vc_s2p c_s2p 0 dc {vdd/2}
vc_s2n c_s2n 0 dc {vdd/2}

* INTEGRATOR 2, N SIDE: C from v1p, F from v2n into s2n; D of the p side from v2n into s2p
xtwon d_vinp d_vinn d_s1p d_s1n d_v1p d_v1n d_s2p d_s2n d_v2p d_v2n vcm vss high vss high high vss high vss vss high
+ sel0 sel1 sel2 sel3 avdd vss biquad_network
vd_vinp d_vinp 0 dc {vdd/2}
vd_vinn d_vinn 0 dc {vdd/2}
vd_v1p d_v1p 0 dc {vdd/2} ac 1
vd_v1n d_v1n 0 dc {vdd/2}
vd_v2p d_v2p 0 dc {vdd/2}
vd_v2n d_v2n 0 dc {vdd/2} ac 1 90
vd_s1p d_s1p 0 dc {vdd/2}
vd_s1n d_s1n 0 dc {vdd/2}
vd_s2p d_s2p 0 dc {vdd/2}
vd_s2n d_s2n 0 dc {vdd/2}

.control
set num_threads=1
let omega = 2 * pi * 10k
let code = 1
while code < 16
  alter vbit0 dc = code % 2 >= 1
  alter vbit1 dc = code % 4 >= 2
  alter vbit2 dc = code % 8 >= 4
  alter vbit3 dc = code >= 8
  ac lin 1 10k 10k
  * A summing-node source carries j omega C v from each array: the 0 degree drive shows in the
  * imaginary part and the 90 degree one in the real part.
  let g_p = abs(imag(i(va_s1p))) / const.omega * 1e15
  let g_n = abs(imag(i(va_s1n))) / const.omega * 1e15
  let a_p = abs(real(i(va_s1p))) / const.omega * 1e15
  let a_n = abs(real(i(va_s1n))) / const.omega * 1e15
  let c_p = abs(imag(i(vc_s2p))) / const.omega * 1e15
  let c_n = abs(imag(i(vd_s2n))) / const.omega * 1e15
  let f_p = abs(real(i(vc_s2p))) / const.omega * 1e15
  let f_n = abs(real(i(vd_s2n))) / const.omega * 1e15
  let b_ff = 0.5 * (mag(i(vb_s1p)) + mag(i(vb_s1n))) / const.omega * 1e15
  let d_ff = 0.5 * (abs(real(i(vd_s2p))) + abs(real(i(vc_s2n)))) / const.omega * 1e15
  let g_ff = 0.5 * (g_p + g_n)
  let a_ff = 0.5 * (a_p + a_n)
  let c_ff = 0.5 * (c_p + c_n)
  let f_ff = 0.5 * (f_p + f_n)
  let side_pct = 100 * abs(g_p - g_n) / g_ff + 100 * abs(a_p - a_n) / a_ff + 100 * abs(c_p - c_n) / c_ff + 100 * abs(f_p - f_n) / f_ff
  let g_over_b = g_ff / b_ff
  let a_over_b = a_ff / b_ff
  let c_over_d = c_ff / d_ff
  let f_over_d = f_ff / d_ff
  set c = "$&const.code"
  echo "g_over_b_code$c = $&g_over_b"
  echo "a_over_b_code$c = $&a_over_b"
  echo "c_over_d_code$c = $&c_over_d"
  echo "f_over_d_code$c = $&f_over_d"
  echo "side_difference_pct_code$c = $&side_pct"
  if code = 8
    echo "b_ff = $&b_ff"
    echo "d_ff = $&d_ff"
  end
  let code = code + 1
end
.endc
.end
