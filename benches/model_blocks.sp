* eggwake_sar block characterisation for the model

* supplies
vdd vdd 0 {vdd}
vref vref 0 {vref}
vss vss 0 0
vhigh high 0 {vdd}

* sampler on-resistance: 1 mV across the closed gate, swept with the input
vron ron_in 0 0
eron ron_ref 0 ron_in 0 1
vdelta ron_top ron_ref 1m
xron vdd vss ron_in ron_top high sampler

* array: one copy for the whole top plate, one for each bit group
vcap cap_ac 0 0 ac 1
xcall cap_ac vss vss vss vss vss vss vss vss vss vss cdac
vgroup0 top0 0 0
vgroup1 top1 0 0
vgroup2 top2 0 0
vgroup3 top3 0 0
vgroup4 top4 0 0
vgroup5 top5 0 0
vgroup6 top6 0 0
vgroup7 top7 0 0
vgroup8 top8 0 0
xc0 top0 cap_ac vss vss vss vss vss vss vss vss vss cdac
xc1 top1 vss cap_ac vss vss vss vss vss vss vss vss cdac
xc2 top2 vss vss cap_ac vss vss vss vss vss vss vss cdac
xc3 top3 vss vss vss cap_ac vss vss vss vss vss vss cdac
xc4 top4 vss vss vss vss cap_ac vss vss vss vss vss cdac
xc5 top5 vss vss vss vss vss cap_ac vss vss vss vss cdac
xc6 top6 vss vss vss vss vss vss cap_ac vss vss vss cdac
xc7 top7 vss vss vss vss vss vss vss cap_ac vss vss cdac
xc8 top8 vss vss vss vss vss vss vss vss cap_ac vss cdac

* top plate in hold: sampler open, array, comparator in reset, wire load
* A 1 GOhm path sets the floating plate's bias and is far above its 1 MHz impedance.
itop 0 tp dc 0 ac 1
rtop tp tp_bias 1g
vtp tp_bias 0 0.6
vtpin tp_in 0 0.6
vlow low 0 0
xtps vdd vss tp_in tp low sampler
xtpa tp vss vss vss vss vss vss vss vss vss vss cdac
xtpc vdd vss tp tp_other low tp_outp tp_outn comparator
vtpo tp_other 0 0.6

* injection: the same top plate, sampled at thirteen input levels
vinj inj_src 0 pwl(0 0 4u 0 4.01u 0.1 8u 0.1 8.01u 0.2 12u 0.2 12.01u 0.3 16u 0.3
+ 16.01u 0.4 20u 0.4 20.01u 0.5 24u 0.5 24.01u 0.6 28u 0.6 28.01u 0.7 32u 0.7
+ 32.01u 0.8 36u 0.8 36.01u 0.9 40u 0.9 40.01u 1.0 44u 1.0 44.01u 1.1 48u 1.1 48.01u 1.2)
rinj inj_src inj_in 10k
* The sample line comes through the controller's output buffer and carries
* the other side's sampler and the top level's wire load, so that its edge
* splits the channel charge as in the macro.
vinjs inj_sample_src 0 pulse({vdd} 0 3u 5n 5n 995n 4u)
xinjbuf inj_sample_src vss vss vdd vdd inj_sample sky130_fd_sc_hd__buf_2
xijs vdd vss inj_in inj_top inj_sample sampler
xijs_other vdd vss inj_other inj_other_top inj_sample sampler
xija_other inj_other_top vss vss vss vss vss vss vss vss vss vss cdac
xija inj_top vss vss vss vss vss vss vss vss vss vss cdac
xijc vdd vss inj_top inj_other low inj_outp inj_outn comparator
vijo inj_other 0 0.6

* drivers, every plate at vref, each loaded by a 1 A ac test current
xdrv vdd vss vref high high high high high high high high high
+ drv0 drv1 drv2 drv3 drv4 drv5 drv6 drv7 drv8 drivers
idrv0 0 drv0 dc 0 ac 1
idrv1 0 drv1 dc 0 ac 1
idrv2 0 drv2 dc 0 ac 1
idrv3 0 drv3 dc 0 ac 1
idrv4 0 drv4 dc 0 ac 1
idrv5 0 drv5 dc 0 ac 1
idrv6 0 drv6 dc 0 ac 1
idrv7 0 drv7 dc 0 ac 1
idrv8 0 drv8 dc 0 ac 1

* comparator offset: a slow ramp of 8 mV at the late-decision common mode
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 100
voffp offp 0 pwl(0 {vref-0.002} 2u {vref-0.002} 82u {vref+0.002})
voffn offn 0 pwl(0 {vref+0.002} 2u {vref+0.002} 82u {vref-0.002})
xoff vdd vss offp offn clk off_outp off_outn comparator
coffp off_outp 0 5f
coffn off_outn 0 5f

