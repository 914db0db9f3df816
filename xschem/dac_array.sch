v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {placed by xschem/import_netlist.tcl} -160 -180 0 0 0.25 0.25 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=B0}
C {ipin.sym} -120 40 0 0 {name=p2 lab=B1}
C {ipin.sym} -120 80 0 0 {name=p3 lab=B2}
C {ipin.sym} -120 120 0 0 {name=p4 lab=T0}
C {ipin.sym} -120 160 0 0 {name=p5 lab=T1}
C {ipin.sym} -120 200 0 0 {name=p6 lab=T2}
C {ipin.sym} -120 240 0 0 {name=p7 lab=T3}
C {ipin.sym} -120 280 0 0 {name=p8 lab=T4}
C {ipin.sym} -120 320 0 0 {name=p9 lab=T5}
C {ipin.sym} -120 360 0 0 {name=p10 lab=T6}
C {opin.sym} -120 400 0 0 {name=p11 lab=IDAC}
C {ipin.sym} -120 440 0 0 {name=p12 lab=VBN}
C {ipin.sym} -120 480 0 0 {name=p13 lab=VBC}
C {iopin.sym} -120 520 0 0 {name=p14 lab=VSS}
T {binary cell 0, 1 unit} 160 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MUb0_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 -30.0 0 1 {name=l1 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 180.0 0.0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220.0 30.0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {16 um2 for 1% match} 290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MCb0 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 90.0 0 1 {name=l5 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 180.0 120.0 0 0 {name=l6 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 220.0 150.0 0 1 {name=l7 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 220.0 120.0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {saturated down to 0.4 V} 290 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MSb0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 210.0 0 1 {name=l9 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 180.0 240.0 0 0 {name=l10 sig_type=std_logic lab=B0}
C {lab_pin.sym} 220.0 270.0 0 1 {name=l11 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 220.0 240.0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {millivolt drop at 2.2 uA} 290 230 0 0 0.2 0.2 {}
T {binary cell 1, 2 units} 860 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MUb1_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 -30.0 0 1 {name=l13 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 880.0 0.0 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920.0 30.0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 0.0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {16 um2 for 1% match} 990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=MUb1_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 90.0 0 1 {name=l17 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 880.0 120.0 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920.0 150.0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 120.0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MCb1 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 210.0 0 1 {name=l21 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 880.0 240.0 0 0 {name=l22 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 920.0 270.0 0 1 {name=l23 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 920.0 240.0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {saturated down to 0.4 V} 990 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=MSb1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 330.0 0 1 {name=l25 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 880.0 360.0 0 0 {name=l26 sig_type=std_logic lab=B1}
C {lab_pin.sym} 920.0 390.0 0 1 {name=l27 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 920.0 360.0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {millivolt drop at 2.2 uA} 990 350 0 0 0.2 0.2 {}
T {binary cell 2, 4 units} 1560 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MUb2_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 -30.0 0 1 {name=l29 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1580.0 0.0 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620.0 30.0 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620.0 0.0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {16 um2 for 1% match} 1690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=MUb2_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 90.0 0 1 {name=l33 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1580.0 120.0 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620.0 150.0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620.0 120.0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=MUb2_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 210.0 0 1 {name=l37 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1580.0 240.0 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620.0 270.0 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620.0 240.0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=MUb2_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 330.0 0 1 {name=l41 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1580.0 360.0 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620.0 390.0 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620.0 360.0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=MCb2 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 450.0 0 1 {name=l45 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1580.0 480.0 0 0 {name=l46 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1620.0 510.0 0 1 {name=l47 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1620.0 480.0 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {saturated down to 0.4 V} 1690 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MSb2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 570.0 0 1 {name=l49 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 1580.0 600.0 0 0 {name=l50 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1620.0 630.0 0 1 {name=l51 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1620.0 600.0 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {millivolt drop at 2.2 uA} 1690 590 0 0 0.2 0.2 {}
T {thermometer cell 0, 8 units} 2260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MUt0_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 -30.0 0 1 {name=l53 sig_type=std_logic lab=nt0}
C {lab_pin.sym} 2280.0 0.0 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320.0 30.0 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320.0 0.0 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {16 um2 for 1% match} 2390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 120 0 0 {name=MUt0_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 90.0 0 1 {name=l57 sig_type=std_logic lab=nt0}
C {lab_pin.sym} 2280.0 120.0 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320.0 150.0 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320.0 120.0 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 240 0 0 {name=MUt0_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 210.0 0 1 {name=l61 sig_type=std_logic lab=nt0}
C {lab_pin.sym} 2280.0 240.0 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320.0 270.0 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320.0 240.0 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 360 0 0 {name=MUt0_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 330.0 0 1 {name=l65 sig_type=std_logic lab=nt0}
C {lab_pin.sym} 2280.0 360.0 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320.0 390.0 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320.0 360.0 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 480 0 0 {name=MUt0_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 450.0 0 1 {name=l69 sig_type=std_logic lab=nt0}
C {lab_pin.sym} 2280.0 480.0 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320.0 510.0 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320.0 480.0 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=MUt0_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 570.0 0 1 {name=l73 sig_type=std_logic lab=nt0}
C {lab_pin.sym} 2280.0 600.0 0 0 {name=l74 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320.0 630.0 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320.0 600.0 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 720 0 0 {name=MUt0_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 690.0 0 1 {name=l77 sig_type=std_logic lab=nt0}
C {lab_pin.sym} 2280.0 720.0 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320.0 750.0 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320.0 720.0 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 840 0 0 {name=MUt0_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 810.0 0 1 {name=l81 sig_type=std_logic lab=nt0}
C {lab_pin.sym} 2280.0 840.0 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320.0 870.0 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320.0 840.0 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 960 0 0 {name=MCt0 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 930.0 0 1 {name=l85 sig_type=std_logic lab=st0}
C {lab_pin.sym} 2280.0 960.0 0 0 {name=l86 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2320.0 990.0 0 1 {name=l87 sig_type=std_logic lab=nt0}
C {lab_pin.sym} 2320.0 960.0 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {saturated down to 0.4 V} 2390 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1080 0 0 {name=MSt0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 1050.0 0 1 {name=l89 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 2280.0 1080.0 0 0 {name=l90 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2320.0 1110.0 0 1 {name=l91 sig_type=std_logic lab=st0}
C {lab_pin.sym} 2320.0 1080.0 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {millivolt drop at 2.2 uA} 2390 1070 0 0 0.2 0.2 {}
T {thermometer cell 1, 8 units} 2960 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MUt1_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 -30.0 0 1 {name=l93 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2980.0 0.0 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 30.0 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 0.0 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {16 um2 for 1% match} 3090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 120 0 0 {name=MUt1_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 90.0 0 1 {name=l97 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2980.0 120.0 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 150.0 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 120.0 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 240 0 0 {name=MUt1_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 210.0 0 1 {name=l101 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2980.0 240.0 0 0 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 270.0 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 240.0 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 360 0 0 {name=MUt1_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 330.0 0 1 {name=l105 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2980.0 360.0 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 390.0 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 360.0 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 480 0 0 {name=MUt1_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 450.0 0 1 {name=l109 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2980.0 480.0 0 0 {name=l110 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 510.0 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 480.0 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MUt1_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 570.0 0 1 {name=l113 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2980.0 600.0 0 0 {name=l114 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 630.0 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 600.0 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 720 0 0 {name=MUt1_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 690.0 0 1 {name=l117 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2980.0 720.0 0 0 {name=l118 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 750.0 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 720.0 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 840 0 0 {name=MUt1_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 810.0 0 1 {name=l121 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2980.0 840.0 0 0 {name=l122 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 870.0 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 840.0 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 960 0 0 {name=MCt1 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 930.0 0 1 {name=l125 sig_type=std_logic lab=st1}
C {lab_pin.sym} 2980.0 960.0 0 0 {name=l126 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 3020.0 990.0 0 1 {name=l127 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 3020.0 960.0 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {saturated down to 0.4 V} 3090 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1080 0 0 {name=MSt1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 1050.0 0 1 {name=l129 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 2980.0 1080.0 0 0 {name=l130 sig_type=std_logic lab=T1}
C {lab_pin.sym} 3020.0 1110.0 0 1 {name=l131 sig_type=std_logic lab=st1}
C {lab_pin.sym} 3020.0 1080.0 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {millivolt drop at 2.2 uA} 3090 1070 0 0 0.2 0.2 {}
T {thermometer cell 2, 8 units} 3660 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 0 0 0 {name=MUt2_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 -30.0 0 1 {name=l133 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 3680.0 0.0 0 0 {name=l134 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3720.0 30.0 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720.0 0.0 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {16 um2 for 1% match} 3790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 120 0 0 {name=MUt2_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 90.0 0 1 {name=l137 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 3680.0 120.0 0 0 {name=l138 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3720.0 150.0 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720.0 120.0 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 240 0 0 {name=MUt2_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 210.0 0 1 {name=l141 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 3680.0 240.0 0 0 {name=l142 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3720.0 270.0 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720.0 240.0 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 360 0 0 {name=MUt2_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 330.0 0 1 {name=l145 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 3680.0 360.0 0 0 {name=l146 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3720.0 390.0 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720.0 360.0 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 480 0 0 {name=MUt2_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 450.0 0 1 {name=l149 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 3680.0 480.0 0 0 {name=l150 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3720.0 510.0 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720.0 480.0 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 600 0 0 {name=MUt2_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 570.0 0 1 {name=l153 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 3680.0 600.0 0 0 {name=l154 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3720.0 630.0 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720.0 600.0 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 720 0 0 {name=MUt2_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 690.0 0 1 {name=l157 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 3680.0 720.0 0 0 {name=l158 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3720.0 750.0 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720.0 720.0 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 840 0 0 {name=MUt2_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 810.0 0 1 {name=l161 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 3680.0 840.0 0 0 {name=l162 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3720.0 870.0 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720.0 840.0 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 960 0 0 {name=MCt2 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 930.0 0 1 {name=l165 sig_type=std_logic lab=st2}
C {lab_pin.sym} 3680.0 960.0 0 0 {name=l166 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 3720.0 990.0 0 1 {name=l167 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 3720.0 960.0 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {saturated down to 0.4 V} 3790 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1080 0 0 {name=MSt2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 1050.0 0 1 {name=l169 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 3680.0 1080.0 0 0 {name=l170 sig_type=std_logic lab=T2}
C {lab_pin.sym} 3720.0 1110.0 0 1 {name=l171 sig_type=std_logic lab=st2}
C {lab_pin.sym} 3720.0 1080.0 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {millivolt drop at 2.2 uA} 3790 1070 0 0 0.2 0.2 {}
T {thermometer cell 3, 8 units} 4360 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=MUt3_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 -30.0 0 1 {name=l173 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 4380.0 0.0 0 0 {name=l174 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4420.0 30.0 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420.0 0.0 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {16 um2 for 1% match} 4490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 120 0 0 {name=MUt3_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 90.0 0 1 {name=l177 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 4380.0 120.0 0 0 {name=l178 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4420.0 150.0 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420.0 120.0 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 240 0 0 {name=MUt3_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 210.0 0 1 {name=l181 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 4380.0 240.0 0 0 {name=l182 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4420.0 270.0 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420.0 240.0 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 360 0 0 {name=MUt3_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 330.0 0 1 {name=l185 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 4380.0 360.0 0 0 {name=l186 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4420.0 390.0 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420.0 360.0 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 480 0 0 {name=MUt3_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 450.0 0 1 {name=l189 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 4380.0 480.0 0 0 {name=l190 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4420.0 510.0 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420.0 480.0 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=MUt3_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 570.0 0 1 {name=l193 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 4380.0 600.0 0 0 {name=l194 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4420.0 630.0 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420.0 600.0 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 720 0 0 {name=MUt3_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 690.0 0 1 {name=l197 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 4380.0 720.0 0 0 {name=l198 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4420.0 750.0 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420.0 720.0 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 840 0 0 {name=MUt3_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 810.0 0 1 {name=l201 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 4380.0 840.0 0 0 {name=l202 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4420.0 870.0 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420.0 840.0 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 960 0 0 {name=MCt3 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 930.0 0 1 {name=l205 sig_type=std_logic lab=st3}
C {lab_pin.sym} 4380.0 960.0 0 0 {name=l206 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 4420.0 990.0 0 1 {name=l207 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 4420.0 960.0 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {saturated down to 0.4 V} 4490 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1080 0 0 {name=MSt3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 1050.0 0 1 {name=l209 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 4380.0 1080.0 0 0 {name=l210 sig_type=std_logic lab=T3}
C {lab_pin.sym} 4420.0 1110.0 0 1 {name=l211 sig_type=std_logic lab=st3}
C {lab_pin.sym} 4420.0 1080.0 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {millivolt drop at 2.2 uA} 4490 1070 0 0 0.2 0.2 {}
T {thermometer cell 4, 8 units} 5060 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 0 0 0 {name=MUt4_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 -30.0 0 1 {name=l213 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 5080.0 0.0 0 0 {name=l214 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5120.0 30.0 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 0.0 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {16 um2 for 1% match} 5190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 120 0 0 {name=MUt4_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 90.0 0 1 {name=l217 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 5080.0 120.0 0 0 {name=l218 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5120.0 150.0 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 120.0 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 240 0 0 {name=MUt4_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 210.0 0 1 {name=l221 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 5080.0 240.0 0 0 {name=l222 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5120.0 270.0 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 240.0 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 360 0 0 {name=MUt4_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 330.0 0 1 {name=l225 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 5080.0 360.0 0 0 {name=l226 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5120.0 390.0 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 360.0 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 480 0 0 {name=MUt4_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 450.0 0 1 {name=l229 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 5080.0 480.0 0 0 {name=l230 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5120.0 510.0 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 480.0 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 600 0 0 {name=MUt4_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 570.0 0 1 {name=l233 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 5080.0 600.0 0 0 {name=l234 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5120.0 630.0 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 600.0 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 720 0 0 {name=MUt4_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 690.0 0 1 {name=l237 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 5080.0 720.0 0 0 {name=l238 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5120.0 750.0 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 720.0 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 840 0 0 {name=MUt4_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 810.0 0 1 {name=l241 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 5080.0 840.0 0 0 {name=l242 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5120.0 870.0 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 840.0 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 960 0 0 {name=MCt4 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 930.0 0 1 {name=l245 sig_type=std_logic lab=st4}
C {lab_pin.sym} 5080.0 960.0 0 0 {name=l246 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 5120.0 990.0 0 1 {name=l247 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 5120.0 960.0 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {saturated down to 0.4 V} 5190 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1080 0 0 {name=MSt4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 1050.0 0 1 {name=l249 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 5080.0 1080.0 0 0 {name=l250 sig_type=std_logic lab=T4}
C {lab_pin.sym} 5120.0 1110.0 0 1 {name=l251 sig_type=std_logic lab=st4}
C {lab_pin.sym} 5120.0 1080.0 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {millivolt drop at 2.2 uA} 5190 1070 0 0 0.2 0.2 {}
T {thermometer cell 5, 8 units} 5760 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 0 0 0 {name=MUt5_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 -30.0 0 1 {name=l253 sig_type=std_logic lab=nt5}
C {lab_pin.sym} 5780.0 0.0 0 0 {name=l254 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5820.0 30.0 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 0.0 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {16 um2 for 1% match} 5890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 120 0 0 {name=MUt5_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 90.0 0 1 {name=l257 sig_type=std_logic lab=nt5}
C {lab_pin.sym} 5780.0 120.0 0 0 {name=l258 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5820.0 150.0 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 120.0 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 240 0 0 {name=MUt5_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 210.0 0 1 {name=l261 sig_type=std_logic lab=nt5}
C {lab_pin.sym} 5780.0 240.0 0 0 {name=l262 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5820.0 270.0 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 240.0 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 360 0 0 {name=MUt5_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 330.0 0 1 {name=l265 sig_type=std_logic lab=nt5}
C {lab_pin.sym} 5780.0 360.0 0 0 {name=l266 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5820.0 390.0 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 360.0 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 480 0 0 {name=MUt5_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 450.0 0 1 {name=l269 sig_type=std_logic lab=nt5}
C {lab_pin.sym} 5780.0 480.0 0 0 {name=l270 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5820.0 510.0 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 480.0 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 600 0 0 {name=MUt5_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 570.0 0 1 {name=l273 sig_type=std_logic lab=nt5}
C {lab_pin.sym} 5780.0 600.0 0 0 {name=l274 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5820.0 630.0 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 600.0 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 720 0 0 {name=MUt5_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 690.0 0 1 {name=l277 sig_type=std_logic lab=nt5}
C {lab_pin.sym} 5780.0 720.0 0 0 {name=l278 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5820.0 750.0 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 720.0 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 840 0 0 {name=MUt5_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 810.0 0 1 {name=l281 sig_type=std_logic lab=nt5}
C {lab_pin.sym} 5780.0 840.0 0 0 {name=l282 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5820.0 870.0 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 840.0 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 960 0 0 {name=MCt5 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 930.0 0 1 {name=l285 sig_type=std_logic lab=st5}
C {lab_pin.sym} 5780.0 960.0 0 0 {name=l286 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 5820.0 990.0 0 1 {name=l287 sig_type=std_logic lab=nt5}
C {lab_pin.sym} 5820.0 960.0 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {saturated down to 0.4 V} 5890 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 1080 0 0 {name=MSt5 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 1050.0 0 1 {name=l289 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 5780.0 1080.0 0 0 {name=l290 sig_type=std_logic lab=T5}
C {lab_pin.sym} 5820.0 1110.0 0 1 {name=l291 sig_type=std_logic lab=st5}
C {lab_pin.sym} 5820.0 1080.0 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {millivolt drop at 2.2 uA} 5890 1070 0 0 0.2 0.2 {}
T {thermometer cell 6, 8 units} 6460 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 0 0 0 {name=MUt6_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 -30.0 0 1 {name=l293 sig_type=std_logic lab=nt6}
C {lab_pin.sym} 6480.0 0.0 0 0 {name=l294 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6520.0 30.0 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6520.0 0.0 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {16 um2 for 1% match} 6590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 120 0 0 {name=MUt6_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 90.0 0 1 {name=l297 sig_type=std_logic lab=nt6}
C {lab_pin.sym} 6480.0 120.0 0 0 {name=l298 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6520.0 150.0 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6520.0 120.0 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6500 240 0 0 {name=MUt6_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 210.0 0 1 {name=l301 sig_type=std_logic lab=nt6}
C {lab_pin.sym} 6480.0 240.0 0 0 {name=l302 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6520.0 270.0 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6520.0 240.0 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6500 360 0 0 {name=MUt6_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 330.0 0 1 {name=l305 sig_type=std_logic lab=nt6}
C {lab_pin.sym} 6480.0 360.0 0 0 {name=l306 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6520.0 390.0 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6520.0 360.0 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6500 480 0 0 {name=MUt6_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 450.0 0 1 {name=l309 sig_type=std_logic lab=nt6}
C {lab_pin.sym} 6480.0 480.0 0 0 {name=l310 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6520.0 510.0 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6520.0 480.0 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6500 600 0 0 {name=MUt6_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 570.0 0 1 {name=l313 sig_type=std_logic lab=nt6}
C {lab_pin.sym} 6480.0 600.0 0 0 {name=l314 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6520.0 630.0 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6520.0 600.0 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6500 720 0 0 {name=MUt6_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 690.0 0 1 {name=l317 sig_type=std_logic lab=nt6}
C {lab_pin.sym} 6480.0 720.0 0 0 {name=l318 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6520.0 750.0 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6520.0 720.0 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6500 840 0 0 {name=MUt6_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 810.0 0 1 {name=l321 sig_type=std_logic lab=nt6}
C {lab_pin.sym} 6480.0 840.0 0 0 {name=l322 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6520.0 870.0 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6520.0 840.0 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6500 960 0 0 {name=MCt6 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 930.0 0 1 {name=l325 sig_type=std_logic lab=st6}
C {lab_pin.sym} 6480.0 960.0 0 0 {name=l326 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 6520.0 990.0 0 1 {name=l327 sig_type=std_logic lab=nt6}
C {lab_pin.sym} 6520.0 960.0 0 1 {name=l328 sig_type=std_logic lab=VSS}
T {saturated down to 0.4 V} 6590 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 1080 0 0 {name=MSt6 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 1050.0 0 1 {name=l329 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 6480.0 1080.0 0 0 {name=l330 sig_type=std_logic lab=T6}
C {lab_pin.sym} 6520.0 1110.0 0 1 {name=l331 sig_type=std_logic lab=st6}
C {lab_pin.sym} 6520.0 1080.0 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {millivolt drop at 2.2 uA} 6590 1070 0 0 0.2 0.2 {}
