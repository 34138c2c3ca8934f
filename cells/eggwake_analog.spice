* eggwake_sar analog top level

.subckt eggwake_analog vdd vss vref u0 vinp vinn sample cmp_clk
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ hi lo outp outn

* wake path
Xdetector vdd vss u0 vinp vinn hi lo detector

* top-plate samplers
Xsampler_p vdd vss vinp top_p sample sampler
Xsampler_n vdd vss vinn top_n sample sampler

* capacitor arrays and their drivers
Xcdac_p top_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 vss cdac
Xcdac_n top_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 vss cdac
Xdrivers_p vdd vss vref dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 drivers
Xdrivers_n vdd vss vref dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 drivers

Xcomparator vdd vss top_p top_n cmp_clk outp outn comparator

* estimated wire loads
* The top plates run from the array's centre to the comparator and the
* sampler, about 60 um of met3 each at 0.1 fF/um.
Ctop_p top_p vss 6f
Ctop_n top_n vss 6f
Chi hi vss 10f
Clo lo vss 10f
Csample sample vss 15f
Ccmp_clk cmp_clk vss 10f
Coutp outp vss 5f
Coutn outn vss 5f
* Bottom-plate routes grow with the array column they feed.
Cbp8 bp8 vss 40f
Cbn8 bn8 vss 40f
Cbp7 bp7 vss 20f
Cbn7 bn7 vss 20f
Cbp6 bp6 vss 10f
Cbn6 bn6 vss 10f
Cbp5 bp5 vss 6f
Cbn5 bn5 vss 6f
Cbp4 bp4 vss 4f
Cbn4 bn4 vss 4f
Cbp3 bp3 vss 3f
Cbn3 bn3 vss 3f
Cbp2 bp2 vss 3f
Cbn2 bn2 vss 3f
Cbp1 bp1 vss 3f
Cbn1 bn1 vss 3f
Cbp0 bp0 vss 3f
Cbn0 bn0 vss 3f
.ends eggwake_analog
