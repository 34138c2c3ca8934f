* Top-plate sampler

.subckt sampler vdd vss vin top sample

* gate inverter
xinvn sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* transmission gate
* Two fingers each, with the top plate on the shared middle drain to halve its junction.
* The pfet is three times the nfet, which keeps the Ron spread below 800 ohm over 0 to 1.2 V at ss, 70 C.
* Wider devices would track better but inject more channel charge, which grows with the input.
xswn top sample vin vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xswp top sample_b vin vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

.ends sampler
