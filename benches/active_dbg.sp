* eggwake_sar active current bench
.include ../cells/bias.spice
.include ../cells/detector.spice
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include ../cells/drivers.spice
.include ../cells/comparator.spice
.include ../cells/eggwake_analog.spice
.include ../build/sar_ctrl_gates.spice

* supplies and references; the logic has a supply source of its own
Vvdd vdd 0 {vdd}
Vvdd_logic vdd_logic 0 {vdd}
Vvref vref_src 0 {vref}
Rvref vref_src vref 50
Vu0 u0_src 0 {u0}
Ru0 u0_src u0 10k

* clock, reset and quiet count
Vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 100
Vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_n 100
Vqe0 quiet_exp0 0 {vdd}
Vqe1 quiet_exp1 0 0
Vqe2 quiet_exp2 0 0
Vqe3 quiet_exp3 0 0

* modelled sensor outside the window, so the macro keeps converting
.param vcm=0.6 vd=0.3
Vsp sp 0 {vcm+vd/2}
Vsn sn 0 {vcm-vd/2}
Rsp sp vinp 10k
Rsn sn vinn 10k

* macro, with the synthesised controller on transistors
Xanalog vdd 0 vref u0 vinp vinn sample cmp_clk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ hi lo outp outn eggwake_analog
Xctrl vdd_logic 0 clk rst_n hi lo outp quiet_exp0 quiet_exp1 quiet_exp2 quiet_exp3
+ sample cmp_clk dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid awake
+ sar_ctrl_gates

.option chgtol=1e-16
.control
save v(valid) v(awake) v(sample) v(rst_n) v(vdd) i(Vvdd) i(Vvdd_logic) i(Vvref) i(Vu0)
tran 10n 20u
print v(valid) v(awake) v(sample) v(rst_n) > valid_trace.txt

* average over exactly two conversions, valid edge to valid edge
let half = v(vdd)[0] / 2
let t_first = -1
let t_third = -1
meas tran t_first when v(valid)=$&half rise=1
meas tran t_third when v(valid)=$&half rise=3
if t_third > t_first
  if t_first > 0
    meas tran i_vdd avg i(Vvdd) from=$&t_first to=$&t_third
    meas tran i_logic avg i(Vvdd_logic) from=$&t_first to=$&t_third
    meas tran i_vref avg i(Vvref) from=$&t_first to=$&t_third
    meas tran i_u0 avg i(Vu0) from=$&t_first to=$&t_third
    let analog_ua = -(i_vdd + i_u0) * 1e6
    let reference_ua = -i_vref * 1e6
    let logic_ua = -i_logic * 1e6
    let total_ua = analog_ua + reference_ua + logic_ua
    let period_us = (t_third - t_first) * 1e6 / 2
    echo "conversion_us = $&period_us"
    echo "analog_ua = $&analog_ua"
    echo "reference_ua = $&reference_ua"
    echo "logic_ua = $&logic_ua"
    echo "current_ua = $&total_ua"
  end
else
  echo "check: fewer than three valid codes, no current figure"
end
.endc
.end
