* eggwake_sar macro for the whole-macro benches
.include ../cells/detector.spice
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include ../cells/drivers.spice
.include ../cells/comparator.spice
.include ../cells/eggwake_analog.spice

* supplies and references
Vvdd vdd 0 {vdd}
Vvref vref_src 0 {vref}
Rvref vref_src vref 50
Vu0 u0_src 0 {u0}
Ru0 u0_src u0 10k

* reset and quiet count (2 conversions)
Vrst rst_src 0 pwl(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_n 100
Vqe0 quiet_exp0 0 {vdd}
Vqe1 quiet_exp1 0 0
Vqe2 quiet_exp2 0 0
Vqe3 quiet_exp3 0 0

* modelled sensor's source resistance; each bench drives sp and sn
Rsp sp vinp 10k
Rsn sn vinn 10k

* analog part
Xanalog vdd 0 vref u0 vinp vinn sample cmp_clk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ hi lo outp outn eggwake_analog
