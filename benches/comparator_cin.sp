Comparator input capacitance in both clock phases

.param vdd=1.8 vref=1.2

* Tighten the step control, because the latch regenerates within a nanosecond and coarse steps land in the wrong state.
.option trtol=1

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock, high in the second half of each microsecond
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 100

* inputs 30 mV apart, inp stepped by 50 mV in each clock phase, at 1.2 V and then at 0.6 V
vinp srcp 0 pwl(0 1.2 3.2u 1.2 3.205u 1.25 4.7u 1.25 4.705u 1.2
+ 6u 1.2 6.1u 0.6 8.2u 0.6 8.205u 0.65 9.7u 0.65 9.705u 0.6)
vinn srcn 0 pwl(0 1.17 6u 1.17 6.1u 0.57)
rinp srcp inp 100
rinn srcn inn 100
cwirep inp 0 10f
cwiren inn 0 10f

* comparator, probed at inp and loaded by the controller's buffers
vprobe inp inp_pin 0
xdut vdd vss inp_pin inn clk outp outn comparator
xbufp outp vss vss vdd vdd ctrlp sky130_fd_sc_hd__buf_1
xbufn outn vss vss vdd vdd ctrln sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(inp) i(vprobe)
tran 0.1n 10.5u 0 0.2n

* charge of each step less the same window one cycle later, from the mean current over 120 ns
* Use avg rather than integ, because integ returned femtocoulombs over windows where the mean current was sub-picoampere.
meas tran i12r avg i(vprobe) from=3.18u to=3.3u
meas tran i12r0 avg i(vprobe) from=4.18u to=4.3u
meas tran v12ra find v(inp) at=3.18u
meas tran v12rb find v(inp) at=3.3u
meas tran i12d avg i(vprobe) from=4.68u to=4.8u
meas tran i12d0 avg i(vprobe) from=5.68u to=5.8u
meas tran v12da find v(inp) at=4.68u
meas tran v12db find v(inp) at=4.8u
meas tran i06r avg i(vprobe) from=8.18u to=8.3u
meas tran i06r0 avg i(vprobe) from=9.18u to=9.3u
meas tran v06ra find v(inp) at=8.18u
meas tran v06rb find v(inp) at=8.3u
meas tran i06d avg i(vprobe) from=9.68u to=9.8u
meas tran i06d0 avg i(vprobe) from=10.18u to=10.3u
meas tran v06da find v(inp) at=9.68u
meas tran v06db find v(inp) at=9.8u
let cin12r = 1e15*120n*(i12r - i12r0)/(v12rb - v12ra)
let cin12d = 1e15*120n*(i12d - i12d0)/(v12db - v12da)
let cin06r = 1e15*120n*(i06r - i06r0)/(v06rb - v06ra)
let cin06d = 1e15*120n*(i06d - i06d0)/(v06db - v06da)
echo "cin_reset_ff = $&cin12r"
echo "cin_decide_ff = $&cin12d"
echo "cin_reset_cm06_ff = $&cin06r"
echo "cin_decide_cm06_ff = $&cin06d"
.endc

.end
