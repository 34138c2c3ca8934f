SAR controller sequence check on the RTL

.include sar_ctrl_rtl.spice

* Defaults for a run by hand
.param vdd=1.8

* Supply
vsupply vdd 0 {vdd}

* Clock and reset
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd})
rrst rst_src rst_n 100

* Window flags
* hi crosses half the supply at 10.7 us and 40.7 us, between clock edges.
vhi hi_src 0 pwl(0 0 10.2u 0 11.2u {vdd} 40.2u {vdd} 41.2u 0)
rhi hi_src hi 10k
vlo lo_src 0 0
rlo lo_src lo 10k

* Comparator pattern
* Constant 1 for the first two conversions (code 1023), then 1 for the first
* decision only (code 512), which lies inside the quiet window.
vcmp cmp_src 0 pwl(0 {vdd} 41u {vdd} 41.005u 0
+ 46.6u 0 46.605u {vdd} 47.4u {vdd} 47.405u 0
+ 62.6u 0 62.605u {vdd} 63.4u {vdd} 63.405u 0)
rcmp cmp_src cmp 100

* Quiet count of two conversions
vq0 q0_src 0 {vdd}
rq0 q0_src quiet_exp0 100
vq1 quiet_exp1 0 0
vq2 quiet_exp2 0 0
vq3 quiet_exp3 0 0

xctrl vdd 0 clk rst_n hi lo cmp quiet_exp0 quiet_exp1 quiet_exp2 quiet_exp3
+ sample cmp_clk dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid awake unknown
+ sar_ctrl_rtl

* Loads of the samplers, comparator and drivers
csample sample 0 20f
ccmp_clk cmp_clk 0 20f
cdp8 dp8 0 20f
cdn8 dn8 0 20f
cdp0 dp0 0 5f
cdn0 dn0 0 5f

* Code as a number
bcode code_value 0 v=u(v(code0)-vdd/2) + 2*u(v(code1)-vdd/2) + 4*u(v(code2)-vdd/2)
+ + 8*u(v(code3)-vdd/2) + 16*u(v(code4)-vdd/2) + 32*u(v(code5)-vdd/2)
+ + 64*u(v(code6)-vdd/2) + 128*u(v(code7)-vdd/2) + 256*u(v(code8)-vdd/2)
+ + 512*u(v(code9)-vdd/2)

.control
tran 5n 90u

* Sequence of the first conversion after the wake
meas tran t_awake_rise when v(awake)={vdd/2} rise=1
meas tran t_awake_fall when v(awake)={vdd/2} fall=1
meas tran t_sample_open when v(sample)={vdd/2} fall=1
meas tran t_cmp_clk when v(cmp_clk)={vdd/2} rise=1
meas tran t_plate when v(dn8)={vdd/2} rise=1
meas tran t_valid when v(valid)={vdd/2} rise=1
meas tran t_sample_close when v(sample)={vdd/2} rise=1 td=15u
meas tran valid_area integ v(valid) from=0 to=90u
meas tran unknown_max max v(unknown) from=0 to=90u
meas tran code_constant find v(code_value) at=30u
meas tran code_quiet find v(code_value) at=85u
meas tran supply find v(vdd) at=1u
meas tran awake_end find v(awake) at=89u

* Report in microseconds after the wake
let awake_rise_us = t_awake_rise * 1e6
let awake_fall_us = t_awake_fall * 1e6
let sample_open_after_wake_us = (t_sample_open - t_awake_rise) * 1e6
let cmp_clk_after_wake_us = (t_cmp_clk - t_awake_rise) * 1e6
let plate_after_wake_us = (t_plate - t_awake_rise) * 1e6
let valid_after_wake_us = (t_valid - t_awake_rise) * 1e6
let sample_close_after_wake_us = (t_sample_close - t_awake_rise) * 1e6
let valid_pulses = floor(valid_area / (supply * 1u) + 0.5)
let unknown = floor(unknown_max / supply + 0.5)
let awake_at_end = floor(awake_end / supply + 0.5)
print awake_rise_us awake_fall_us sample_open_after_wake_us cmp_clk_after_wake_us
print plate_after_wake_us valid_after_wake_us sample_close_after_wake_us
print valid_pulses code_constant code_quiet unknown awake_at_end
.endc
.end
