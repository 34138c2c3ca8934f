* wake detector start-up bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/detector.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option scale=1e-6 noinit method=gear reltol=1e-4 abstol=1e-15

* In some mismatch samples the operating point's Newton and gmin steps drove
* the res_xhigh_po strings to 1e277 V and stopped the run on an overflow. The
* operating point skips its first plain attempt (noopiter), KLU solves it, and
* a 1e15 ohm shunt on every node keeps the string nodes from running away.
.option noopiter klu rshunt=1e15

* The supply ramps up from 0 V, and u0 and the sensor reach their levels as it
* passes 1.62 V. The run starts with every node at 0 (uic), so nothing but the
* circuit itself can start the bias.
.param tramp=10 tsettle=1000
.param tmin={tramp*1.62/vdd}
.csparam tramp={tramp} tsettle={tsettle} tmin={tmin} u0v={u0} half={vdd/2}

* supplies, u0 through 10 kOhm
vsupd vddd 0 dc {vdd} pwl(0 0 {tramp*1e-6} {vdd})
vu0 u0s 0 dc {u0} pwl(0 0 {tmin*1e-6} {u0})
ru0 u0s u0 10k

* sensor at 0.6 V common mode, 5 mV apart, inside the window
vsp sp 0 dc 0.6025 pwl(0 0 {tmin*1e-6} 0.6025)
vsn sn 0 dc 0.5975 pwl(0 0 {tmin*1e-6} 0.5975)
rsp sp vinp 10k
rsn sn vinn 10k

* bias and detector
xdet vddd 0 u0 vinp vinn hi lo detector

* flags load a buffer input each, plus 5 fF of wire
xbufh hi 0 0 vddd vddd hib sky130_fd_sc_hd__buf_1
xbufl lo 0 0 vddd vddd lob sky130_fd_sc_hd__buf_1
cwh hi 0 5f
cwl lo 0 5f

.control
set num_threads=1

* working point for the Z nodes, from the plain operating point at full supply
op
let zp_op = v(xdet.zp)
let zn_op = v(xdet.zn)
let s0_op = v(xdet.s0)
let op_ok = abs(s0_op - u0v) lt 0.05 * u0v
echo "operating point: v(s0) = $&s0_op V, zp = $&zp_op V, zn = $&zn_op V"
set zp_ref = "$&zp_op"
set zn_ref = "$&zn_op"
set op_ref = "$&op_ok"

* start-up from zero, run until the row's time after the ramp
save v(xdet.s0) v(xdet.zp) v(xdet.zn) v(xdet.vp) v(xdet.iz) v(xdet.vb3) v(xdet.sen) v(hi) v(lo) v(vddd)
let tstop = (tramp + tsettle) * 1e-6
let tmax = tramp * 1e-7
tran $&tmax $&tstop 0 5u uic

* settling: the last time IZ was more than 5 % away from U0/R0
let n = length(time)
let bad = abs(v(xdet.s0) - u0v) gt 0.05 * u0v
let tbad = vecmax(time * bad)
let s0_end = v(xdet.s0)[n-1]
let hi_end = v(hi)[n-1]
let lo_end = v(lo)[n-1]
let zp_end = v(xdet.zp)[n-1]
let zn_end = v(xdet.zn)[n-1]
let sen_end = v(xdet.sen)[n-1]
let vdd_end = v(vddd)[n-1]
let startup_vsg_mv = (vdd_end - sen_end) * 1e3
echo "end of run: v(s0) = $&s0_end V, zp = $&zp_end V, zn = $&zn_end V, hi = $&hi_end V, lo = $&lo_end V"
echo "startup_vsg_mv = $&startup_vsg_mv"

* flag pulses while the detector settles, which a controller out of reset
* would take as a wake
let hup = v(hi) gt half
let lup = v(lo) gt half
let flag_rises = floor(mean((hup[1,n-1] - hup[0,n-2]) gt 0.5) * (n - 1) + 0.5)
let flag_rises = flag_rises + floor(mean((lup[1,n-1] - lup[0,n-2]) gt 0.5) * (n - 1) + 0.5)
let rise_times = time[1,n-1] * (((hup[1,n-1] - hup[0,n-2]) gt 0.5) + ((lup[1,n-1] - lup[0,n-2]) gt 0.5))
let last_rise_us = vecmax(rise_times) * 1e6 - tmin
echo "flag_rises = $&flag_rises"
echo "last_flag_rise_us = $&last_rise_us"
if bad[n-1] = 0
  let settle_us = tbad * 1e6 - tmin
  if settle_us < 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
else
  echo "IZ has not settled by the end of the run"
end

* final state: flags low, Z nodes at their working point
let zp_op = $zp_ref
let zn_op = $zn_ref
let op_ok = $op_ref
let state_ok = 0
if op_ok & bad[n-1] = 0 & hi_end < half & lo_end < half
  if abs(zp_end - zp_op) < 0.05 & abs(zn_end - zn_op) < 0.05
    let state_ok = 1
  end
end
echo "state_ok = $&state_ok"
.endc
.end
