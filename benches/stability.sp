* wake detector loop stability
.include header.spice
.include detector_loops.spice
.option scale=1e-6 noinit method=gear reltol=1e-4 abstol=1e-15 keepopinfo klu
.option noopiter rshunt=1e15
.csparam supply={vdd}

* KLU is used because the sparse solver's gmin stepping can overflow in the
* res_xhigh_po model (an ngspice error) where a flag is about to trip. For the
* same reason the operating point skips its first plain Newton attempt, and a
* 1e15 ohm shunt on every node keeps the strings from running away. A 1e12 ohm
* shunt lowered the follower's margin at ff from 47 to 31 degrees, because Z is
* a node of teraohms.

* The loops are opened by benches/stability.tcl, which writes detector_loops:
* the detector with the gate of the follower xmf on gf_gate and the gates of
* M2 and its copy on zp_gates and zn_gates, all brought out as ports.

* supplies, u0 through 10 kOhm
vsup vdd 0 {vdd}
vu0 u0s 0 {u0}
ru0 u0s u0 10k

* sensor around 0.6 V, 10 kOhm each side
vsp sp 0 0.6
vsn sn 0 0.6
rsp sp vinp 10k
rsn sn vinn 10k

* detector with its loops opened
xdet vdd 0 u0 vinp vinn hi lo gf gf_gate zp zp_gates zn zn_gates xp xn s0 detector_loops

* well and wiring on each X, estimated for a schematic detector
.include loads.spice

* flag wires
chi hi 0 5f
clo lo 0 5f

* Each break holds a series voltage source and a shunt current source, both
* zero at DC, so the operating point is the closed loop's. Two AC runs a
* break (voltage, then current) give the loop gain by Middlebrook's double
* injection, with the real loads on both sides. The four runs at the Z
* breaks also give the loop gains of the two halves coupled through RZ.
vloopbias gf_gate gf dc 0 ac 0
iloopbias 0 gf_gate dc 0 ac 0
vloopp zp_gates zp dc 0 ac 0
iloopp 0 zp_gates dc 0 ac 0
vloopn zn_gates zn dc 0 ac 0
iloopn 0 zn_gates dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
echo "supply" $&supply

* differential input in mV
foreach vd 0 25 -25
  let inp = 0.6 + $vd * 0.5e-3
  let inn = 0.6 - $vd * 0.5e-3
  alter vsp dc = $&inp
  alter vsn dc = $&inn

  * inject at one break, the others closed
  foreach loop bias p n
    foreach probe v i
      * Each AC run leaves its own operating point in op1 (keepopinfo),
      * which is written out for the checks.
      destroy all
      alter @{$probe}loop{$loop}[acmag] = 1
      ac dec 40 0.1 100meg
      alter @{$probe}loop{$loop}[acmag] = 0
      wrdata ac_{$loop}_{$probe}_{$vd}.txt v(gf) v(gf_gate) v(zp) v(zp_gates) v(zn) v(zn_gates) i(vloopbias) i(vloopp) i(vloopn)
      setplot op1
      print all > op_{$loop}_{$probe}_{$vd}.txt
    end
  end
end
.endc
.end
