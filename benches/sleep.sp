* eggwake_sar sleep current bench
.include macro.spice
.include ../build/sar_ctrl_routed.spice

* logic supply, apart so that the logic's current reads alone
Vvdd_logic vdd_logic 0 {vdd}

* clock, 1 MHz, running in sleep too with 5 ns edges
* The edges are written out point by point, so that every clock edge is a run of
* breakpoints. With plain pulse edges the time step spans a whole edge and the
* kit flops can settle into the wrong state.
Vclk clk_src 0 pwl(0n 0 500n 0 500.5n {0.1*vdd} 501n {0.2*vdd} 501.5n {0.3*vdd} 502n {0.4*vdd}
+ 502.5n {0.5*vdd} 503n {0.6*vdd} 503.5n {0.7*vdd} 504n {0.8*vdd} 504.5n {0.9*vdd} 505n {vdd}
+ 506n {vdd} 507n {vdd} 508n {vdd} 510n {vdd} 512n {vdd} 515n {vdd} 985n {vdd} 985.5n {0.9*vdd}
+ 986n {0.8*vdd} 986.5n {0.7*vdd} 987n {0.6*vdd} 987.5n {0.5*vdd} 988n {0.4*vdd}
+ 988.5n {0.3*vdd} 989n {0.2*vdd} 989.5n {0.1*vdd} 990n 0 991n 0 992n 0 993n 0 995n 0 997n 0
+ 1000n 0) r=0
Rclk clk_src clk 100

* modelled sensor inside the window
.param vcm=0.6 vd=0.01
Vsp sp 0 {vcm+vd/2}
Vsn sn 0 {vcm-vd/2}

* routed controller on transistors, with its clock tree, port buffers and wire loads
Xctrl vdd_logic 0 clk rst_n hi lo outp quiet_exp0 quiet_exp1 quiet_exp2 quiet_exp3
+ sample cmp_clk dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid awake
+ sar_ctrl_routed

.csparam u0v={u0}

.control
save i(Vvdd) i(Vvdd_logic) i(Vvref) i(Vu0) v(awake) v(vdd) v(xanalog.xdetector.s0)
tran 10n 40u

* working state: IZ within 5 % of U0/R0 over the whole window
meas tran s0_min min v(xanalog.xdetector.s0) from=20u to=40u
meas tran s0_max max v(xanalog.xdetector.s0) from=20u to=40u
let bias_ok = (s0_min gt 0.95 * u0v) * (s0_max lt 1.05 * u0v)
if bias_ok = 0
  echo "check: the detector's bias is not at its working point (v(s0) $&s0_min to $&s0_max V)"
end

* average over twenty clock cycles, after reset and settling
meas tran i_vdd avg i(Vvdd) from=20u to=40u
meas tran i_logic avg i(Vvdd_logic) from=20u to=40u
meas tran i_vref avg i(Vvref) from=20u to=40u
meas tran i_u0 avg i(Vu0) from=20u to=40u
meas tran awake_max max v(awake) from=3u to=40u
let half = v(vdd)[0] / 2
if awake_max > half
  echo "check: the macro woke with its input inside the window"
end
let analog_na = -(i_vdd + i_vref + i_u0) * 1e9
let logic_na = -i_logic * 1e9
let total_na = analog_na + logic_na
echo "analog_na = $&analog_na"
echo "logic_na = $&logic_na"
if awake_max < half & bias_ok = 1
  echo "current_na = $&total_na"
end
.endc
.end
