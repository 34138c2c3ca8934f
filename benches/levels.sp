* eggwake_sar static accuracy bench
.include macro.spice
.include sar_ctrl_rtl.spice

* clock
Vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 100

* modelled sensor: eight levels of 50 us each, from 10 us, 1 us edges
.param vcm=0.6
.param l1=0.157 l2=-0.157 l3=0.471 l4=-0.471 l5=0.786 l6=-0.786 l7=1.1 l8=-1.1
Vsp sp 0 pwl(0 {vcm} 10u {vcm} 11u {vcm+l1/2} 60u {vcm+l1/2} 61u {vcm+l2/2}
+ 110u {vcm+l2/2} 111u {vcm+l3/2} 160u {vcm+l3/2} 161u {vcm+l4/2}
+ 210u {vcm+l4/2} 211u {vcm+l5/2} 260u {vcm+l5/2} 261u {vcm+l6/2}
+ 310u {vcm+l6/2} 311u {vcm+l7/2} 360u {vcm+l7/2} 361u {vcm+l8/2})
Vsn sn 0 pwl(0 {vcm} 10u {vcm} 11u {vcm-l1/2} 60u {vcm-l1/2} 61u {vcm-l2/2}
+ 110u {vcm-l2/2} 111u {vcm-l3/2} 160u {vcm-l3/2} 161u {vcm-l4/2}
+ 210u {vcm-l4/2} 211u {vcm-l5/2} 260u {vcm-l5/2} 261u {vcm-l6/2}
+ 310u {vcm-l6/2} 311u {vcm-l7/2} 360u {vcm-l7/2} 361u {vcm-l8/2})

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
save v(valid) v(code) v(unknown) v(vdd)
tran 10n 410u

let half = v(vdd)[0] / 2
let lsb = 2 * 1.2 / 1024
let levels = vector(8)
let levels[0] = 0.157
let levels[1] = -0.157
let levels[2] = 0.471
let levels[3] = -0.471
let levels[4] = 0.786
let levels[5] = -0.786
let levels[6] = 1.1
let levels[7] = -1.1
let worst = 0
let missing = 0
let index = 0

* take the last code of each level, 34 to 50 us after its edge
repeat 8
  let t_from = 10e-6 + 50e-6 * index + 34e-6
  let t_to = t_from + 16e-6
  let t_valid = -1
  meas tran t_valid when v(valid)=$&half rise=1 from=$&t_from to=$&t_to
  if t_valid > 0
    let t_read = t_valid + 0.5e-6
    meas tran code_read find v(code) at=$&t_read
    let code_level = floor(code_read + 0.5)
    let level = levels[index]
    let ideal = floor(level / lsb) + 512
    let error = abs(code_level - ideal)
    echo "level $&index: code $&code_level, ideal $&ideal"
    if error > worst
      let worst = error
    end
  else
    echo "check: no valid code at level $&index"
    let missing = missing + 1
  end
  let index = index + 1
end

meas tran unknown_max max v(unknown) from=3u to=410u
if unknown_max > half
  echo "check: an unknown value reached the controller's outputs"
  let missing = missing + 1
end
if missing > 0
  let worst = 1024
end
echo "error_lsb = $&worst"
.endc
.end
