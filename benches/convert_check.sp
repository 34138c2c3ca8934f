Conversion check of the converter blocks against known codes

.param vdd=1.8 vref=1.2
.param vd=0.06 code=537
.param tdecide=1u

* Tighten the step control, because the latch regenerates within a nanosecond and coarse steps land in the wrong state.
.option trtol=1

* supplies, reference through 50 ohm
vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vref_src 0 {vref}
rref vref_src vref 50

* differential input around 0.6 V, 10 kohm each side
vinp srcp 0 {0.6+vd/2}
vinn srcn 0 {0.6-vd/2}
rinp srcp vinp 10k
rinn srcn vinn 10k

* sample opens at 1.5 us, comparator fires at 2 us and every microsecond after
vsample sample_src 0 pwl(0 {vdd} 1.5u {vdd} 1.505u 0)
rsample sample_src sample_in 100
xbufs sample_in vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n 495n 1u)
rclk clk_src clk_in 100
xbufc clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* converter blocks
xsp vdd vss vinp topp sample sampler
xsn vdd vss vinn topn sample sampler
xap topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vss cdac
xan topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 vss cdac
xdp vdd vss vref dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 drivers
xdn vdd vss vref dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 drivers
xcmp vdd vss topp topn clk outp outn comparator
xbufop outp vss vss vdd vdd ctrlp sky130_fd_sc_hd__buf_1
xbufon outn vss vss vdd vdd ctrln sky130_fd_sc_hd__buf_1

* wiring estimates
cwtp topp 0 10f
cwtn topn 0 10f
cwop outp 0 5f
cwon outn 0 5f

* bottom-plate wiring, more for the larger bits
cwbp8 bp8 0 20f
cwbn8 bn8 0 20f
cwbp7 bp7 0 20f
cwbn7 bn7 0 20f
cwbp6 bp6 0 20f
cwbn6 bn6 0 20f
cwbp5 bp5 0 5f
cwbn5 bn5 0 5f
cwbp4 bp4 0 5f
cwbn4 bn4 0 5f
cwbp3 bp3 0 5f
cwbn3 bn3 0 5f
cwbp2 bp2 0 5f
cwbn2 bn2 0 5f
cwbp1 bp1 0 5f
cwbn1 bn1 0 5f
cwbp0 bp0 0 5f
cwbn0 bn0 0 5f

