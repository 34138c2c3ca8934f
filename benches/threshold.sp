* wake detector threshold bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/detector.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option scale=1e-6 noinit method=gear reltol=1e-5 abstol=1e-15

* With reltol = 1e-4, three of the twenty ff samples hung on a held level just
* past the trip. As the first inverter's output crossed the hysteresis switch's
* threshold, one 10 ns step accepted a false solution with iz at -0.3 V, and the
* run crawled on from there. A tenfold tighter reltol keeps the step on the
* physical branch.

* In some mismatch samples the operating point's Newton and gmin steps drove
* the res_xhigh_po strings to 1e277 V and stopped the run on an overflow. The
* operating point skips its first plain attempt (noopiter), KLU solves it, and
* a 1e15 ohm shunt on every node keeps the string nodes from running away.
.option noopiter klu rshunt=1e15

* A ramp at 4 V/s brackets each trip and release. A staircase of held levels,
* run once from a second supply ramp, then finds the static figure: 24 steps of
* 25 uV, each held for 8 ms, which cover 0.5 to 1.1 mV of ramp lag (the lag was
* 0.76 to 0.84 mV for trips and 0.45 to 0.53 mV for releases over the corners
* and 40 mismatch samples). A level held for 8 ms trips the flag once it is more
* than about 0.05 mV past the static trip (0.35 mV ms at tt), so the step in
* which the flag switches is within 0.1 mV of the static figure. A figure that
* falls on a staircase's first step or past its last fails the run.
.param fast=1 hold=8m nst=24 dst=25u tarm=500u tgap=1m
.param vlo=0.017 vhi=0.034 rate=4
.param tr={(vhi-vlo)/rate}

* Every run starts from zero (uic) on a 10 us supply ramp, as in the start-up
* bench, and the cases begin after a 1.5 ms settling time. The operating point
* of some mismatch samples landed on a second solution with a flag high at zero
* input, which none of the supply-ramp runs reached.
.param tpre=1500u tramp=10u
.param tmin={tramp*1.62/vdd}
.csparam tr={tr} vlo={vlo} vhi={vhi} hold={hold} nst={nst} dst={dst} tarm={tarm} tgap={tgap}
.csparam u0v={u0} half={vdd/2} tpre={tpre}

* supplies, u0 through 10 kOhm
vsupd vddd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vu0 u0s 0 dc {u0} pwl(0 0 {tmin} {u0})
ru0 u0s u0 10k

* differential input: the bracketing ramps, and in the second run the staircases
* (written into vprobe by the control section)
vfast vf 0 pwl(
+ 0 0  {tpre+20u} 0  {tpre+21u} {fast*vlo}  {tpre+21u+tr} {fast*vhi}  {tpre+21u+2*tr} {fast*vlo}  {tpre+22u+2*tr} 0
+ {tpre+40u+2*tr} 0  {tpre+41u+2*tr} {-fast*vlo}  {tpre+41u+3*tr} {-fast*vhi}  {tpre+41u+4*tr} {-fast*vlo}  {tpre+42u+4*tr} 0)
vprobe vd vf pwl(0 0 1 0)
vcm cm 0 dc 0.6 pwl(0 0 {tmin} 0.6)
esp sp cm vd 0 0.5
esn sn cm vd 0 -0.5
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
save v(vd) v(hi) v(lo) v(xdet.s0)

* bracketing ramps, from the working state inside the window
let tstop = tpre + 50e-6 + 4 * tr
tran 1u $&tstop 0 10u uic
let n = length(time)
let s0 = v(xdet.s0)
let hiv = v(hi)
let lov = v(lo)
let cases = time ge tpre
let quiet = cases * (time lt tpre + 20e-6)
let flags_start = vecmax((hiv + lov) * quiet)
let settled = flags_start lt half
let s0_low = vecmin(s0 + 1 - cases)
let s0_high = vecmax(s0 * cases)
let biased = s0_low gt 0.95 * u0v & s0_high lt 1.05 * u0v
if settled = 0 | biased = 0
  echo "check: the detector is not in its working state (v(s0) from $&s0_low to $&s0_high V after the settling time)"
  quit
end
let vdv = abs(v(vd))
let hup = hiv gt half
let lup = lov gt half
let hr = (hup[1,n-1] - hup[0,n-2]) gt 0.5
let hf = (hup[0,n-2] - hup[1,n-1]) gt 0.5
let lr = (lup[1,n-1] - lup[0,n-2]) gt 0.5
let lf = (lup[0,n-2] - lup[1,n-1]) gt 0.5
let vv = vdv[1,n-1]
let tw = time[1,n-1]

