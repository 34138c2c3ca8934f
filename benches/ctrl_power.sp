SAR controller supply current on kit cell transistors

.include ../build/sar_ctrl_gates.spice

* Defaults for a run by hand
.param vdd=1.8

* Logic supply, measured alone
vlogic vdd 0 {vdd}

* Clock, 1 MHz with 5 ns edges
* The edges are written out point by point, so that every clock edge is a run of
* breakpoints. With plain pulse edges the time step spans a whole edge and the
* kit flops can settle into the wrong state.
vclk clk_src 0 pwl(0n 0 500n 0 500.5n {0.1*vdd} 501n {0.2*vdd} 501.5n {0.3*vdd} 502n {0.4*vdd}
+ 502.5n {0.5*vdd} 503n {0.6*vdd} 503.5n {0.7*vdd} 504n {0.8*vdd} 504.5n {0.9*vdd} 505n {vdd}
+ 506n {vdd} 507n {vdd} 508n {vdd} 510n {vdd} 512n {vdd} 515n {vdd} 985n {vdd} 985.5n {0.9*vdd}
+ 986n {0.8*vdd} 986.5n {0.7*vdd} 987n {0.6*vdd} 987.5n {0.5*vdd} 988n {0.4*vdd}
+ 988.5n {0.3*vdd} 989n {0.2*vdd} 989.5n {0.1*vdd} 990n 0 991n 0 992n 0 993n 0 995n 0 997n 0
+ 1000n 0) r=0
rclk clk_src clk 100

* Reset
vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd})
rrst rst_src rst_n 100

* Window flags
* hi crosses half the supply at 13.7 us and stays up, so the first conversion
* starts with cycle 1 at 16.5 us and the next one at 31.5 us.
vhi hi_src 0 pwl(0 0 13.2u 0 14.2u {vdd})
rhi hi_src hi 10k
vlo lo_src 0 0
rlo lo_src lo 10k

* Comparator
* It stands still in sleep, as the comparator is not clocked there, and then
* toggles every microsecond, which gives alternate decisions and code 341.
vcmp cmp_src 0 pulse(0 {vdd} 14.7u 5n 5n 995n 2u)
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

* Code as a number
bcode code_value 0 v=u(v(code0)-vdd/2) + 2*u(v(code1)-vdd/2) + 4*u(v(code2)-vdd/2)
+ + 8*u(v(code3)-vdd/2) + 16*u(v(code4)-vdd/2) + 32*u(v(code5)-vdd/2)
+ + 64*u(v(code6)-vdd/2) + 128*u(v(code7)-vdd/2) + 256*u(v(code8)-vdd/2)
+ + 512*u(v(code9)-vdd/2)

.control
save i(vlogic) i(vclk) v(awake) v(valid) v(vdd) v(code_value)
tran 20n 33u

* Sleep over 10 clock cycles, conversion over 16 from the start of cycle 1
* The sleep window closes before hi starts to rise, because the slow flag edge
* draws short-circuit current in the gate that it drives.
meas tran i_sleep avg i(vlogic) from=2.25u to=12.25u
meas tran i_active avg i(vlogic) from=16.25u to=32.25u
* Take the clock pins' charge as a CMOS driver would draw it from its supply
let clock_charge = (abs(i(vclk)) - i(vclk)) / 2
meas tran i_clock avg clock_charge from=2.25u to=12.25u
meas tran t_awake_rise when v(awake)={vdd/2} rise=1
meas tran valid_area integ v(valid) from=12.25u to=33u
meas tran code_active find v(code_value) at=32u
meas tran supply find v(vdd) at=1u

let logic_sleep_na = -i_sleep * 1e9
let clock_pins_na = i_clock * 1e9
let logic_active_ua = -i_active * 1e6
let awake_rise_us = t_awake_rise * 1e6
let valid_pulses = floor(valid_area / (supply * 1u) + 0.5)
print logic_sleep_na clock_pins_na logic_active_ua awake_rise_us valid_pulses code_active
.endc
.end
