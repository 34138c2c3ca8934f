Comparator offset, decision time, input capacitance and supply current

.param vdd=1.8 vref=1.2
.param rate=0.1 span=10
.param ramp={2*span/rate*1u}

* Tighten the step control, because the latch regenerates within a nanosecond and coarse steps land in the wrong state.
.option trtol=1

* supplies
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* clock, high in the second half of each microsecond
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 100

* inputs, stepped by 10 mV in each clock phase, then ramped at 1.2 V and at 0.6 V common mode
vinp srcp 0 pwl(0 {1.2-span/2000} 4.15u {1.2-span/2000} 4.155u {1.19-span/2000} 5.65u {1.19-span/2000} 5.655u {1.2-span/2000}
+ 6.6u {1.2-span/2000} {6.6u+ramp} {1.2+span/2000} 207u {1.2+span/2000} 207.1u {0.6-span/2000}
+ 209.15u {0.6-span/2000} 209.155u {0.59-span/2000} 210.65u {0.59-span/2000} 210.655u {0.6-span/2000}
+ 212.6u {0.6-span/2000} {212.6u+ramp} {0.6+span/2000})
vinn srcn 0 pwl(0 {1.2+span/2000} 6.6u {1.2+span/2000} {6.6u+ramp} {1.2-span/2000} 207u {1.2-span/2000} 207.1u {0.6+span/2000}
+ 212.6u {0.6+span/2000} {212.6u+ramp} {0.6-span/2000})
rinp srcp inp 10k
rinn srcn inn 10k

* array and wiring on each input
xap inp vss vss vss vss vss vss vss vss vss vss cdac
xan inn vss vss vss vss vss vss vss vss vss vss cdac
cwirep inp 0 10f
cwiren inn 0 10f

* comparator, probed at inp and loaded by the controller's buffers
vprobe inp inp_pin 0
xdut vddc vss inp_pin inn clk outp outn comparator
xbufp outp vss vss vdd vdd ctrlp sky130_fd_sc_hd__buf_1
xbufn outn vss vss vdd vdd ctrln sky130_fd_sc_hd__buf_1
cwireop outp 0 5f
cwireon outn 0 5f

.control
set num_threads=1
save v(vdd) v(srcp) v(srcn) v(inp) v(outp) i(vddc) i(vprobe)
tran 1n 413u 0 1n

* find each flip and the input there
let half = 0.5*v(vdd)[0]
let vdiff = v(srcp) - v(srcn)
meas tran flip12 when v(outp)=$&half rise=1 from=7u to=206u
meas tran flip06 when v(outp)=$&half rise=1 from=213u to=412.6u
meas tran vd12 find vdiff at=$&flip12
meas tran vd06 find vdiff at=$&flip06
let offset12 = 1000*vd12
let offset06 = 1000*vd06
echo "offset_mv = $&offset12"
echo "offset_cm06_mv = $&offset06"

* measure decision time at each flip, where the overdrive is below one ramp step
let edge12 = floor((flip12 - 0.5u)/1u)*1u + 0.5u + 2.5n
let edge06 = floor((flip06 - 0.5u)/1u)*1u + 0.5u + 2.5n
let decide12 = 1e9*(flip12 - edge12)
let decide06 = 1e9*(flip06 - edge06)
echo "decision_ns = $&decide12"
echo "decision_cm06_ns = $&decide06"

* average supply current at 1 MHz
meas tran ivdd avg i(vddc) from=20u to=200u
let supply = -1e6*ivdd
echo "supply_ua = $&supply"

* input capacitance: step charge less the same window in a later cycle
meas tran q12r integ i(vprobe) from=4.1u to=4.45u
meas tran q12r0 integ i(vprobe) from=5.1u to=5.45u
meas tran v12ra find v(inp) at=4.1u
meas tran v12rb find v(inp) at=4.45u
meas tran q12d integ i(vprobe) from=5.6u to=5.95u
meas tran q12d0 integ i(vprobe) from=6.6u to=6.95u
meas tran v12da find v(inp) at=5.6u
meas tran v12db find v(inp) at=5.95u
meas tran q06r integ i(vprobe) from=209.1u to=209.45u
meas tran q06r0 integ i(vprobe) from=210.1u to=210.45u
meas tran v06ra find v(inp) at=209.1u
meas tran v06rb find v(inp) at=209.45u
meas tran q06d integ i(vprobe) from=210.6u to=210.95u
meas tran q06d0 integ i(vprobe) from=211.6u to=211.95u
meas tran v06da find v(inp) at=210.6u
meas tran v06db find v(inp) at=210.95u
let cin12r = 1e15*(q12r - q12r0)/(v12rb - v12ra)
let cin12d = 1e15*(q12d - q12d0)/(v12db - v12da)
let cin06r = 1e15*(q06r - q06r0)/(v06rb - v06ra)
let cin06d = 1e15*(q06d - q06d0)/(v06db - v06da)
echo "cin_reset_ff = $&cin12r"
echo "cin_decide_ff = $&cin12d"
echo "cin_reset_cm06_ff = $&cin06r"
echo "cin_decide_cm06_ff = $&cin06d"
.endc

.end
