* eggwake_sar wake detector
.subckt detector vdd vss vinp vinn iz hi lo

* NMOS reference, cascoded so its drain sits at the halves' Y
xmcr iz vb3 yr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnr yr iz vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias: Y is one lvt Vgs above vss
xrb vdd sb vss sky130_fd_pr__res_xhigh_po_0p35 l=2716.0
xpb vb3 vp sb vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 vb3 vb3 q vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 q q vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS reference, a replica of the shunt, so vp is the working point of Z
xrpr vdd spr vss sky130_fd_pr__res_xhigh_po_0p35 l=2716.0
xppr vp vp spr vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcq vp vb3 ypr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp ypr iz vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* hold vp and vb3 still while the flags switch
xcvp vdd vp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvb vb3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* RZ of 10 units between the two followers
xrz_1 xp rz_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrz_2 rz_1 rz_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrz_3 rz_2 rz_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrz_4 rz_3 rz_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrz_5 rz_4 rz_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrz_6 rz_5 rz_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrz_7 rz_6 rz_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrz_8 rz_7 rz_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrz_9 rz_8 rz_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrz_10 rz_9 xn vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8

* positive half: input device in its own well at xp
xm1p yp vinp xp xp sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmskp yp iz vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3p zp vb3 yp vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrzsp vdd szp vss sky130_fd_pr__res_xhigh_po_0p35 l=2716.0
xpzp zp vp szp vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* positive half: Z and Y clamps for the open loop, off near the working point
xczp vss vp zp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcyp vss q yp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* positive half: degenerated shunt and its copy
* Each 20 MOhm degeneration is one element twenty units long. It matches like
* twenty units in series and simulates five times faster than the string.
xrs2p vdd s2p vss sky130_fd_pr__res_xhigh_po_0p35 l=2716.0
xm2p xp zp s2p vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrscp vdd scp vss sky130_fd_pr__res_xhigh_po_0p35 l=2716.0
xmcp cp zp scp vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* positive half: cascoded 1.45 IZ sink, plus 0.05 IZ while the flag is low
xmccp cp vb3 ycp vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmscp ycp iz vss vss sky130_fd_pr__nfet_01v8 w=29 l=20 ad=8.41 as=8.41 pd=58.58 ps=58.58
xmsp ycp ip hp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp hp iz gp vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp gp iz vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* positive half: starved inverters, the first with a low threshold
xpap pap vp pqp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpqp pqp vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnap nap iz vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpip ip cp pap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnip ip cp nap vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpbp pbp vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnbp nbp iz vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpop hi ip pbp vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnop hi ip nbp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* negative half: input device in its own well at xn
xm1n yn vinn xn xn sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmskn yn iz vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3n zn vb3 yn vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrzsn vdd szn vss sky130_fd_pr__res_xhigh_po_0p35 l=2716.0
xpzn zn vp szn vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* negative half: Z and Y clamps for the open loop, off near the working point
xczn vss vp zn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcyn vss q yn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* negative half: degenerated shunt and its copy
xrs2n vdd s2n vss sky130_fd_pr__res_xhigh_po_0p35 l=2716.0
xm2n xn zn s2n vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrscn vdd scn vss sky130_fd_pr__res_xhigh_po_0p35 l=2716.0
xmcn cn zn scn vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* negative half: cascoded 1.45 IZ sink, plus 0.05 IZ while the flag is low
xmccn cn vb3 ycn vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmscn ycn iz vss vss sky130_fd_pr__nfet_01v8 w=29 l=20 ad=8.41 as=8.41 pd=58.58 ps=58.58
xmsn ycn in hn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhn hn iz gn vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgn gn iz vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* negative half: starved inverters, the first with a low threshold
xpan pan vp pqn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpqn pqn vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnan nan iz vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpin in cn pan vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnin in cn nan vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpbn pbn vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnbn nbn iz vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpon lo in pbn vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnon lo in nbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends detector
