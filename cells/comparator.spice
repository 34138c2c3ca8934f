* StrongARM comparator with output latch

.subckt comparator vdd vss inp inn clk outp outn

* tail
* A long tail stretches the decision past the 5 ns clock edge (17 to 51 ns at tt), which raises the gain ahead of the latch.
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Hold the tail at vdd in reset, so that the input pair is fully off and loads the top plates less.
xrtail tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair
* 14 um2 each gives 1.3 mV of pair sigma, most of the 1.7 mV that the offset allows.
xinp dp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=3.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=3.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
* The nfets reach the input divided by about 12 and the pfets by over 100.
xlnp lp ln dp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn ln lp dn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while clk is low
* Long channels, because the precharge of dp and dn still acts at the start of a decision and reaches the input divided by only 50.
xrlp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* buffers
* Buffer lp and ln, so that both see equal loads whatever state the output latch holds.
xbpn lp_b lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpp lp_b lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbnn ln_b ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbnp ln_b ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output latch of NOR gates, set by lp_b and reset by ln_b
xqp1 qp1 ln_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqp2 outp outn qp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqn1 outp ln_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqn2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqbp1 qn1 lp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqbp2 outn outp qn1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqbn1 outn lp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqbn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends comparator
