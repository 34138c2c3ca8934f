* wake detector recovery and crossing bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/detector.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option scale=1e-6 noinit method=gear reltol=1e-4 abstol=1e-15

* In some mismatch samples the operating point's Newton and gmin steps drove
* the res_xhigh_po strings to 1e277 V and stopped the run on an overflow. The
* operating point skips its first plain attempt (noopiter), KLU solves it, and
* a 1e15 ohm shunt on every node keeps the string nodes from running away.
.option noopiter klu rshunt=1e15

* Gear steps, a tight reltol and a 1 fA abstol keep the res_xhigh_po strings
* out of their false solution (thousands of volts) at the flag edges.

* timeline in us: bracketing ramps, steps, recovery cases, swings
.param cases=1 vstep=0.06 vfull=1.1 vlo=0.017 vhi=0.034
.param tr={(vhi-vlo)/4*1e6}
.param ts={50+4*tr} tc={ts+500} te={tc+2120} tend={te+650}
.csparam tr={tr} ts={ts} tc={tc} te={te} tend={tend} vlo={vlo} half={vdd/2} u0v={u0}

* slow crossings: a step to 1.5 mV short of the bracket, a ramp at rate to
* 0.3 mV past it, and the same for the release
.param rate=1 tup=0 vup=0 tdn=0 vdn=0 sg=1
.param dup={(vup-tup)/rate*1e6} ddn={(tdn-vdn)/rate*1e6}
.csparam dup={dup} ddn={ddn}

* supplies, u0 through 10 kOhm
vsupd vddd 0 {vdd}
vu0 u0s 0 {u0}
ru0 u0s u0 10k

* differential input: the case timeline, or a slow crossing of each polarity
vcases vc 0 pwl(
+ 0 0  20u 0  21u {cases*vlo}  {(21+tr)*1e-6} {cases*vhi}  {(21+2*tr)*1e-6} {cases*vlo}  {(22+2*tr)*1e-6} 0
+ {(30+2*tr)*1e-6} 0  {(31+2*tr)*1e-6} {-cases*vlo}  {(31+3*tr)*1e-6} {-cases*vhi}  {(31+4*tr)*1e-6} {-cases*vlo}  {(32+4*tr)*1e-6} 0
+ {(ts)*1e-6} 0  {(ts+1)*1e-6} {cases*vstep}  {(ts+100)*1e-6} {cases*vstep}  {(ts+101)*1e-6} 0
+ {(ts+250)*1e-6} 0  {(ts+251)*1e-6} {-cases*vstep}  {(ts+350)*1e-6} {-cases*vstep}  {(ts+351)*1e-6} 0
+ {(tc)*1e-6} 0  {(tc+1)*1e-6} {cases*vstep}  {(tc+200)*1e-6} {cases*vstep}  {(tc+201)*1e-6} 0
+ {(tc+210)*1e-6} 0  {(tc+211)*1e-6} {-cases*vstep}  {(tc+310)*1e-6} {-cases*vstep}  {(tc+311)*1e-6} 0
+ {(tc+510)*1e-6} 0  {(tc+511)*1e-6} {cases*vstep}  {(tc+710)*1e-6} {cases*vstep}  {(tc+711)*1e-6} 0
+ {(tc+760)*1e-6} 0  {(tc+761)*1e-6} {-cases*vstep}  {(tc+860)*1e-6} {-cases*vstep}  {(tc+861)*1e-6} 0
+ {(tc+1060)*1e-6} 0  {(tc+1061)*1e-6} {-cases*vstep}  {(tc+1260)*1e-6} {-cases*vstep}  {(tc+1261)*1e-6} 0
+ {(tc+1270)*1e-6} 0  {(tc+1271)*1e-6} {cases*vstep}  {(tc+1370)*1e-6} {cases*vstep}  {(tc+1371)*1e-6} 0
+ {(tc+1570)*1e-6} 0  {(tc+1571)*1e-6} {-cases*vstep}  {(tc+1770)*1e-6} {-cases*vstep}  {(tc+1771)*1e-6} 0
+ {(tc+1820)*1e-6} 0  {(tc+1821)*1e-6} {cases*vstep}  {(tc+1920)*1e-6} {cases*vstep}  {(tc+1921)*1e-6} 0
+ {(te)*1e-6} 0  {(te+1)*1e-6} {cases*vfull}  {(te+150)*1e-6} {cases*vfull}  {(te+151)*1e-6} {-cases*vfull}
+ {(te+300)*1e-6} {-cases*vfull}  {(te+301)*1e-6} {cases*vfull}  {(te+450)*1e-6} {cases*vfull}  {(te+451)*1e-6} 0)
vslow vd vc pwl(
+ 0 0  20u 0  21u {sg*tup}  {(21+dup)*1e-6} {sg*vup}  {(221+dup)*1e-6} {sg*vup}
+ {(222+dup)*1e-6} {sg*tdn}  {(222+dup+ddn)*1e-6} {sg*vdn}  {(422+dup+ddn)*1e-6} {sg*vdn}  {(423+dup+ddn)*1e-6} 0)
vcm cm 0 0.6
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
let tstop = tend * 1e-6
tran 1u $&tstop 0 10u

* working state before the first case
let n = length(time)
let s0 = v(xdet.s0)
let tv = time[1,n-1]
let pre = tv lt 20e-6
let s0_pre = vecmax(abs(s0[1,n-1] - u0v) * pre)
let flags_pre = vecmax((v(hi)[1,n-1] + v(lo)[1,n-1]) * pre)
if s0_pre gt 0.05 * u0v | flags_pre gt half
  echo "check: the detector is not in its working state before the cases"
  quit