* d pattern of the ideal code: decision k sets bit 9-k, and after it the side below switches b(8-k) up
.param c9={floor(code/512) - 2*floor(code/1024)}
.param c8={floor(code/256) - 2*floor(code/512)}
.param c7={floor(code/128) - 2*floor(code/256)}
.param c6={floor(code/64) - 2*floor(code/128)}
.param c5={floor(code/32) - 2*floor(code/64)}
.param c4={floor(code/16) - 2*floor(code/32)}
.param c3={floor(code/8) - 2*floor(code/16)}
.param c2={floor(code/4) - 2*floor(code/8)}
.param c1={floor(code/2) - 2*floor(code/4)}
.param c0={code - 2*floor(code/2)}
vdp8 dp8_src 0 pwl(0 0 {2.51u+0*tdecide} 0 {2.515u+0*tdecide} {vdd*(1-c9)})
rdp8 dp8_src dp8_in 100
xbdp8 dp8_in vss vss vdd vdd dp8 sky130_fd_sc_hd__buf_2
vdn8 dn8_src 0 pwl(0 0 {2.51u+0*tdecide} 0 {2.515u+0*tdecide} {vdd*c9})
rdn8 dn8_src dn8_in 100
xbdn8 dn8_in vss vss vdd vdd dn8 sky130_fd_sc_hd__buf_2
vdp7 dp7_src 0 pwl(0 0 {2.51u+1*tdecide} 0 {2.515u+1*tdecide} {vdd*(1-c8)})
rdp7 dp7_src dp7_in 100
xbdp7 dp7_in vss vss vdd vdd dp7 sky130_fd_sc_hd__buf_2
vdn7 dn7_src 0 pwl(0 0 {2.51u+1*tdecide} 0 {2.515u+1*tdecide} {vdd*c8})
rdn7 dn7_src dn7_in 100
xbdn7 dn7_in vss vss vdd vdd dn7 sky130_fd_sc_hd__buf_2
vdp6 dp6_src 0 pwl(0 0 {2.51u+2*tdecide} 0 {2.515u+2*tdecide} {vdd*(1-c7)})
rdp6 dp6_src dp6_in 100
xbdp6 dp6_in vss vss vdd vdd dp6 sky130_fd_sc_hd__buf_2
vdn6 dn6_src 0 pwl(0 0 {2.51u+2*tdecide} 0 {2.515u+2*tdecide} {vdd*c7})
rdn6 dn6_src dn6_in 100
xbdn6 dn6_in vss vss vdd vdd dn6 sky130_fd_sc_hd__buf_2
vdp5 dp5_src 0 pwl(0 0 {2.51u+3*tdecide} 0 {2.515u+3*tdecide} {vdd*(1-c6)})
rdp5 dp5_src dp5_in 100
xbdp5 dp5_in vss vss vdd vdd dp5 sky130_fd_sc_hd__buf_2
vdn5 dn5_src 0 pwl(0 0 {2.51u+3*tdecide} 0 {2.515u+3*tdecide} {vdd*c6})
rdn5 dn5_src dn5_in 100
xbdn5 dn5_in vss vss vdd vdd dn5 sky130_fd_sc_hd__buf_2
vdp4 dp4_src 0 pwl(0 0 {2.51u+4*tdecide} 0 {2.515u+4*tdecide} {vdd*(1-c5)})
rdp4 dp4_src dp4_in 100
xbdp4 dp4_in vss vss vdd vdd dp4 sky130_fd_sc_hd__buf_2
vdn4 dn4_src 0 pwl(0 0 {2.51u+4*tdecide} 0 {2.515u+4*tdecide} {vdd*c5})
rdn4 dn4_src dn4_in 100
xbdn4 dn4_in vss vss vdd vdd dn4 sky130_fd_sc_hd__buf_2
vdp3 dp3_src 0 pwl(0 0 {2.51u+5*tdecide} 0 {2.515u+5*tdecide} {vdd*(1-c4)})
rdp3 dp3_src dp3_in 100
xbdp3 dp3_in vss vss vdd vdd dp3 sky130_fd_sc_hd__buf_2
vdn3 dn3_src 0 pwl(0 0 {2.51u+5*tdecide} 0 {2.515u+5*tdecide} {vdd*c4})
rdn3 dn3_src dn3_in 100
xbdn3 dn3_in vss vss vdd vdd dn3 sky130_fd_sc_hd__buf_2
vdp2 dp2_src 0 pwl(0 0 {2.51u+6*tdecide} 0 {2.515u+6*tdecide} {vdd*(1-c3)})
rdp2 dp2_src dp2_in 100
xbdp2 dp2_in vss vss vdd vdd dp2 sky130_fd_sc_hd__buf_2
vdn2 dn2_src 0 pwl(0 0 {2.51u+6*tdecide} 0 {2.515u+6*tdecide} {vdd*c3})
rdn2 dn2_src dn2_in 100
xbdn2 dn2_in vss vss vdd vdd dn2 sky130_fd_sc_hd__buf_2
vdp1 dp1_src 0 pwl(0 0 {2.51u+7*tdecide} 0 {2.515u+7*tdecide} {vdd*(1-c2)})
rdp1 dp1_src dp1_in 100
xbdp1 dp1_in vss vss vdd vdd dp1 sky130_fd_sc_hd__buf_2
vdn1 dn1_src 0 pwl(0 0 {2.51u+7*tdecide} 0 {2.515u+7*tdecide} {vdd*c2})
rdn1 dn1_src dn1_in 100
xbdn1 dn1_in vss vss vdd vdd dn1 sky130_fd_sc_hd__buf_2
vdp0 dp0_src 0 pwl(0 0 {2.51u+8*tdecide} 0 {2.515u+8*tdecide} {vdd*(1-c1)})
rdp0 dp0_src dp0_in 100
xbdp0 dp0_in vss vss vdd vdd dp0 sky130_fd_sc_hd__buf_2
vdn0 dn0_src 0 pwl(0 0 {2.51u+8*tdecide} 0 {2.515u+8*tdecide} {vdd*c1})
rdn0 dn0_src dn0_in 100
xbdn0 dn0_in vss vss vdd vdd dn0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) v(outp) v(topp) v(topn) v(bp8) v(bn8) i(vrefsrc)

