v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {placed by xschem/import_netlist.tcl} -160 -180 0 0 0.25 0.25 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=DIN}
C {opin.sym} -120 40 0 0 {name=p2 lab=IDAC}
C {opin.sym} -120 80 0 0 {name=p3 lab=A}
C {ipin.sym} -120 120 0 0 {name=p4 lab=VTGT}
C {ipin.sym} -120 160 0 0 {name=p5 lab=CAL}
C {opin.sym} -120 200 0 0 {name=p6 lab=TOT}
C {opin.sym} -120 240 0 0 {name=p7 lab=TRIP}
C {ipin.sym} -120 280 0 0 {name=p8 lab=IBIAS}
C {iopin.sym} -120 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -120 360 0 0 {name=p10 lab=VSS}
T {bias} 160 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB0 L=4 W=16 nf=4 mult=1 ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 -30.0 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180.0 0.0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220.0 30.0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {low density, din sink saturates at 0.2 v} 290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=MB1 L=2 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 150.0 0 1 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 180.0 120.0 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220.0 90.0 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220.0 120.0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {pmos bias diode, 5 uA} 290 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MB2 L=4 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 210.0 0 1 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 180.0 240.0 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220.0 270.0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220.0 240.0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {half of the input, 5 uA} 290 230 0 0 0.2 0.2 {}
T {din bias sink} 860 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MS0 L=4 W=120 nf=24 mult=1 ad=17.4 pd=127 as=18.85 ps=137.5 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 -30.0 0 1 {name=l13 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 880.0 0.0 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 920.0 30.0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 0.0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {7.5x input, 60 uA for the din pole} 990 -10 0 0 0.2 0.2 {}
T {base sink i_0} 1560 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MS1 L=4 W=91.5 nf=14 mult=1 ad=13.27 pd=95.56 as=15.16 ps=109.2 nrd=0.003169 nrs=0.003169 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 -30.0 0 1 {name=l17 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 1580.0 0.0 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1620.0 30.0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620.0 0.0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {balance near mid-range over the corners} 1690 -10 0 0 0.2 0.2 {}
T {pm0:pm1} 2260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=PM0 L=1.25 W=28 nf=4 mult=1 ad=4.06 pd=29.16 as=6.09 ps=43.74 nrd=0.01036 nrs=0.01036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 30.0 0 1 {name=l21 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 2280.0 0.0 0 0 {name=l22 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 2320.0 -30.0 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320.0 0.0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {35 um2 for the ratio, short for the din pole} 2390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 120 0 0 {name=PM1 L=1.25 W=28 nf=4 mult=1 ad=4.06 pd=29.16 as=6.09 ps=43.74 nrd=0.01036 nrs=0.01036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 150.0 0 1 {name=l25 sig_type=std_logic lab=A}
C {lab_pin.sym} 2280.0 120.0 0 0 {name=l26 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 2320.0 90.0 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320.0 120.0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {1:1 copy of pm0} 2390 110 0 0 0.2 0.2 {}
T {node a cascode} 2960 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MC0 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 -30.0 0 1 {name=l29 sig_type=std_logic lab=A}
C {lab_pin.sym} 2980.0 0.0 0 0 {name=l30 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 3020.0 30.0 0 1 {name=l31 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 3020.0 0.0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {small drain on node a} 3090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 120 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 90.0 0 1 {name=l33 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2980.0 120.0 0 0 {name=l34 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 3020.0 150.0 0 1 {name=l35 sig_type=std_logic lab=VBX}
C {lab_pin.sym} 3020.0 120.0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {quarter of cascode density} 3090 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 240 0 0 {name=MC2 L=1 W=16 nf=4 mult=1 ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 210.0 0 1 {name=l37 sig_type=std_logic lab=VBX}
C {lab_pin.sym} 2980.0 240.0 0 0 {name=l38 sig_type=std_logic lab=VBX}
C {lab_pin.sym} 3020.0 270.0 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 240.0 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {weak inversion, idac near 0.5 v} 3090 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 360 0 0 {name=MC3 L=2 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 390.0 0 1 {name=l41 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2980.0 360.0 0 0 {name=l42 sig_type=std_logic lab=PB}
C {lab_pin.sym} 3020.0 330.0 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020.0 360.0 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {5 uA} 3090 350 0 0 0.2 0.2 {}
T {rest clamp} 3660 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 0 0 0 {name=MR0 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720.0 30.0 0 1 {name=l45 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 3680.0 0.0 0 0 {name=l46 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 3720.0 -30.0 0 1 {name=l47 sig_type=std_logic lab=VTGT}
C {lab_pin.sym} 3720.0 0.0 0 1 {name=l48 sig_type=std_logic lab=VTGT}
T {quarter of the clamp, rest 0.12 v above vtgt} 3790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 120 0 0 {name=MR1 L=8 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 90.0 0 1 {name=l49 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 3680.0 120.0 0 0 {name=l50 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3720.0 150.0 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720.0 120.0 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {0.6 uA replica current} 3790 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 240 0 0 {name=MR2 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720.0 270.0 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680.0 240.0 0 0 {name=l54 sig_type=std_logic lab=VCL}
C {lab_pin.sym} 3720.0 210.0 0 1 {name=l55 sig_type=std_logic lab=A}
C {lab_pin.sym} 3720.0 240.0 0 1 {name=l56 sig_type=std_logic lab=A}
T {own well} 3790 230 0 0 0.2 0.2 {}
T {driver, node a against vtgt} 4360 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 0 0 0 {name=MD0 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420.0 -30.0 0 1 {name=l57 sig_type=std_logic lab=DA}
C {lab_pin.sym} 4380.0 0.0 0 0 {name=l58 sig_type=std_logic lab=A}
C {lab_pin.sym} 4420.0 30.0 0 1 {name=l59 sig_type=std_logic lab=DT}
C {lab_pin.sym} 4420.0 0.0 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {low vt, tail saturates at vtgt of 0.81 v} 4490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 120 0 0 {name=MD1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420.0 90.0 0 1 {name=l61 sig_type=std_logic lab=DV}
C {lab_pin.sym} 4380.0 120.0 0 0 {name=l62 sig_type=std_logic lab=VTGT}
C {lab_pin.sym} 4420.0 150.0 0 1 {name=l63 sig_type=std_logic lab=DT}
C {lab_pin.sym} 4420.0 120.0 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 240 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 270.0 0 1 {name=l65 sig_type=std_logic lab=DA}
C {lab_pin.sym} 4380.0 240.0 0 0 {name=l66 sig_type=std_logic lab=DA}
C {lab_pin.sym} 4420.0 210.0 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420.0 240.0 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4400 360 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 390.0 0 1 {name=l69 sig_type=std_logic lab=DV}
C {lab_pin.sym} 4380.0 360.0 0 0 {name=l70 sig_type=std_logic lab=DV}
C {lab_pin.sym} 4420.0 330.0 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420.0 360.0 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4400 480 0 0 {name=MD4 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 510.0 0 1 {name=l73 sig_type=std_logic lab=S2}
C {lab_pin.sym} 4380.0 480.0 0 0 {name=l74 sig_type=std_logic lab=DA}
C {lab_pin.sym} 4420.0 450.0 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420.0 480.0 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {2x, full tail into s2} 4490 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 600 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 630.0 0 1 {name=l77 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4380.0 600.0 0 0 {name=l78 sig_type=std_logic lab=DV}
C {lab_pin.sym} 4420.0 570.0 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420.0 600.0 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 720 0 0 {name=MDN0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 690.0 0 1 {name=l81 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4380.0 720.0 0 0 {name=l82 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4420.0 750.0 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420.0 720.0 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 840 0 0 {name=MDN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 810.0 0 1 {name=l85 sig_type=std_logic lab=S2}
C {lab_pin.sym} 4380.0 840.0 0 0 {name=l86 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4420.0 870.0 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420.0 840.0 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {2x} 4490 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 960 0 0 {name=MDT L=4 W=32 nf=8 mult=1 ad=4.64 pd=34.32 as=5.8 ps=42.9 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 930.0 0 1 {name=l89 sig_type=std_logic lab=DT}
C {lab_pin.sym} 4380.0 960.0 0 0 {name=l90 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4420.0 990.0 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420.0 960.0 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {2x input, 16 uA tail} 4490 950 0 0 0.2 0.2 {}
T {trip, live while cal} 5060 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 0 0 0 {name=MD6 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 30.0 0 1 {name=l93 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 5080.0 0.0 0 0 {name=l94 sig_type=std_logic lab=S2}
C {lab_pin.sym} 5120.0 -30.0 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120.0 0.0 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {one device, lifts trip fast} 5190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 120 0 0 {name=MD8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 90.0 0 1 {name=l97 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 5080.0 120.0 0 0 {name=l98 sig_type=std_logic lab=S2}
C {lab_pin.sym} 5120.0 150.0 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 120.0 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {tot low while cal} 5760 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 0 0 0 {name=MD14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 30.0 0 1 {name=l101 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 5780.0 0.0 0 0 {name=l102 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 5820.0 -30.0 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820.0 0.0 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5800 120 0 0 {name=MD15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 90.0 0 1 {name=l105 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 5780.0 120.0 0 0 {name=l106 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 5820.0 150.0 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 120.0 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5800 240 0 0 {name=MD10 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 270.0 0 1 {name=l109 sig_type=std_logic lab=S4}
C {lab_pin.sym} 5780.0 240.0 0 0 {name=l110 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 5820.0 210.0 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820.0 240.0 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5800 360 0 0 {name=MD16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 390.0 0 1 {name=l113 sig_type=std_logic lab=S4}
C {lab_pin.sym} 5780.0 360.0 0 0 {name=l114 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 5820.0 330.0 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820.0 360.0 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {only holds s4 high while cal} 5890 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 480 0 0 {name=MD11 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 450.0 0 1 {name=l117 sig_type=std_logic lab=S4}
C {lab_pin.sym} 5780.0 480.0 0 0 {name=l118 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 5820.0 510.0 0 1 {name=l119 sig_type=std_logic lab=S4X}
C {lab_pin.sym} 5820.0 480.0 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {series pair, 2x width} 5890 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 600 0 0 {name=MD17 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 570.0 0 1 {name=l121 sig_type=std_logic lab=S4X}
C {lab_pin.sym} 5780.0 600.0 0 0 {name=l122 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 5820.0 630.0 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 600.0 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {output buffer} 6460 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 6500 0 0 0 {name=MD12 L=0.15 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 30.0 0 1 {name=l125 sig_type=std_logic lab=TOT}
C {lab_pin.sym} 6480.0 0.0 0 0 {name=l126 sig_type=std_logic lab=S4}
C {lab_pin.sym} 6520.0 -30.0 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6520.0 0.0 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {50 ff and buf_4 in 0.2 ns} 6590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 120 0 0 {name=MD13 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 90.0 0 1 {name=l129 sig_type=std_logic lab=TOT}
C {lab_pin.sym} 6480.0 120.0 0 0 {name=l130 sig_type=std_logic lab=S4}
C {lab_pin.sym} 6520.0 150.0 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6520.0 120.0 0 1 {name=l132 sig_type=std_logic lab=VSS}
