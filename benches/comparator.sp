Comparator offset, decision time and supply current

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

* inputs, ramped at 1.2 V and then at 0.6 V common mode
vinp srcp 0 pwl(0 {1.2-span/2000}
+ 6.6u {1.2-span/2000} {6.6u+ramp} {1.2+span/2000} 207u {1.2+span/2000} 207.1u {0.6-span/2000}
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

* comparator, loaded by the controller's buffers
xdut vddc vss inp inn clk outp outn comparator
xbufp outp vss vss vdd vdd ctrlp sky130_fd_sc_hd__buf_1
xbufn outn vss vss vdd vdd ctrln sky130_fd_sc_hd__buf_1
cwireop outp 0 5f
cwireon outn 0 5f

.control
set num_threads=1
save v(vdd) v(srcp) v(srcn) v(outp) i(vddc)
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
.endc

.end