* first edge of each kind in its own ramp
let t1 = tpre + 21e-6
let t2 = t1 + tr
let t3 = t1 + 2 * tr
let t4 = tpre + 41e-6 + 2 * tr
let t5 = t4 + tr
let t6 = t4 + 2 * tr
let edges = vector(4)
let hit = hr * (tw gt t1) * (tw lt t2)
let first = vecmin(tw + (1 - hit))
let edges[0] = vecmax(vv * (tw eq first))
let hit = hf * (tw gt t2) * (tw lt t3)
let first = vecmin(tw + (1 - hit))
let edges[1] = vecmax(vv * (tw eq first))
let hit = lr * (tw gt t4) * (tw lt t5)
let first = vecmin(tw + (1 - hit))
let edges[2] = vecmax(vv * (tw eq first))
let hit = lf * (tw gt t5) * (tw lt t6)
let first = vecmin(tw + (1 - hit))
let edges[3] = vecmax(vv * (tw eq first))
if vecmin(edges) < vlo
  echo "check: a flag did not switch on the bracketing ramps"
  quit
end
let e0 = edges[0] * 1e3
let e1 = edges[1] * 1e3
let e2 = edges[2] * 1e3
let e3 = edges[3] * 1e3
echo "ramp at 4 V/s: trip $&e0 / $&e2 mV, release $&e1 / $&e3 mV"

* staircases: k = 0 trip high, 1 release high, 2 trip low, 3 release low
* Each trip staircase climbs from 1.1 mV below its ramp edge, and each release
* staircase first sets its flag at 40 mV and then descends from 0.8 mV above
* its ramp edge. The input returns to zero for tgap between staircases.
let npts = 2 + 4 * (4 * nst + 8)
let pts = vector(npts) * 0
let starts = vector(4)
let first_level = vector(4)
let stride = vector(4)
let t = tpre + 20e-6
let p = 2
let k = 0
while k < 4
  let sign = 1
  if k > 1
    let sign = -1
  end
  let release = k - 2 * floor(k / 2)
  let arm = 0
  let first_level[k] = edges[k] - 1.1e-3
  let stride[k] = dst
  if release = 1
    let arm = sign * 0.04
    let first_level[k] = edges[k] + 0.8e-3
    let stride[k] = -dst
  end
  let pts[p] = t + 1e-6
  let pts[p + 1] = arm
  let pts[p + 2] = t + tarm
  let pts[p + 3] = arm
  let p = p + 4
  let t = t + tarm
  let starts[k] = t
  let js = 0
  while js < nst
    let level = sign * (first_level[k] + js * stride[k])
    let pts[p] = t + 1e-6
    let pts[p + 1] = level
    let pts[p + 2] = t + hold
    let pts[p + 3] = level
    let p = p + 4
    let t = t + hold
    let js = js + 1
  end
  let pts[p] = t + 1e-6
  let pts[p + 1] = 0
  let pts[p + 2] = t + tgap
  let pts[p + 3] = 0
  let p = p + 4
  let t = t + tgap
  let k = k + 1
end
let tstair = t
alterparam fast = 0
reset
alter @vprobe[pwl] = pts
tran 2u $&tstair 0 20u uic
wrdata staircase.txt v(vd) v(hi) v(lo)
let st = tran1.starts
let fv = tran1.first_level
let sv = tran1.stride
let hd = tran1.hold
let ns = tran1.nst
let hf = tran1.half
let tp = tran1.tpre
let uv = tran1.u0v
let m = length(time)
let s0p = v(xdet.s0)
let cases = time ge tp
let ok = vecmin(s0p + 1 - cases) gt 0.95 * uv & vecmax(s0p * cases) lt 1.05 * uv
let quiet = cases * (time lt tp + 20e-6)
let calm = vecmax((v(hi) + v(lo)) * quiet) lt hf
if ok = 0 | calm = 0
  echo "check: the detector left its working state in the staircase run"
  quit
end
let figure = vector(4)
let tw = time[1,m-1]
let k = 0
while k < 4
  let fl = v(hi)
  if k > 1
    let fl = v(lo)
  end
  let release = k - 2 * floor(k / 2)
  let up = fl gt hf
  let change = (up[1,m-1] - up[0,m-2]) gt 0.5
  if release = 1
    let change = (up[0,m-2] - up[1,m-1]) gt 0.5
  end
  let t0 = st[k]
  let t1 = t0 + ns * hd
  let hit = change * (tw gt t0) * (tw lt t1)
  let first = vecmin(tw + 1e3 * (1 - hit))
  let armed = 1
  if release = 1
    let armed = vecmax(up * (time gt t0 - 0.1e-3) * (time lt t0)) gt 0.5
  end
  if armed = 0
    echo "check: the flag did not rise before a release staircase"
    quit
  end
  let missed = first gt t1 - 1e-9
  if missed = 1
    echo "check: the flag did not switch within staircase $&k"
    quit
  end
  let js = floor((first - t0) / hd)
  if js < 1
    echo "check: the flag switched on the first step of staircase $&k"
    quit
  end
  let figure[k] = fv[k] + js * sv[k]
  let k = k + 1
end

* static figures
let trip_high_mv = figure[0] * 1e3
let trip_low_mv = figure[2] * 1e3
let hys_h = (figure[0] - figure[1]) * 1e3
let hys_l = (figure[2] - figure[3]) * 1e3
let hysteresis_mv = hys_h
if abs(hys_l - 3) > abs(hys_h - 3)
  let hysteresis_mv = hys_l
end
echo "trip_high_mv = $&trip_high_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "hysteresis_high_mv = $&hys_h"
echo "hysteresis_low_mv = $&hys_l"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
