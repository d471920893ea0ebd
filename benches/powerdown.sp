clutchband power-down supply current, whole circuit

* en low and clk stopped from the start; the current is read late in a transient, after the
* operating point's charges have leaked away, because an operating point can leave latches undecided.
.param hp_code = 8
.param lp_code = 8
.param t_en = 1
.param vin_dc = 0
.param avdd_ramp = 0
.param duty = 0
.param t_arm = 1
.param t_off = 20u
.param clock_on = 0

.include include/harness.spice
vtone tone 0 0

.save i(vavdd)
.tran 1u 200u
.meas tran iavdd_avg avg i(vavdd) from=100u to=200u
.meas tran avdd_na param='-iavdd_avg*1e9'
.end