* Keep totals in variables, because every tran makes a new plot and hides the vectors of the last.
set errors_small = 0
set errors_large = 0
set charge60 = 0
set worst_residue = 0
foreach case 0 1 2 3

* set up the case and its ideal code
  if $case = 0
    set vd = 0.06
    set ideal = 537
  end
  if $case = 1
    set vd = -0.06
    set ideal = 486
  end
  if $case = 2
    set vd = 1.1
    set ideal = 981
  end
  if $case = 3
    set vd = -1.1
    set ideal = 42
  end
  alterparam vd = $vd
  alterparam code = $ideal
  reset
  tran 1n 11.6u 0 1n

* compare each decision with the ideal bit
  let ideal = $ideal
  let wrong = 0
  let decisions = 0
  let k = 0
  while k < 10
    let t = 2.45u + k*1u
    meas tran out find v(outp) at=$&t
    let weight = 2^(9-k)
    let bit = floor(ideal/weight) - 2*floor(ideal/(2*weight))
    let got = floor(out/v(vdd)[0] + 0.5)
    let decisions = decisions + got*weight
    if got <> bit
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  if $case < 2
    let total = $errors_small + wrong
    set errors_small = $&total
  else
    let total = $errors_large + wrong
    set errors_large = $&total
  end
  echo "case $case: input $vd V, ideal code $ideal, decisions $&decisions, disagreeing $&wrong"

* sampled input against the source, in LSB
  meas tran sampled_p find v(topp) at=1.99u
  meas tran sampled_n find v(topn) at=1.99u
  let injection = (sampled_p - sampled_n - $vd)/(2*1.2/1024)
  echo "case $case: sampling error $&injection LSB"

* residue before the last decision against the ideal one, in LSB
  meas tran vres find v(topp) at=10.95u
  meas tran vresn find v(topn) at=10.95u
  let lsb = 2*1.2/1024
  let residue = (vres - vresn)/lsb - ($vd/lsb - 2*floor(ideal/2) - 1 + 512)
  let size = abs(residue)
  if size > $worst_residue
    set worst_residue = $&size
  end
  echo "case $case: residue error $&residue LSB"

* attenuation of the first step by the top-plate parasitic
  if $case = 0
    meas tran topa find v(topn) at=1.99u
    meas tran topb find v(topn) at=2.99u
    meas tran bota find v(bn8) at=1.99u
    meas tran botb find v(bn8) at=2.99u
    let parasitic = 100*(256*(botb - bota)/(topb - topa) - 511)/511
    set parasitic = $&parasitic
    meas tran topmid find v(topn) at=2.75u
    meas tran refend find v(vref) at=2.99u
    let settle = 1000*abs(topb - topmid)
    let plate = 1000*abs(botb - refend)
    set settle = $&settle
    set plate = $&plate
  end

* reference charge of the conversion
  meas tran qref integ i(vrefsrc) from=1.5u to=11.6u
  let charge = -1e12*qref
  echo "case $case: reference charge $&charge pC"
  if $case = 0
    set charge60 = $&charge
  end
end

echo "decision_errors = $errors_small"
echo "decision_errors_fullscale = $errors_large"
let current = $charge60*62.5e3*1e-6
echo "residue_error_lsb = $worst_residue"
echo "top_parasitic_pct = $parasitic"
echo "top_settle_mv = $settle"
echo "b8_error_mv = $plate"
echo "vref_charge_pc = $charge60"
echo "vref_current_ua = $&current"
.endc

.end
