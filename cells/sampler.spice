* Top-plate sampler

.subckt sampler vdd vss vin top sample

* gate inverters
* The second stage is only for the well switch, which must close after the pfet has opened.
xinvn sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlaten sample_late sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatep sample_late sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* transmission gate
* Two fingers each, with the top plate on the shared middle drain to halve its junction.
* Wider devices would track better but inject more channel charge, which grows with the input.
* The pfet therefore keeps 12 um and sits in its own n-well, which follows the input while
* sampling. That removes its body effect near 0.8 V, where the Ron peak is worst at ss and 0 C.
xswn top sample vin vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xswp top sample_b vin well sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* well switches
* The well draws only its own charge and junction leakage, so minimum devices will do. The
* pull-up is drawn in the vdd well, because its source at vdd would forward-bias the switched well.
* The input switch is a standard-Vt device, because an lvt one leaks about 200 nA from vdd into
* each input while holding at ff.
xwellin well sample_b vin well sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwellup well sample_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends sampler
