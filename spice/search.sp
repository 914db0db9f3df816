.subckt search_io CLK RSTN CMP OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PRE CAL DONE ERR VDD VSS

* inputs
Ainputs [%vd(CLK VSS) %vd(RSTN VSS) %vd(CMP VSS) %vd(OFS5 VSS) %vd(OFS4 VSS) %vd(OFS3 VSS) %vd(OFS2 VSS) %vd(OFS1 VSS) %vd(OFS0 VSS)]
+ [clk_d rstn_d cmp_d ofs5_d ofs4_d ofs3_d ofs2_d ofs1_d ofs0_d] search_sense
.model search_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* logic
* Icarus maps the module's ports in declaration order and a vector MSB first.
* It starts with RSTN already low and sees no falling edge, so the outputs read 0
* until the first clock edge in reset, and PRE rises only then.
Alogic [clk_d rstn_d cmp_d ofs5_d ofs4_d ofs3_d ofs2_d ofs1_d ofs0_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d pre_d cal_d done_d err_d] search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/search.vvp"] delay=10p irreversible=1

* outputs
* dac_bridge drives against ground, so VSS must be node 0 in the deck.
Aoutputs [code0_d code1_d code2_d code3_d code4_d code5_d pre_d cal_d done_d err_d]
+ [code0_a code1_a code2_a code3_a code4_a code5_a pre_a cal_a done_a err_a] search_drive
.model search_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* output buffers
Xcode0 code0_a VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
Xcode1 code1_a VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
Xcode2 code2_a VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
Xcode3 code3_a VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
Xcode4 code4_a VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
Xcode5 code5_a VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
Xpre pre_a VSS VSS VDD VDD PRE sky130_fd_sc_hd__buf_2
Xcal cal_a VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
Xdone done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
Xerr err_a VSS VSS VDD VDD ERR sky130_fd_sc_hd__buf_2

.ends search_io
