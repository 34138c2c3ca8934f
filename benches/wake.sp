* eggwake_sar wake bench
.include macro.spice
.include sar_ctrl_rtl.spice

* clock
Vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 100

* modelled sensor: 0, +60 mV held 200 us, 0, -60 mV held 200 us, 0
.param vcm=0.6
Vsp sp 0 pwl(0 {vcm} 60u {vcm} 61u {vcm+0.03} 260u {vcm+0.03} 261u {vcm}
+ 400u {vcm} 401u {vcm-0.03} 600u {vcm-0.03} 601u {vcm})
Vsn sn 0 pwl(0 {vcm} 60u {vcm} 61u {vcm-0.03} 260u {vcm-0.03} 261u {vcm}
+ 400u {vcm} 401u {vcm+0.03} 600u {vcm+0.03} 601u {vcm})

* controller
Xctrl vdd 0 clk rst_n hi lo outp quiet_exp0 quiet_exp1 quiet_exp2 quiet_exp3
+ sample cmp_clk dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid awake unknown
+ sar_ctrl_rtl

* controller input loads, as the synthesised netlist presents them
Xload_hi hi 0 0 vdd vdd load_hi sky130_fd_sc_hd__buf_1
Xload_lo lo 0 0 vdd vdd load_lo sky130_fd_sc_hd__buf_1
Xload_outp outp 0 0 vdd vdd load_outp sky130_fd_sc_hd__buf_1
Xload_outn outn 0 0 vdd vdd load_outn sky130_fd_sc_hd__buf_1

* code as one number, for the measurements only
Bcode code 0 V = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9)) / {vdd}

.control
save v(awake) v(valid) v(unknown) v(code) v(hi) v(lo) v(sample) v(vdd) v(sp) v(sn)
tran 10n 720u
let vd = v(sp) - v(sn)
wrdata sequence.txt vd v(hi) v(lo) v(awake) v(sample) v(valid) v(code)

let half = v(vdd)[0] / 2
let ok = 1

* asleep while the input is inside the window
meas tran awake_before max v(awake) from=5u to=60u
if awake_before > half
  echo "check: awake rose with the input inside the window"
  let ok = 0
end

* positive step: wake, code and latency
let t_valid_pos = -1
meas tran t_valid_pos when v(valid)=$&half rise=1 from=60u to=260u
let code_pos = -1
let latency_pos = 1e3
if t_valid_pos > 0
  let t_read = t_valid_pos + 0.5e-6
  meas tran code_read_pos find v(code) at=$&t_read
  let code_pos = floor(code_read_pos + 0.5)
  let latency_pos = (t_valid_pos - 61e-6) * 1e6
else
  echo "check: no valid code after the positive step"
  let ok = 0
end
if abs(code_pos - 537) > 8
  echo "check: positive step gave code $&code_pos, ideal 537"
  let ok = 0
end

* back inside the window: sleep after the quiet count, and stay asleep
let t_sleep_pos = -1
meas tran t_sleep_pos when v(awake)=$&half fall=1 from=261u to=400u
if t_sleep_pos > 0
  let t_from = t_sleep_pos + 1e-6
  meas tran awake_gap_pos max v(awake) from=$&t_from to=400u
  if awake_gap_pos > half
    echo "check: spurious wake after the positive step"
    let ok = 0
  end
else
  echo "check: awake did not fall after the positive step"
  let ok = 0
end

* negative step: wake, code and latency
let t_valid_neg = -1
meas tran t_valid_neg when v(valid)=$&half rise=1 from=400u to=600u
let code_neg = -1
let latency_neg = 1e3
if t_valid_neg > 0
  let t_read = t_valid_neg + 0.5e-6
  meas tran code_read_neg find v(code) at=$&t_read
  let code_neg = floor(code_read_neg + 0.5)
  let latency_neg = (t_valid_neg - 401e-6) * 1e6
else
  echo "check: no valid code after the negative step"
  let ok = 0
end
if abs(code_neg - 486) > 8
  echo "check: negative step gave code $&code_neg, ideal 486"
  let ok = 0
end

* back inside the window again
let t_sleep_neg = -1
meas tran t_sleep_neg when v(awake)=$&half fall=1 from=601u to=720u
if t_sleep_neg > 0
  let t_from = t_sleep_neg + 1e-6
  meas tran awake_gap_neg max v(awake) from=$&t_from to=720u
  if awake_gap_neg > half
    echo "check: spurious wake after the negative step"
    let ok = 0
  end
else
  echo "check: awake did not fall after the negative step"
  let ok = 0
end

* no unknown reached the controller's outputs
meas tran unknown_max max v(unknown) from=3u to=720u
if unknown_max > half
  echo "check: an unknown value reached the controller's outputs"
  let ok = 0
end

echo "code_pos = $&code_pos"
echo "code_neg = $&code_neg"
echo "latency_pos_us = $&latency_pos"
echo "latency_neg_us = $&latency_neg"
let latency = latency_pos
if latency_neg > latency_pos
  let latency = latency_neg
end
echo "latency_us = $&latency"
echo "function_ok = $&ok"
.endc
.end
