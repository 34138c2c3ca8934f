* wake detector threshold bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/detector.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option scale=1e-6 noinit method=gear reltol=1e-4 abstol=1e-15

* Gear steps, a tight reltol and a 1 fA abstol keep the res_xhigh_po strings
* out of their false solution (thousands of volts) at the flag edges.

* timeline in us: settle, ramps, steps, recovery cases, swings
.param rate=2 vs=0.019 vt=0.036 vr=0.015 vstep=0.06 vfull=1.1
.param tup={(vt-vs)/rate*1e6} tdn={(vt-vr)/rate*1e6}
.param ta=300 tb={ta+tup+tdn+101} ts={tb+tup+tdn+101}
.param tc={ts+500} te={tc+2120} tend={te+650}
.csparam tup={tup} tdn={tdn} ta={ta} tb={tb} ts={ts} tc={tc} te={te} tend={tend} half={vdd/2}

* supplies, u0 through 10 kOhm
vsupb vddb 0 {vdd}
vsupd vddd 0 {vdd}
vu0 u0s 0 {u0}
ru0 u0s u0 10k

* differential sensor around 0.6 V, 10 kOhm each side, 1 us edges
vsp sp 0 pwl(
+ 0 0.6
+ {(ta)*1e-6} 0.6  {(ta+1)*1e-6} {0.6+vs/2}  {(ta+1+tup)*1e-6} {0.6+vt/2}  {(ta+1+tup+tdn)*1e-6} {0.6+vr/2}  {(ta+2+tup+tdn)*1e-6} 0.6
+ {(tb)*1e-6} 0.6  {(tb+1)*1e-6} {0.6-vs/2}  {(tb+1+tup)*1e-6} {0.6-vt/2}  {(tb+1+tup+tdn)*1e-6} {0.6-vr/2}  {(tb+2+tup+tdn)*1e-6} 0.6
+ {(ts)*1e-6} 0.6  {(ts+1)*1e-6} {0.6+vstep/2}  {(ts+100)*1e-6} {0.6+vstep/2}  {(ts+101)*1e-6} 0.6
+ {(ts+250)*1e-6} 0.6  {(ts+251)*1e-6} {0.6-vstep/2}  {(ts+350)*1e-6} {0.6-vstep/2}  {(ts+351)*1e-6} 0.6
+ {(tc)*1e-6} 0.6  {(tc+1)*1e-6} {0.6+vstep/2}  {(tc+200)*1e-6} {0.6+vstep/2}  {(tc+201)*1e-6} 0.6
+ {(tc+210)*1e-6} 0.6  {(tc+211)*1e-6} {0.6-vstep/2}  {(tc+310)*1e-6} {0.6-vstep/2}  {(tc+311)*1e-6} 0.6
+ {(tc+510)*1e-6} 0.6  {(tc+511)*1e-6} {0.6+vstep/2}  {(tc+710)*1e-6} {0.6+vstep/2}  {(tc+711)*1e-6} 0.6
+ {(tc+760)*1e-6} 0.6  {(tc+761)*1e-6} {0.6-vstep/2}  {(tc+860)*1e-6} {0.6-vstep/2}  {(tc+861)*1e-6} 0.6
+ {(tc+1060)*1e-6} 0.6  {(tc+1061)*1e-6} {0.6-vstep/2}  {(tc+1260)*1e-6} {0.6-vstep/2}  {(tc+1261)*1e-6} 0.6
+ {(tc+1270)*1e-6} 0.6  {(tc+1271)*1e-6} {0.6+vstep/2}  {(tc+1370)*1e-6} {0.6+vstep/2}  {(tc+1371)*1e-6} 0.6
+ {(tc+1570)*1e-6} 0.6  {(tc+1571)*1e-6} {0.6-vstep/2}  {(tc+1770)*1e-6} {0.6-vstep/2}  {(tc+1771)*1e-6} 0.6
+ {(tc+1820)*1e-6} 0.6  {(tc+1821)*1e-6} {0.6+vstep/2}  {(tc+1920)*1e-6} {0.6+vstep/2}  {(tc+1921)*1e-6} 0.6
+ {(te)*1e-6} 0.6  {(te+1)*1e-6} {0.6+vfull/2}  {(te+150)*1e-6} {0.6+vfull/2}  {(te+151)*1e-6} {0.6-vfull/2}
+ {(te+300)*1e-6} {0.6-vfull/2}  {(te+301)*1e-6} {0.6+vfull/2}  {(te+450)*1e-6} {0.6+vfull/2}  {(te+451)*1e-6} 0.6)
vsn sn 0 pwl(
+ 0 0.6
+ {(ta)*1e-6} 0.6  {(ta+1)*1e-6} {0.6-vs/2}  {(ta+1+tup)*1e-6} {0.6-vt/2}  {(ta+1+tup+tdn)*1e-6} {0.6-vr/2}  {(ta+2+tup+tdn)*1e-6} 0.6
+ {(tb)*1e-6} 0.6  {(tb+1)*1e-6} {0.6+vs/2}  {(tb+1+tup)*1e-6} {0.6+vt/2}  {(tb+1+tup+tdn)*1e-6} {0.6+vr/2}  {(tb+2+tup+tdn)*1e-6} 0.6
+ {(ts)*1e-6} 0.6  {(ts+1)*1e-6} {0.6-vstep/2}  {(ts+100)*1e-6} {0.6-vstep/2}  {(ts+101)*1e-6} 0.6
+ {(ts+250)*1e-6} 0.6  {(ts+251)*1e-6} {0.6+vstep/2}  {(ts+350)*1e-6} {0.6+vstep/2}  {(ts+351)*1e-6} 0.6
+ {(tc)*1e-6} 0.6  {(tc+1)*1e-6} {0.6-vstep/2}  {(tc+200)*1e-6} {0.6-vstep/2}  {(tc+201)*1e-6} 0.6
+ {(tc+210)*1e-6} 0.6  {(tc+211)*1e-6} {0.6+vstep/2}  {(tc+310)*1e-6} {0.6+vstep/2}  {(tc+311)*1e-6} 0.6
+ {(tc+510)*1e-6} 0.6  {(tc+511)*1e-6} {0.6-vstep/2}  {(tc+710)*1e-6} {0.6-vstep/2}  {(tc+711)*1e-6} 0.6
+ {(tc+760)*1e-6} 0.6  {(tc+761)*1e-6} {0.6+vstep/2}  {(tc+860)*1e-6} {0.6+vstep/2}  {(tc+861)*1e-6} 0.6
+ {(tc+1060)*1e-6} 0.6  {(tc+1061)*1e-6} {0.6+vstep/2}  {(tc+1260)*1e-6} {0.6+vstep/2}  {(tc+1261)*1e-6} 0.6
+ {(tc+1270)*1e-6} 0.6  {(tc+1271)*1e-6} {0.6-vstep/2}  {(tc+1370)*1e-6} {0.6-vstep/2}  {(tc+1371)*1e-6} 0.6
+ {(tc+1570)*1e-6} 0.6  {(tc+1571)*1e-6} {0.6+vstep/2}  {(tc+1770)*1e-6} {0.6+vstep/2}  {(tc+1771)*1e-6} 0.6
+ {(tc+1820)*1e-6} 0.6  {(tc+1821)*1e-6} {0.6-vstep/2}  {(tc+1920)*1e-6} {0.6-vstep/2}  {(tc+1921)*1e-6} 0.6
+ {(te)*1e-6} 0.6  {(te+1)*1e-6} {0.6-vfull/2}  {(te+150)*1e-6} {0.6-vfull/2}  {(te+151)*1e-6} {0.6+vfull/2}
+ {(te+300)*1e-6} {0.6+vfull/2}  {(te+301)*1e-6} {0.6-vfull/2}  {(te+450)*1e-6} {0.6-vfull/2}  {(te+451)*1e-6} 0.6)
rsp sp vinp 10k
rsn sn vinn 10k

