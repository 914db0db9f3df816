.subckt dac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VREF IDAC ICGM IBMIR IBGM IBDISC IBCAL VDD VSS
* thermometer decoder, T_k high when CODE[5:3] > k
Xdec0 CODE5 CODE4 CODE3 VSS VSS VDD VDD T0 sky130_fd_sc_hd__or3_1
Xdec1 CODE5 CODE4 VSS VSS VDD VDD T1 sky130_fd_sc_hd__or2_1
Xdec2 CODE4 CODE3 CODE5 VSS VSS VDD VDD T2 sky130_fd_sc_hd__a21o_1
Xdec3 CODE5 VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_1
Xdec4 CODE4 CODE3 CODE5 VSS VSS VDD VDD T4 sky130_fd_sc_hd__o21a_1
Xdec5 CODE5 CODE4 VSS VSS VDD VDD T5 sky130_fd_sc_hd__and2_1
Xdec6 CODE5 CODE4 CODE3 VSS VSS VDD VDD T6 sky130_fd_sc_hd__and3_1

* binary bit buffers
Xbuf0 CODE0 VSS VSS VDD VDD B0 sky130_fd_sc_hd__buf_1
Xbuf1 CODE1 VSS VSS VDD VDD B1 sky130_fd_sc_hd__buf_1
Xbuf2 CODE2 VSS VSS VDD VDD B2 sky130_fd_sc_hd__buf_1

* reference and array
Xref VREF VBN VBC ICGM IBMIR IBGM IBDISC IBCAL VDD VSS dac_ref
Xarray B0 B1 B2 T0 T1 T2 T3 T4 T5 T6 IDAC VBN VBC VSS dac_array

* wire load
Cw_vbn VBN VSS 30f
Cw_vbc VBC VSS 30f
.ends
