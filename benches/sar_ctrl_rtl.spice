* SAR controller RTL through d_cosim

.subckt sar_ctrl_rtl vdd vss clk rst_n hi lo cmp quiet_exp0 quiet_exp1 quiet_exp2 quiet_exp3
+ sample cmp_clk dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid awake unknown

* Convert the inputs at half the supply
* A single threshold keeps slow flag edges from reaching the RTL as unknown values.
ain [%vd(clk vss) %vd(rst_n vss) %vd(hi vss) %vd(lo vss) %vd(cmp vss)
+ %vd(quiet_exp3 vss) %vd(quiet_exp2 vss) %vd(quiet_exp1 vss) %vd(quiet_exp0 vss)]
+ [d_clk d_rst_n d_hi d_lo d_cmp d_quiet_exp3 d_quiet_exp2 d_quiet_exp1 d_quiet_exp0] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the RTL in Icarus
acosim [d_clk d_rst_n d_hi d_lo d_cmp d_quiet_exp3 d_quiet_exp2 d_quiet_exp1 d_quiet_exp0]
+ [d_sample d_cmp_clk d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3
+ d_dp2 d_dp1 d_dp0 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4
+ d_dn3 d_dn2 d_dn1 d_dn0 d_code9 d_code8 d_code7 d_code6
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_awake
+ d_unknown] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl.vvp"] delay=300p

* Convert the outputs
* The analog outputs enter through kit buffers on transistors, the others leave directly.
aout [d_sample d_cmp_clk d_dp8 d_dp7 d_dp6 d_dp5
+ d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn8
+ d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2
+ d_dn1 d_dn0 d_code9 d_code8 d_code7 d_code6
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_valid d_awake d_unknown]
+ [%vd(b_sample vss) %vd(b_cmp_clk vss) %vd(b_dp8 vss) %vd(b_dp7 vss) %vd(b_dp6 vss) %vd(b_dp5 vss)
+ %vd(b_dp4 vss) %vd(b_dp3 vss) %vd(b_dp2 vss) %vd(b_dp1 vss) %vd(b_dp0 vss) %vd(b_dn8 vss)
+ %vd(b_dn7 vss) %vd(b_dn6 vss) %vd(b_dn5 vss) %vd(b_dn4 vss) %vd(b_dn3 vss) %vd(b_dn2 vss)
+ %vd(b_dn1 vss) %vd(b_dn0 vss) %vd(code9 vss) %vd(code8 vss) %vd(code7 vss) %vd(code6 vss)
+ %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+ %vd(valid vss) %vd(awake vss) %vd(unknown vss)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* Buffer the analog outputs
xbuf_sample b_sample vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_cmp_clk b_cmp_clk vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_4
xbuf_dp0 b_dp0 vss vss vdd vdd dp0 sky130_fd_sc_hd__buf_2
xbuf_dp1 b_dp1 vss vss vdd vdd dp1 sky130_fd_sc_hd__buf_2
xbuf_dp2 b_dp2 vss vss vdd vdd dp2 sky130_fd_sc_hd__buf_2
xbuf_dp3 b_dp3 vss vss vdd vdd dp3 sky130_fd_sc_hd__buf_2
xbuf_dp4 b_dp4 vss vss vdd vdd dp4 sky130_fd_sc_hd__buf_2
xbuf_dp5 b_dp5 vss vss vdd vdd dp5 sky130_fd_sc_hd__buf_2
xbuf_dp6 b_dp6 vss vss vdd vdd dp6 sky130_fd_sc_hd__buf_2
xbuf_dp7 b_dp7 vss vss vdd vdd dp7 sky130_fd_sc_hd__buf_2
xbuf_dp8 b_dp8 vss vss vdd vdd dp8 sky130_fd_sc_hd__buf_2
xbuf_dn0 b_dn0 vss vss vdd vdd dn0 sky130_fd_sc_hd__buf_2
xbuf_dn1 b_dn1 vss vss vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbuf_dn2 b_dn2 vss vss vdd vdd dn2 sky130_fd_sc_hd__buf_2
xbuf_dn3 b_dn3 vss vss vdd vdd dn3 sky130_fd_sc_hd__buf_2
xbuf_dn4 b_dn4 vss vss vdd vdd dn4 sky130_fd_sc_hd__buf_2
xbuf_dn5 b_dn5 vss vss vdd vdd dn5 sky130_fd_sc_hd__buf_2
xbuf_dn6 b_dn6 vss vss vdd vdd dn6 sky130_fd_sc_hd__buf_2
xbuf_dn7 b_dn7 vss vss vdd vdd dn7 sky130_fd_sc_hd__buf_2
xbuf_dn8 b_dn8 vss vss vdd vdd dn8 sky130_fd_sc_hd__buf_2

.ends sar_ctrl_rtl
