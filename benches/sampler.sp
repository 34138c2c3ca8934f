Sampler on-resistance and hold droop

.param vdd=1.8 vref=1.2

* supplies and gate drive
vdd vdd 0 {vdd}
vss vss 0 0
vsample sample_src 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rsample sample_src sample 100

* on-resistance: 1 mV across the closed gate, swept with the input
vin ron_in 0 0
efollow ron_ref 0 ron_in 0 1
vdelta ron_top ron_ref 1m
vhigh sample_high 0 {vdd}
xron vdd vss ron_in ron_top sample_high sampler

* hold: each input through 10 kohm, one side of the array as the load
vin0 src0 0 0
vin6 src6 0 0.6
vin12 src12 0 1.2
rin0 src0 in0 10k
rin6 src6 in6 10k
rin12 src12 in12 10k
xs0 vdd vss in0 top0 sample sampler
xs6 vdd vss in6 top6 sample sampler
xs12 vdd vss in12 top12 sample sampler
cwire0 top0 0 10f
cwire6 top6 0 10f
cwire12 top12 0 10f

* bottom plates climb so that each top ends near vref, as at the end of a conversion
vbot0 bsrc0 0 pwl(0 0 2.1u 0 2.105u {vref})
vbot6 bsrc6 0 pwl(0 0 2.1u 0 2.105u {vref-0.6})
vbot12 bsrc12 0 0
rbot0 bsrc0 bot0 50
rbot6 bsrc6 bot6 50
rbot12 bsrc12 bot12 50
xa0 top0 bot0 bot0 bot0 bot0 bot0 bot0 bot0 bot0 bot0 vss cdac
xa6 top6 bot6 bot6 bot6 bot6 bot6 bot6 bot6 bot6 bot6 vss cdac
xa12 top12 bot12 bot12 bot12 bot12 bot12 bot12 bot12 bot12 bot12 vss cdac

.control
set num_threads=1

* measure on-resistance
dc vin 0 1.2 0.01
let ron = 1e-3/abs(i(vdelta))
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_spread = ron_max - ron_min
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_spread_ohm = $&ron_spread"

* measure hold droop over a conversion
save v(top0) v(top6) v(top12) v(sample)
tran 10n 13.6u
meas tran start0 find v(top0) at=2.5u
meas tran end0 find v(top0) at=13.5u
meas tran start6 find v(top6) at=2.5u
meas tran end6 find v(top6) at=13.5u
meas tran start12 find v(top12) at=2.5u
meas tran end12 find v(top12) at=13.5u
let droop0 = 1000*abs(end0 - start0)
let droop6 = 1000*abs(end6 - start6)
let droop12 = 1000*abs(end12 - start12)
let droop = max(droop0, max(droop6, droop12))
echo "hold_droop_in0_mv = $&droop0"
echo "hold_droop_in06_mv = $&droop6"
echo "hold_droop_in12_mv = $&droop12"
echo "hold_droop_mv = $&droop"
.endc

.end