* bias and detector
xbias vddb 0 u0 iz bias
xdet vddd 0 vinp vinn iz hi lo detector

* flags load a buffer input each, plus 5 fF of wire
xbufh hi 0 0 vddd vddd hib sky130_fd_sc_hd__buf_1
xbufl lo 0 0 vddd vddd lob sky130_fd_sc_hd__buf_1
cwh hi 0 5f
cwl lo 0 5f

.control
set num_threads=1
save v(vinp) v(vinn) v(hi) v(lo) i(vsupb) i(vsupd)
let tstop = tend * 1e-6
tran 1u $&tstop 0 20u

* idle supply currents, from the settled start
let ib = -i(vsupb)
let idt = -i(vsupd)
let bias_na = -1
let det_na = -1
meas tran bias_na avg ib from=150u to=290u
meas tran det_na avg idt from=150u to=290u
if bias_na > 0 & det_na > 0
  let bias_current_na = bias_na * 1e9
  let detector_current_na = det_na * 1e9
  echo "bias_current_na = $&bias_current_na"
  echo "detector_current_na = $&detector_current_na"
end

* edges of the flags, one sample late at most
let n = length(time)
let tv = time[1,n-1]
let vdp = v(vinp)[1,n-1] - v(vinn)[1,n-1]
let vdn = 0 - vdp
let hup = v(hi) gt half
let lup = v(lo) gt half
let hrise = (hup[1,n-1] - hup[0,n-2]) gt 0.5
let hfall = (hup[0,n-2] - hup[1,n-1]) gt 0.5
let lrise = (lup[1,n-1] - lup[0,n-2]) gt 0.5
let lfall = (lup[0,n-2] - lup[1,n-1]) gt 0.5

