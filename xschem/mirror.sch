v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {placed by xschem/import_netlist.tcl} -160 -180 0 0 0.25 0.25 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=IN}
C {opin.sym} -120 40 0 0 {name=p2 lab=MOUT}
C {opin.sym} -120 80 0 0 {name=p3 lab=DOUT}
C {ipin.sym} -120 120 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -120 160 0 0 {name=p5 lab=VMID}
C {ipin.sym} -120 200 0 0 {name=p6 lab=PRE}
C {iopin.sym} -120 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -120 280 0 0 {name=p8 lab=VSS}
T {reference, wide-swing} 160 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mref_c L=0.5 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 -30.0 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180.0 0.0 0 0 {name=l2 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 220.0 30.0 0 1 {name=l3 sig_type=std_logic lab=REF_S}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {same density as the sink cascode} 290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=Mref L=2 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 90.0 0 1 {name=l5 sig_type=std_logic lab=REF_S}
C {lab_pin.sym} 180.0 120.0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220.0 150.0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220.0 120.0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {sink unit, 20 ua} 290 110 0 0 0.2 0.2 {}
T {bias branches} 860 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mpb_n L=2 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 -30.0 0 1 {name=l9 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 880.0 0.0 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 920.0 30.0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 0.0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {5 ua} 990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 120 0 0 {name=Mpb L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920.0 150.0 0 1 {name=l13 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 880.0 120.0 0 0 {name=l14 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 920.0 90.0 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920.0 120.0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 240 0 0 {name=Mbnc_p L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920.0 270.0 0 1 {name=l17 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 880.0 240.0 0 0 {name=l18 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 920.0 210.0 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920.0 240.0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {5 ua} 990 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=Mbnc L=6 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 330.0 0 1 {name=l21 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 880.0 360.0 0 0 {name=l22 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 920.0 390.0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 360.0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {puts the sink drain near 0.3 v} 990 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=Mbpc_n L=2 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 450.0 0 1 {name=l25 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 880.0 480.0 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 920.0 510.0 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 480.0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {5 ua} 990 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=Mbpc L=3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920.0 630.0 0 1 {name=l29 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 880.0 600.0 0 0 {name=l30 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920.0 570.0 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920.0 600.0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {mirror devices get about 0.3 v} 990 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 720 0 0 {name=Mtn_p L=2 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920.0 750.0 0 1 {name=l33 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 880.0 720.0 0 0 {name=l34 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 920.0 690.0 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920.0 720.0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {1 ua} 990 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 840 0 0 {name=Mtn L=4 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 810.0 0 1 {name=l37 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 880.0 840.0 0 0 {name=l38 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 920.0 870.0 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 840.0 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {weak inversion, sets the servo tail} 990 830 0 0 0.2 0.2 {}
T {bias decoupling} 1560 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mdc_bnc L=10 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 -30.0 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580.0 0.0 0 0 {name=l42 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1620.0 30.0 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620.0 0.0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {mout swing couples in through cgd} 1690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 120 0 0 {name=Mdc_bpc L=10 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620.0 150.0 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580.0 120.0 0 0 {name=l46 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1620.0 90.0 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620.0 120.0 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {mout swing couples in through cgd} 1690 110 0 0 0.2 0.2 {}
T {mirror 1:20} 2260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=M1 L=0.35 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320.0 30.0 0 1 {name=l49 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2280.0 0.0 0 0 {name=l50 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2320.0 -30.0 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320.0 0.0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {overdrive 0.3 v for the input pole} 2390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 120 0 0 {name=M1c L=1 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320.0 150.0 0 1 {name=l53 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2280.0 120.0 0 0 {name=l54 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2320.0 90.0 0 1 {name=l55 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2320.0 120.0 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 240 0 0 {name=M2 L=0.35 W=50 nf=10 mult=1 ad=7.25 pd=52.9 as=8.7 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320.0 270.0 0 1 {name=l57 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2280.0 240.0 0 0 {name=l58 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2320.0 210.0 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320.0 240.0 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {1:20} 2390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 360 0 0 {name=M2c L=0.5 W=60 nf=10 mult=1 ad=8.7 pd=62.9 as=10.44 ps=75.48 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320.0 390.0 0 1 {name=l61 sig_type=std_logic lab=MOUT}
C {lab_pin.sym} 2280.0 360.0 0 0 {name=l62 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2320.0 330.0 0 1 {name=l63 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2320.0 360.0 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {small drain on mout, still far above 1/gm at din} 2390 350 0 0 0.2 0.2 {}
T {fixed sink, 25 units of ibias} 2960 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=Rsk W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000.0 30.0 0 0 {name=l65 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3000.0 -30.0 0 0 {name=l66 sig_type=std_logic lab=SKG}
C {lab_pin.sym} 2980.0 0.0 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {330 kohm, with the sink gate a 150 khz corner} 3090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 120 0 0 {name=Msk_c L=0.5 W=60 nf=12 mult=1 ad=8.7 pd=63.48 as=10.15 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 90.0 0 1 {name=l68 sig_type=std_logic lab=MOUT}
C {lab_pin.sym} 2980.0 120.0 0 0 {name=l69 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 3020.0 150.0 0 1 {name=l70 sig_type=std_logic lab=SK_D}
C {lab_pin.sym} 3020.0 120.0 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {keeps mout above 0.45 v with a small drain} 3090 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 240 0 0 {name=Msk L=2 W=250 nf=25 mult=1 ad=37.7 pd=267.5 as=37.7 ps=267.5 nrd=0.00116 nrs=0.00116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 210.0 0 1 {name=l72 sig_type=std_logic lab=SK_D}
C {lab_pin.sym} 2980.0 240.0 0 0 {name=l73 sig_type=std_logic lab=SKG}
C {lab_pin.sym} 3020.0 270.0 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 240.0 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {500 ua, above the mirror's untrimmed 410 ua} 3090 230 0 0 0.2 0.2 {}
T {trim into the mirror input} 3660 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 0 0 0 {name=Msrc L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720.0 30.0 0 1 {name=l76 sig_type=std_logic lab=IN}
C {lab_pin.sym} 3680.0 0.0 0 0 {name=l77 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 3720.0 -30.0 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720.0 0.0 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {copy of mpb, 5 uA into the input centres the trim range} 3790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 120 0 0 {name=Mtrim L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 90.0 0 1 {name=l80 sig_type=std_logic lab=IN}
C {lab_pin.sym} 3680.0 120.0 0 0 {name=l81 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} 3720.0 150.0 0 1 {name=l82 sig_type=std_logic lab=TRIM_S}
C {lab_pin.sym} 3720.0 120.0 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {vtrim near the servo diode voltages} 3790 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3700 240 0 0 {name=Rtrim W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3700.0 270.0 0 0 {name=l84 sig_type=std_logic lab=TRIM_S}
C {lab_pin.sym} 3700.0 210.0 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680.0 240.0 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {40 kohm degeneration, 0 to 20 ua} 3790 230 0 0 0.2 0.2 {}
T {coupling} 4360 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 0 0 0 {name=Cc1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400.0 -30.0 0 0 {name=l87 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 4400.0 30.0 0 0 {name=l88 sig_type=std_logic lab=MOUT}
T {six of 2.5 pf, c_c 15 pf} 4490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 120 0 0 {name=Cc2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400.0 90.0 0 0 {name=l89 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 4400.0 150.0 0 0 {name=l90 sig_type=std_logic lab=MOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 240 0 0 {name=Cc3 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400.0 210.0 0 0 {name=l91 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 4400.0 270.0 0 0 {name=l92 sig_type=std_logic lab=MOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 360 0 0 {name=Cc4 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400.0 330.0 0 0 {name=l93 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 4400.0 390.0 0 0 {name=l94 sig_type=std_logic lab=MOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 480 0 0 {name=Cc5 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400.0 450.0 0 0 {name=l95 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 4400.0 510.0 0 0 {name=l96 sig_type=std_logic lab=MOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 600 0 0 {name=Cc6 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400.0 570.0 0 0 {name=l97 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 4400.0 630.0 0 0 {name=l98 sig_type=std_logic lab=MOUT}
C {sky130_fd_pr/res_high_po.sym} 4400 720 0 0 {name=Rp W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 750.0 0 0 {name=l99 sig_type=std_logic lab=MOUT}
C {lab_pin.sym} 4400.0 690.0 0 0 {name=l100 sig_type=std_logic lab=RP_M}
C {lab_pin.sym} 4380.0 720.0 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {120 kohm in all, damps the normal loop} 4490 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 840 0 0 {name=Rp_b W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 870.0 0 0 {name=l102 sig_type=std_logic lab=RP_M}
C {lab_pin.sym} 4400.0 810.0 0 0 {name=l103 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 4380.0 840.0 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {servo amplifier} 5060 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5100 0 0 0 {name=Moa L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 -30.0 0 1 {name=l105 sig_type=std_logic lab=OA}
C {lab_pin.sym} 5080.0 0.0 0 0 {name=l106 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 5120.0 30.0 0 1 {name=l107 sig_type=std_logic lab=OT}
C {lab_pin.sym} 5120.0 0.0 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {low vt keeps the tail in saturation} 5190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5100 120 0 0 {name=Mob L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 90.0 0 1 {name=l109 sig_type=std_logic lab=OB}
C {lab_pin.sym} 5080.0 120.0 0 0 {name=l110 sig_type=std_logic lab=MOUT}
C {lab_pin.sym} 5120.0 150.0 0 1 {name=l111 sig_type=std_logic lab=OT}
C {lab_pin.sym} 5120.0 120.0 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 240 0 0 {name=Mla L=4 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 270.0 0 1 {name=l113 sig_type=std_logic lab=OA}
C {lab_pin.sym} 5080.0 240.0 0 0 {name=l114 sig_type=std_logic lab=OA}
C {lab_pin.sym} 5120.0 210.0 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120.0 240.0 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 360 0 0 {name=Mlb L=4 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 390.0 0 1 {name=l117 sig_type=std_logic lab=OB}
C {lab_pin.sym} 5080.0 360.0 0 0 {name=l118 sig_type=std_logic lab=OB}
C {lab_pin.sym} 5120.0 330.0 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120.0 360.0 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 480 0 0 {name=Mout_a L=4 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 510.0 0 1 {name=l121 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} 5080.0 480.0 0 0 {name=l122 sig_type=std_logic lab=OA}
C {lab_pin.sym} 5120.0 450.0 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120.0 480.0 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {output at half, slews fast in preset} 5190 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 600 0 0 {name=Mout_b L=4 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 630.0 0 1 {name=l125 sig_type=std_logic lab=VTRIM_N}
C {lab_pin.sym} 5080.0 600.0 0 0 {name=l126 sig_type=std_logic lab=OB}
C {lab_pin.sym} 5120.0 570.0 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120.0 600.0 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5100 720 0 0 {name=Mout_bd L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 690.0 0 1 {name=l129 sig_type=std_logic lab=VTRIM_N}
C {lab_pin.sym} 5080.0 720.0 0 0 {name=l130 sig_type=std_logic lab=VTRIM_N}
C {lab_pin.sym} 5120.0 750.0 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 720.0 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {small gate, little charge kicked at release} 5190 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 840 0 0 {name=Mout_bn L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 810.0 0 1 {name=l133 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} 5080.0 840.0 0 0 {name=l134 sig_type=std_logic lab=VTRIM_N}
C {lab_pin.sym} 5120.0 870.0 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 840.0 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 960 0 0 {name=Mot L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 930.0 0 1 {name=l137 sig_type=std_logic lab=OT}
C {lab_pin.sym} 5080.0 960.0 0 0 {name=l138 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 5120.0 990.0 0 1 {name=l139 sig_type=std_logic lab=OT_M}
C {lab_pin.sym} 5120.0 960.0 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {three in series, about 7 na} 5190 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1080 0 0 {name=Mot_b L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 1050.0 0 1 {name=l141 sig_type=std_logic lab=OT_M}
C {lab_pin.sym} 5080.0 1080.0 0 0 {name=l142 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 5120.0 1110.0 0 1 {name=l143 sig_type=std_logic lab=OT_N}
C {lab_pin.sym} 5120.0 1080.0 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1200 0 0 {name=Mot_c L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 1170.0 0 1 {name=l145 sig_type=std_logic lab=OT_N}
C {lab_pin.sym} 5080.0 1200.0 0 0 {name=l146 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 5120.0 1230.0 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 1200.0 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1320 0 0 {name=Mtb L=2 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 1290.0 0 1 {name=l149 sig_type=std_logic lab=TB}
C {lab_pin.sym} 5080.0 1320.0 0 0 {name=l150 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5120.0 1350.0 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 1320.0 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {5 ua while pre is high} 5190 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1440 0 0 {name=Mtb_sw L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 1410.0 0 1 {name=l153 sig_type=std_logic lab=OT}
C {lab_pin.sym} 5080.0 1440.0 0 0 {name=l154 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 5120.0 1470.0 0 1 {name=l155 sig_type=std_logic lab=TB}
C {lab_pin.sym} 5120.0 1440.0 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5100 1560 0 0 {name=Rci W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5100.0 1590.0 0 0 {name=l157 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} 5100.0 1530.0 0 0 {name=l158 sig_type=std_logic lab=CI}
C {lab_pin.sym} 5080.0 1560.0 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {80 kohm, zero near 400 khz for the preset loop} 5190 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 1680 0 0 {name=Ci1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 5100.0 1650.0 0 0 {name=l160 sig_type=std_logic lab=CI}
C {lab_pin.sym} 5100.0 1710.0 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {integrator, slews 0.25 v/us in preset} 5190 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 1800 0 0 {name=Ci2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 5100.0 1770.0 0 0 {name=l162 sig_type=std_logic lab=CI}
C {lab_pin.sym} 5100.0 1830.0 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {precharge switch} 5760 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 0 0 0 {name=Mpre L=0.5 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820.0 -30.0 0 1 {name=l164 sig_type=std_logic lab=MOUT}
C {lab_pin.sym} 5780.0 0.0 0 0 {name=l165 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 5820.0 30.0 0 1 {name=l166 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 5820.0 0.0 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {about 4 kohm, so a servo offset leaves little current} 5890 -10 0 0 0.2 0.2 {}
T {wire} 6460 -120 0 0 0.4 0.4 {}
C {capa.sym} 6500 0 0 0 {name=Cw_in m=1 value=20f}
C {lab_pin.sym} 6500.0 -30.0 0 0 {name=l168 sig_type=std_logic lab=IN}
C {lab_pin.sym} 6500.0 30.0 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 120 0 0 {name=Cw_x1 m=1 value=5f}
C {lab_pin.sym} 6500.0 90.0 0 0 {name=l170 sig_type=std_logic lab=X1}
C {lab_pin.sym} 6500.0 150.0 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 240 0 0 {name=Cw_x2 m=1 value=20f}
C {lab_pin.sym} 6500.0 210.0 0 0 {name=l172 sig_type=std_logic lab=X2}
C {lab_pin.sym} 6500.0 270.0 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 360 0 0 {name=Cw_mout m=1 value=30f}
C {lab_pin.sym} 6500.0 330.0 0 0 {name=l174 sig_type=std_logic lab=MOUT}
C {lab_pin.sym} 6500.0 390.0 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 480 0 0 {name=Cw_trim m=1 value=10f}
C {lab_pin.sym} 6500.0 450.0 0 0 {name=l176 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} 6500.0 510.0 0 0 {name=l177 sig_type=std_logic lab=VSS}
