v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {placed by xschem/import_netlist.tcl} -160 -180 0 0 0.25 0.25 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {ipin.sym} -120 40 0 0 {name=p2 lab=VTGT}
C {ipin.sym} -120 80 0 0 {name=p3 lab=CAL}
C {opin.sym} -120 120 0 0 {name=p4 lab=CMP}
C {ipin.sym} -120 160 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -120 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -120 240 0 0 {name=p7 lab=VSS}
T {power switch} 160 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB0 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 -30.0 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180.0 0.0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220.0 30.0 0 1 {name=l3 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {5 uA input diode} 290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MB1 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 90.0 0 1 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180.0 120.0 0 0 {name=l6 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 220.0 150.0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220.0 120.0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {cuts all bias after calibration} 290 110 0 0 0.2 0.2 {}
T {input switch, open after calibration} 860 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MI0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 30.0 0 1 {name=l9 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 880.0 0.0 0 0 {name=l10 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 920.0 -30.0 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920.0 0.0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 90.0 0 1 {name=l13 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 880.0 120.0 0 0 {name=l14 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 920.0 150.0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 120.0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 240 0 0 {name=MS0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920.0 210.0 0 1 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 880.0 240.0 0 0 {name=l18 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 920.0 270.0 0 1 {name=l19 sig_type=std_logic lab=AG}
C {lab_pin.sym} 920.0 240.0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {keeps the pair's gate off node a in use} 990 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 360 0 0 {name=MS1 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920.0 390.0 0 1 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 880.0 360.0 0 0 {name=l22 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 920.0 330.0 0 1 {name=l23 sig_type=std_logic lab=AG}
C {lab_pin.sym} 920.0 360.0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 450.0 0 1 {name=l25 sig_type=std_logic lab=AG}
C {lab_pin.sym} 880.0 480.0 0 0 {name=l26 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 920.0 510.0 0 1 {name=l27 sig_type=std_logic lab=VTGT}
C {lab_pin.sym} 920.0 480.0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {holds the gate at vtgt when idle} 990 470 0 0 0.2 0.2 {}
T {input pair} 1560 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MT0 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 -30.0 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1580.0 0.0 0 0 {name=l30 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1620.0 30.0 0 1 {name=l31 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1620.0 0.0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {tail, 5 uA} 1690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=MT1 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 90.0 0 1 {name=l33 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1580.0 120.0 0 0 {name=l34 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 1620.0 150.0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620.0 120.0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=M1 L=2 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 210.0 0 1 {name=l37 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1580.0 240.0 0 0 {name=l38 sig_type=std_logic lab=VTGT}
C {lab_pin.sym} 1620.0 270.0 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1620.0 240.0 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {16 um2, offset near 0.1 lsb at node a's gain} 1690 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=M2 L=2 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 330.0 0 1 {name=l41 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1580.0 360.0 0 0 {name=l42 sig_type=std_logic lab=AG}
C {lab_pin.sym} 1620.0 390.0 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1620.0 360.0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=M3 L=4 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 510.0 0 1 {name=l45 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1580.0 480.0 0 0 {name=l46 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1620.0 450.0 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620.0 480.0 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {long load for matching} 1690 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M4 L=4 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 630.0 0 1 {name=l49 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1580.0 600.0 0 0 {name=l50 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1620.0 570.0 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620.0 600.0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {second stage} 2260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 30.0 0 1 {name=l53 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2280.0 0.0 0 0 {name=l54 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2320.0 -30.0 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320.0 0.0 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 120 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 90.0 0 1 {name=l57 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2280.0 120.0 0 0 {name=l58 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2320.0 150.0 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320.0 120.0 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {5 uA load, pulls low when idle} 2390 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 240 0 0 {name=Cd model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300.0 210.0 0 0 {name=l61 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2300.0 270.0 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {0.2 pF, decides on a band near 1 MHz} 2390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 360 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 390.0 0 1 {name=l63 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2280.0 360.0 0 0 {name=l64 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2320.0 330.0 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320.0 360.0 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {holds stage off when idle} 2390 350 0 0 0.2 0.2 {}
T {output} 2960 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 30.0 0 1 {name=l67 sig_type=std_logic lab=O3}
C {lab_pin.sym} 2980.0 0.0 0 0 {name=l68 sig_type=std_logic lab=O2}
C {lab_pin.sym} 3020.0 -30.0 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020.0 0.0 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 120 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 90.0 0 1 {name=l71 sig_type=std_logic lab=O3}
C {lab_pin.sym} 2980.0 120.0 0 0 {name=l72 sig_type=std_logic lab=O2}
C {lab_pin.sym} 3020.0 150.0 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 120.0 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 240 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 270.0 0 1 {name=l75 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 2980.0 240.0 0 0 {name=l76 sig_type=std_logic lab=O3}
C {lab_pin.sym} 3020.0 210.0 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020.0 240.0 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 360 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 330.0 0 1 {name=l79 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 2980.0 360.0 0 0 {name=l80 sig_type=std_logic lab=O3}
C {lab_pin.sym} 3020.0 390.0 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 360.0 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {half-lsb source} 3660 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 0 0 0 {name=MH0 L=4 W=14.8 nf=2 mult=1 ad=2.146 pd=15.38 as=4.292 ps=30.76 nrd=0.01959 nrs=0.01959 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 30.0 0 1 {name=l83 sig_type=std_logic lab=PH}
C {lab_pin.sym} 3680.0 0.0 0 0 {name=l84 sig_type=std_logic lab=PH}
C {lab_pin.sym} 3720.0 -30.0 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720.0 0.0 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {29.7 units of the output} 3790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 120 0 0 {name=MH1 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 90.0 0 1 {name=l87 sig_type=std_logic lab=PH}
C {lab_pin.sym} 3680.0 120.0 0 0 {name=l88 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3720.0 150.0 0 1 {name=l89 sig_type=std_logic lab=NH}
C {lab_pin.sym} 3720.0 120.0 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {5 uA} 3790 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 240 0 0 {name=MH2 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 210.0 0 1 {name=l91 sig_type=std_logic lab=NH}
C {lab_pin.sym} 3680.0 240.0 0 0 {name=l92 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 3720.0 270.0 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720.0 240.0 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3700 360 0 0 {name=MH3 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 390.0 0 1 {name=l95 sig_type=std_logic lab=A}
C {lab_pin.sym} 3680.0 360.0 0 0 {name=l96 sig_type=std_logic lab=PH}
C {lab_pin.sym} 3720.0 330.0 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720.0 360.0 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {ibcal / 29.7, half an lsb} 3790 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 480 0 0 {name=MH4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 510.0 0 1 {name=l99 sig_type=std_logic lab=PH}
C {lab_pin.sym} 3680.0 480.0 0 0 {name=l100 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 3720.0 450.0 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720.0 480.0 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {shuts the source hard off} 3790 470 0 0 0.2 0.2 {}
T {wire load} 4360 -120 0 0 0.4 0.4 {}
C {capa.sym} 4400 0 0 0 {name=Cw_a m=1 value=5f}
C {lab_pin.sym} 4400.0 -30.0 0 0 {name=l103 sig_type=std_logic lab=A}
C {lab_pin.sym} 4400.0 30.0 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {capa.sym} 4400 120 0 0 {name=Cw_cmp m=1 value=5f}
C {lab_pin.sym} 4400.0 90.0 0 0 {name=l105 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 4400.0 150.0 0 0 {name=l106 sig_type=std_logic lab=VSS}