* comparator integration time at the two late-decision common modes
vtime12 time12 0 {vref}
vtime12n time12n 0 {vref+0.0005}
xtime12 vdd vss time12 time12n clk time12_outp time12_outn comparator
vtime125 time125 0 {vref+0.05}
vtime125n time125n 0 {vref+0.0505}
xtime125 vdd vss time125 time125n clk time125_outp time125_outn comparator

* comparator noise: the integrating phase, with dp and dn held below vdd
* The latch stays off while dp and dn are within a threshold of vdd, so the
* pair's current into the held nodes is what the decision integrates.
vnoise_cm noise_cm 0 {vref}
vnoise noise_p noise_cm dc 0 ac 1
xnoise vdd vss noise_p noise_cm high hold_p hold_n comparator_integrating
vhold_p hold_p_src 0 {vdd-0.2}
vhold_n hold_n_src 0 {vdd-0.2}
vsense_p hold_p_src hold_p 0
vsense_n hold_n_src hold_n 0
bnoise noise_out 0 v = 1e6*(i(vsense_p) - i(vsense_n))

.csparam unit_sigma={sw_mm_cmim/(2+sw_cap_mim_dw*1e6)}

.control
* sampler on-resistance, 0 to 1.2 V
* A 20 mV grid resolves the narrow on-resistance peak of a gate near its dead zone.
dc vron 0 1.2 0.02
let ron = 1e-3/abs(i(vdelta))
let input = v(ron_in)
let k = 0
repeat 61
  let v_point = input[k]
  let r_point = ron[k]
  echo "param ron $&v_point $&r_point"
  let k = k + 1
end

* capacitances and driver resistance at 1 MHz
op
echo "param vdd $&v(vdd)"
echo "param vref $&v(vref)"
echo "param unit_sigma $&unit_sigma"
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let sum = 0
let k = 0
repeat 9
  let c_group = abs(i(vgroup$&k))/w
  echo "param c_bit $&k $&c_group"
  let sum = sum + c_group
  let k = k + 1
end
let c_plate = 1/(w*abs(v(tp)))
let c_top = c_plate - sum
echo "param c_top $&c_top"
echo "param c_plate $&c_plate"
let k = 0
repeat 9
  let r_driver = abs(v(drv$&k))
  echo "param driver_ron $&k $&r_driver"
  let k = k + 1
end

* injection and offset from one transient
tran 1n 83u 0 1n
let k = 0
repeat 13
  let t_open = 3e-6 + 4e-6*k
  let t_before = t_open - 10e-9
  let t_after = t_open + 500e-9
  meas tran top_before find v(inj_top) at=$&t_before
  meas tran top_after find v(inj_top) at=$&t_after
  meas tran input_level find v(inj_in) at=$&t_before
  let step = top_after - top_before
  echo "param injection $&input_level $&step"
  let k = k + 1
end
* Read each decision in the middle of its clock phase, because the output
* latch can glitch for a few ns as the clock rises.
let half = v(vdd)[0]/2
let vd = v(offp) - v(offn)
let k = 3
let found = 0
repeat 79
  if found = 0
    let t_decision = k*1e-6 + 0.9e-6
    meas tran decision find v(off_outp) at=$&t_decision
    if decision > half
      let t_edge = k*1e-6 + 0.5e-6
      meas tran v_flip find vd at=$&t_edge
      let found = 1
    end
  end
  let k = k + 1
end
if found = 1
  echo "param comparator_offset $&v_flip"
else
  echo "check: the comparator did not flip on its offset ramp"
end
let dp_level = v(vdd)[0] - 0.4
meas tran t12 when v(xtime12.dp)=$&dp_level fall=1 from=0.5u to=0.999u
meas tran t125 when v(xtime125.dp)=$&dp_level fall=1 from=0.5u to=0.999u
let tint12 = t12 - 0.5025e-6
let tint125 = t125 - 0.5025e-6
echo "param integration_12 $&tint12"
echo "param integration_125 $&tint125"

* input noise of one decision, over one record to the integration bandwidth
* The bandwidths are kept as variables, because each analysis changes the plot.
let fc = 1/(2*tint12)
set fc12 = "$&fc"
let fc = 1/(2*tint125)
set fc125 = "$&fc"
noise v(noise_out) vnoise dec 20 61 $fc12
echo "param noise_12 $&inoise_total"
alter vnoise_cm dc = 1.25
noise v(noise_out) vnoise dec 20 61 $fc125
echo "param noise_125 $&inoise_total"
.endc
.end