* trip and release on the slow ramps
let wa = (ta + 2) * 1e-6
let wb = (ta + 1 + tup) * 1e-6
let wc = (ta + 1 + tup + tdn) * 1e-6
let hit = hrise * (tv gt wa) * (tv lt wb)
let th = vecmin(tv + (1 - hit))
let trip_h = vecmax(vdp * (tv eq th))
let hit = hfall * (tv gt wb) * (tv lt wc)
let th = vecmin(tv + (1 - hit))
let rel_h = vecmax(vdp * (tv eq th))
let wa = (tb + 2) * 1e-6
let wb = (tb + 1 + tup) * 1e-6
let wc = (tb + 1 + tup + tdn) * 1e-6
let hit = lrise * (tv gt wa) * (tv lt wb)
let th = vecmin(tv + (1 - hit))
let trip_l = vecmax(vdn * (tv eq th))
let hit = lfall * (tv gt wb) * (tv lt wc)
let th = vecmin(tv + (1 - hit))
let rel_l = vecmax(vdn * (tv eq th))
if trip_h > 0
  let trip_high_mv = trip_h * 1e3
  echo "trip_high_mv = $&trip_high_mv"
end
if trip_l > 0
  let trip_low_mv = trip_l * 1e3
  echo "trip_low_mv = $&trip_low_mv"
end

* hysteresis, the polarity farther from 3 mV
if trip_h > 0 & rel_h > 0 & trip_l > 0 & rel_l > 0
  let hys_h = (trip_h - rel_h) * 1e3
  let hys_l = (trip_l - rel_l) * 1e3
  let hysteresis_mv = hys_h
  if abs(hys_l - 3) > abs(hys_h - 3)
    let hysteresis_mv = hys_l
  end
  echo "hysteresis_high_mv = $&hys_h"
  echo "hysteresis_low_mv = $&hys_l"
  echo "hysteresis_mv = $&hysteresis_mv"
end

* flag delays: each start time and the flag it asks for; the first two
* are the plain steps, the rest the recovery cases and swings
let starts = vector(13)
let flags = vector(13)
let starts[0] = ts
let starts[1] = ts + 250
let starts[2] = tc
let starts[3] = tc + 210
let starts[4] = tc + 510
let starts[5] = tc + 760
let starts[6] = tc + 1060
let starts[7] = tc + 1270
let starts[8] = tc + 1570
let starts[9] = tc + 1820
let starts[10] = te
let starts[11] = te + 150
let starts[12] = te + 300
let flags[0] = 1
let flags[1] = 0
let flags[2] = 1
let flags[3] = 0
let flags[4] = 1
let flags[5] = 0
let flags[6] = 0
let flags[7] = 1
let flags[8] = 0
let flags[9] = 1
let flags[10] = 1
let flags[11] = 0
let flags[12] = 1
let worst = vector(2) * 0
let missing = vector(2) * 0
let k = 0
while k < 13
  let g = 0
  if k > 1
    let g = 1
  end
  let tk = starts[k] * 1e-6
  if flags[k] = 1
    let hit = hrise * (tv gt tk) * (tv lt tk + 100e-6)
  else
    let hit = lrise * (tv gt tk) * (tv lt tk + 100e-6)
  end
  let th = vecmin(tv + (1 - hit))
  if th < 1
    let dk = th - tk
    if dk > worst[g]
      let worst[g] = dk
    end
  else
    let missing[g] = missing[g] + 1
  end
  let k = k + 1
end
if missing[0] = 0
  let delay_us = worst[0] * 1e6
  echo "delay_us = $&delay_us"
end
if missing[1] = 0
  let recovery_us = worst[1] * 1e6
  echo "recovery_us = $&recovery_us"
end

* spurious flags: rising edges beyond those asked for, in each case
let wstart = vector(5)
let wstop = vector(5)
let want_h = vector(5) * 0 + 1
let want_l = vector(5) * 0 + 1
let wstart[0] = tc
let wstart[1] = tc + 510
let wstart[2] = tc + 1060
let wstart[3] = tc + 1570
let wstart[4] = te
let wstop[0] = tc + 510
let wstop[1] = tc + 1060
let wstop[2] = tc + 1570
let wstop[3] = te
let wstop[4] = tend
let want_h[4] = 2
let spurious_flags = 0
let k = 0
while k < 5
  let wa = wstart[k] * 1e-6
  let wb = wstop[k] * 1e-6
  let win = (tv gt wa) * (tv lt wb)
  let nh = floor(mean(hrise * win) * (n - 1) + 0.5)
  let nl = floor(mean(lrise * win) * (n - 1) + 0.5)
  if nh > want_h[k]
    let spurious_flags = spurious_flags + nh - want_h[k]
  end
  if nl > want_l[k]
    let spurious_flags = spurious_flags + nl - want_l[k]
  end
  let k = k + 1
end
echo "spurious_flags = $&spurious_flags"
.endc
.end
