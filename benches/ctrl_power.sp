SAR controller supply current on kit cell transistors

.include ../build/sar_ctrl_gates.spice

* Defaults for a run by hand
.param vdd=1.8

* Logic supply, measured alone
vlogic vdd 0 {vdd}

* Clock and reset
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd})
rrst rst_src rst_n 100

* Window flags
* hi crosses half the supply at 36.7 us and stays up, so the macro converts
* without a break after that.
vhi hi_src 0 pwl(0 0 36.2u 0 37.2u {vdd})
rhi hi_src hi 10k
vlo lo_src 0 0
rlo lo_src lo 10k

* Comparator toggling every second decision
vcmp cmp_src 0 pulse(0 {vdd} 0.7u 5n 5n 995n 2u)
rcmp cmp_src cmp 100

* Quiet count of one conversion
vq0 quiet_exp0 0 0
vq1 quiet_exp1 0 0
vq2 quiet_exp2 0 0
vq3 quiet_exp3 0 0

xctrl vdd 0 clk rst_n hi lo cmp quiet_exp0 quiet_exp1 quiet_exp2 quiet_exp3
+ sample cmp_clk dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid awake
+ sar_ctrl_gates

* Loads of the samplers, comparator and drivers
csample sample 0 20f
ccmp_clk cmp_clk 0 20f
cdp0 dp0 0 10f
cdp1 dp1 0 10f
cdp2 dp2 0 10f
cdp3 dp3 0 10f
cdp4 dp4 0 10f
cdp5 dp5 0 10f
cdp6 dp6 0 10f
cdp7 dp7 0 10f
cdp8 dp8 0 10f
cdn0 dn0 0 10f
cdn1 dn1 0 10f
cdn2 dn2 0 10f
cdn3 dn3 0 10f
cdn4 dn4 0 10f
cdn5 dn5 0 10f
cdn6 dn6 0 10f
cdn7 dn7 0 10f
cdn8 dn8 0 10f

* Wiring of the digital outputs
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f
ccode7 code7 0 5f
ccode8 code8 0 5f
ccode9 code9 0 5f
cvalid valid 0 5f
cawake awake 0 5f

.control
tran 1n 71u

* Sleep from 5 us to 35 us, conversion from the edge at 54.5 us to the one at 70.5 us
meas tran i_sleep avg i(vlogic) from=5u to=35u
meas tran i_active avg i(vlogic) from=54.25u to=70.25u
meas tran t_awake_rise when v(awake)={vdd/2} rise=1
meas tran valid_area integ v(valid) from=35u to=71u
meas tran supply find v(vdd) at=1u

let logic_sleep_na = -i_sleep * 1e9
let logic_active_ua = -i_active * 1e6
let awake_rise_us = t_awake_rise * 1e6
let valid_pulses = floor(valid_area / (supply * 1u) + 0.5)
print logic_sleep_na logic_active_ua awake_rise_us valid_pulses
.endc
.end
