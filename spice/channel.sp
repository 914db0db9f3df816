.subckt channel_core INP INN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PRE CAL VREF VTGT VMID TOT CMP VDD VSS
xgm INP INN OUT IBGM ICGM VDD VSS gm
xmirror OUT MOUT DIN IBMIR VMID PRE VDD VSS mirror
xdisc DIN IDAC A VTGT CAL TOT TRIP IBDISC VDD VSS disc
xcalcmp A TRIP CAL CMP IBCAL VDD VSS calcmp
xdac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VREF IDAC ICGM IBMIR IBGM IBDISC IBCAL VDD VSS dac
.ends

.subckt channel INP INN CLK RSTN OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 VREF VTGT VMID TOT DONE ERR VDD VSS
xcore INP INN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PRE CAL VREF VTGT VMID TOT CMP VDD VSS channel_core
xsearch CLK RSTN CMP OFS0 OFS1 OFS2 OFS3 OFS4 OFS5 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PRE CAL DONE ERR VDD VSS search_io
.ends