end
if vecmin(s0) lt 0.95 * u0v | vecmax(s0) gt 1.05 * u0v
  echo "check: the bias left its working point during the cases"
  quit
end

* edges of the flags, one sample late at most
let vdv = abs(v(vd)[1,n-1])
let hup = v(hi) gt half
let lup = v(lo) gt half
let hrise = (hup[1,n-1] - hup[0,n-2]) gt 0.5
let hfall = (hup[0,n-2] - hup[1,n-1]) gt 0.5
let lrise = (lup[1,n-1] - lup[0,n-2]) gt 0.5
let lfall = (lup[0,n-2] - lup[1,n-1]) gt 0.5

* brackets from the 4 V/s ramps
* Each bracket is the first edge of its kind in its own ramp, so that a
* flag that chattered on a ramp cannot stand in for the release.
let t1 = 21e-6
let t2 = t1 + tr * 1e-6
let t3 = t1 + 2 * tr * 1e-6
let t4 = 31e-6 + 2 * tr * 1e-6
let t5 = t4 + tr * 1e-6
let t6 = t4 + 2 * tr * 1e-6
let hit = hrise * (tv gt t1) * (tv lt t2)
let first = vecmin(tv + (1 - hit))
let trip_h = vecmax(vdv * (tv eq first))
let hit = hfall * (tv gt t2) * (tv lt t3)
let first = vecmin(tv + (1 - hit))
let rel_h = vecmax(vdv * (tv eq first))
let hit = lrise * (tv gt t4) * (tv lt t5)
let first = vecmin(tv + (1 - hit))
let trip_l = vecmax(vdv * (tv eq first))
let hit = lfall * (tv gt t5) * (tv lt t6)
let first = vecmin(tv + (1 - hit))
let rel_l = vecmax(vdv * (tv eq first))
if trip_h lt vlo | rel_h lt vlo | trip_l lt vlo | rel_l lt vlo
  echo "check: a flag did not switch on the bracketing ramps"
  quit
end
set trip_h = "$&trip_h"
set rel_h = "$&rel_h"
set trip_l = "$&trip_l"
set rel_l = "$&rel_l"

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
let delay_us = -1
let recovery_us = -1
if missing[0] = 0
  let delay_us = worst[0] * 1e6
end
if missing[1] = 0
  let recovery_us = worst[1] * 1e6
end
set delay = "$&delay_us"
set recovery = "$&recovery_us"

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
set spurious = "$&spurious_flags"

* slow crossings at 1 and 0.1 V/s, each polarity: one edge a crossing
set base = $curplot
set halfv = "$&half"
set u0s = "$&u0v"
alterparam cases = 0
let extra = 0
let rates = vector(2)
let rates[0] = 1
let rates[1] = 0.1
let r = 0
while r < 2
  let pol = 0
  while pol < 2
    if pol = 0
      let tvup = $trip_h - 1.5e-3
      let tvtop = $trip_h + 0.3e-3
      let tvdn = $rel_h + 1.5e-3
      let tvbot = $rel_h - 0.3e-3
      let sgn = 1
    else
      let tvup = $trip_l - 1.5e-3
      let tvtop = $trip_l + 0.3e-3
      let tvdn = $rel_l + 1.5e-3
      let tvbot = $rel_l - 0.3e-3
      let sgn = -1
    end
    let rr = rates[r]
    alterparam rate = $&rr
    alterparam tup = $&tvup
    alterparam vup = $&tvtop
    alterparam tdn = $&tvdn
    alterparam vdn = $&tvbot
    alterparam sg = $&sgn
    set polv = "$&pol"
    reset
    let span = (tvtop - tvup + tvdn - tvbot) / rr + 500e-6
    let tmax = 2e-6 / rr
    tran 1u $&span 0 $&tmax
    set probe = $curplot
    let m = length(time)
    let fl = v(hi)
    let other = v(lo)
    if $polv = 1
      let fl = v(lo)
      let other = v(hi)
    end
    let up = fl gt $halfv
    let ou = other gt $halfv
    let edges = floor(mean(abs(up[1,m-1] - up[0,m-2])) * (m - 1) + 0.5)
    let oedges = floor(mean(abs(ou[1,m-1] - ou[0,m-2])) * (m - 1) + 0.5)
    let okb = vecmin(v(xdet.s0)) gt 0.95 * $u0s & vecmax(v(xdet.s0)) lt 1.05 * $u0s
    set edges = "$&edges"
    set oedges = "$&oedges"
    set okb = "$&okb"
    setplot $base
    destroy $probe
    if $okb = 0
      echo "check: the bias left its working point in a slow crossing"
      quit
    end
    let e = $edges
    echo "crossings at $&rr V/s, polarity $&pol: $&e flag edges, $oedges on the other flag"
    let extra = extra + abs(e - 2) + $oedges
    let pol = pol + 1
  end
  let r = r + 1
end

* figures
let delay_us = $delay
let recovery_us = $recovery
let spurious_flags = $spurious
if delay_us > 0
  echo "delay_us = $&delay_us"
end
if recovery_us > 0
  echo "recovery_us = $&recovery_us"
end
echo "spurious_flags = $&spurious_flags"
echo "extra_edges = $&extra"
.endc
.end
