* eggwake_sar wake detector
.subckt detector vdd vss vinp vinn iz hi lo

* NMOS reference, cascoded so its drain sits at the halves' Y
xmcr iz vb3 yr vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnr yr iz vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias: Y is one lvt Vgs above vss
xrb_1 vdd rb_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_2 rb_1 rb_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_3 rb_2 rb_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_4 rb_3 rb_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_5 rb_4 rb_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_6 rb_5 rb_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_7 rb_6 rb_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_8 rb_7 rb_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_9 rb_8 rb_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_10 rb_9 rb_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_11 rb_10 rb_11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_12 rb_11 rb_12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_13 rb_12 rb_13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_14 rb_13 rb_14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_15 rb_14 rb_15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_16 rb_15 rb_16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_17 rb_16 rb_17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_18 rb_17 rb_18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_19 rb_18 rb_19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrb_20 rb_19 sb vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xpb vb3 vp sb vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 vb3 vb3 q vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 q q vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS reference, a replica of the shunt, so vp is the working point of Z
xrpr_1 vdd rpr_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_2 rpr_1 rpr_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_3 rpr_2 rpr_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_4 rpr_3 rpr_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_5 rpr_4 rpr_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_6 rpr_5 rpr_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_7 rpr_6 rpr_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_8 rpr_7 rpr_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_9 rpr_8 rpr_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_10 rpr_9 rpr_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_11 rpr_10 rpr_11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_12 rpr_11 rpr_12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_13 rpr_12 rpr_13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_14 rpr_13 rpr_14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_15 rpr_14 rpr_15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_16 rpr_15 rpr_16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_17 rpr_16 rpr_17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_18 rpr_17 rpr_18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_19 rpr_18 rpr_19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrpr_20 rpr_19 spr vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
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
xrzsp_1 vdd rzsp_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_2 rzsp_1 rzsp_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_3 rzsp_2 rzsp_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_4 rzsp_3 rzsp_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_5 rzsp_4 rzsp_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_6 rzsp_5 rzsp_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_7 rzsp_6 rzsp_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_8 rzsp_7 rzsp_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_9 rzsp_8 rzsp_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_10 rzsp_9 rzsp_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_11 rzsp_10 rzsp_11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_12 rzsp_11 rzsp_12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_13 rzsp_12 rzsp_13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_14 rzsp_13 rzsp_14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_15 rzsp_14 rzsp_15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_16 rzsp_15 rzsp_16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_17 rzsp_16 rzsp_17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_18 rzsp_17 rzsp_18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_19 rzsp_18 rzsp_19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsp_20 rzsp_19 szp vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xpzp zp vp szp vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* positive half: Z and Y clamps for the open loop, off near the working point
xczp vss vp zp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcyp vss q yp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* positive half: degenerated shunt and its copy
xrs2p_1 vdd rs2p_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_2 rs2p_1 rs2p_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_3 rs2p_2 rs2p_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_4 rs2p_3 rs2p_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_5 rs2p_4 rs2p_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_6 rs2p_5 rs2p_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_7 rs2p_6 rs2p_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_8 rs2p_7 rs2p_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_9 rs2p_8 rs2p_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_10 rs2p_9 rs2p_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_11 rs2p_10 rs2p_11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_12 rs2p_11 rs2p_12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_13 rs2p_12 rs2p_13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_14 rs2p_13 rs2p_14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_15 rs2p_14 rs2p_15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_16 rs2p_15 rs2p_16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_17 rs2p_16 rs2p_17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_18 rs2p_17 rs2p_18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_19 rs2p_18 rs2p_19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2p_20 rs2p_19 s2p vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xm2p xp zp s2p vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrscp_1 vdd rscp_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_2 rscp_1 rscp_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_3 rscp_2 rscp_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_4 rscp_3 rscp_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_5 rscp_4 rscp_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_6 rscp_5 rscp_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_7 rscp_6 rscp_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_8 rscp_7 rscp_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_9 rscp_8 rscp_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_10 rscp_9 rscp_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_11 rscp_10 rscp_11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_12 rscp_11 rscp_12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_13 rscp_12 rscp_13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_14 rscp_13 rscp_14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_15 rscp_14 rscp_15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_16 rscp_15 rscp_16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_17 rscp_16 rscp_17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_18 rscp_17 rscp_18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_19 rscp_18 rscp_19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscp_20 rscp_19 scp vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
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
xrzsn_1 vdd rzsn_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_2 rzsn_1 rzsn_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_3 rzsn_2 rzsn_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_4 rzsn_3 rzsn_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_5 rzsn_4 rzsn_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_6 rzsn_5 rzsn_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_7 rzsn_6 rzsn_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_8 rzsn_7 rzsn_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_9 rzsn_8 rzsn_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_10 rzsn_9 rzsn_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_11 rzsn_10 rzsn_11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_12 rzsn_11 rzsn_12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_13 rzsn_12 rzsn_13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_14 rzsn_13 rzsn_14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_15 rzsn_14 rzsn_15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_16 rzsn_15 rzsn_16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_17 rzsn_16 rzsn_17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_18 rzsn_17 rzsn_18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_19 rzsn_18 rzsn_19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrzsn_20 rzsn_19 szn vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xpzn zn vp szn vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* negative half: Z and Y clamps for the open loop, off near the working point
xczn vss vp zn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcyn vss q yn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* negative half: degenerated shunt and its copy
xrs2n_1 vdd rs2n_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_2 rs2n_1 rs2n_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_3 rs2n_2 rs2n_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_4 rs2n_3 rs2n_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_5 rs2n_4 rs2n_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_6 rs2n_5 rs2n_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_7 rs2n_6 rs2n_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_8 rs2n_7 rs2n_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_9 rs2n_8 rs2n_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_10 rs2n_9 rs2n_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_11 rs2n_10 rs2n_11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_12 rs2n_11 rs2n_12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_13 rs2n_12 rs2n_13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_14 rs2n_13 rs2n_14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_15 rs2n_14 rs2n_15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_16 rs2n_15 rs2n_16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_17 rs2n_16 rs2n_17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_18 rs2n_17 rs2n_18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_19 rs2n_18 rs2n_19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrs2n_20 rs2n_19 s2n vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xm2n xn zn s2n vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrscn_1 vdd rscn_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_2 rscn_1 rscn_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_3 rscn_2 rscn_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_4 rscn_3 rscn_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_5 rscn_4 rscn_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_6 rscn_5 rscn_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_7 rscn_6 rscn_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_8 rscn_7 rscn_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_9 rscn_8 rscn_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_10 rscn_9 rscn_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_11 rscn_10 rscn_11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_12 rscn_11 rscn_12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_13 rscn_12 rscn_13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_14 rscn_13 rscn_14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_15 rscn_14 rscn_15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_16 rscn_15 rscn_16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_17 rscn_16 rscn_17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_18 rscn_17 rscn_18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_19 rscn_18 rscn_19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
xrscn_20 rscn_19 scn vss sky130_fd_pr__res_xhigh_po_0p35 l=135.8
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
