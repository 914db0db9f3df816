v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {placed by xschem/import_netlist.tcl} -160 -180 0 0 0.25 0.25 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=VREF}
C {opin.sym} -120 40 0 0 {name=p2 lab=VBN}
C {opin.sym} -120 80 0 0 {name=p3 lab=VBC}
C {opin.sym} -120 120 0 0 {name=p4 lab=ICGM}
C {opin.sym} -120 160 0 0 {name=p5 lab=IBMIR}
C {opin.sym} -120 200 0 0 {name=p6 lab=IBGM}
C {opin.sym} -120 240 0 0 {name=p7 lab=IBDISC}
C {opin.sym} -120 280 0 0 {name=p8 lab=IBCAL}
C {iopin.sym} -120 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -120 360 0 0 {name=p10 lab=VSS}
T {reference resistor} 160 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RR1 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 30.0 0 0 {name=l1 sig_type=std_logic lab=VR}
C {lab_pin.sym} 200.0 -30.0 0 0 {name=l2 sig_type=std_logic lab=rr1}
C {lab_pin.sym} 180.0 0.0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 120 0 0 {name=RR2 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 150.0 0 0 {name=l4 sig_type=std_logic lab=rr1}
C {lab_pin.sym} 200.0 90.0 0 0 {name=l5 sig_type=std_logic lab=rr2}
C {lab_pin.sym} 180.0 120.0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 240 0 0 {name=RR3 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 270.0 0 0 {name=l7 sig_type=std_logic lab=rr2}
C {lab_pin.sym} 200.0 210.0 0 0 {name=l8 sig_type=std_logic lab=rr3}
C {lab_pin.sym} 180.0 240.0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 360 0 0 {name=RR4 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 390.0 0 0 {name=l10 sig_type=std_logic lab=rr3}
C {lab_pin.sym} 200.0 330.0 0 0 {name=l11 sig_type=std_logic lab=rr4}
C {lab_pin.sym} 180.0 360.0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=RR5 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 510.0 0 0 {name=l13 sig_type=std_logic lab=rr4}
C {lab_pin.sym} 200.0 450.0 0 0 {name=l14 sig_type=std_logic lab=rr5}
C {lab_pin.sym} 180.0 480.0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RR6 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 630.0 0 0 {name=l16 sig_type=std_logic lab=rr5}
C {lab_pin.sym} 200.0 570.0 0 0 {name=l17 sig_type=std_logic lab=rr6}
C {lab_pin.sym} 180.0 600.0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 720 0 0 {name=RR7 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 750.0 0 0 {name=l19 sig_type=std_logic lab=rr6}
C {lab_pin.sym} 200.0 690.0 0 0 {name=l20 sig_type=std_logic lab=rr7}
C {lab_pin.sym} 180.0 720.0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 840 0 0 {name=RR8 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 870.0 0 0 {name=l22 sig_type=std_logic lab=rr7}
C {lab_pin.sym} 200.0 810.0 0 0 {name=l23 sig_type=std_logic lab=rr8}
C {lab_pin.sym} 180.0 840.0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 960 0 0 {name=RR9 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 990.0 0 0 {name=l25 sig_type=std_logic lab=rr8}
C {lab_pin.sym} 200.0 930.0 0 0 {name=l26 sig_type=std_logic lab=rr9}
C {lab_pin.sym} 180.0 960.0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1080 0 0 {name=RR10 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 1110.0 0 0 {name=l28 sig_type=std_logic lab=rr9}
C {lab_pin.sym} 200.0 1050.0 0 0 {name=l29 sig_type=std_logic lab=rr10}
C {lab_pin.sym} 180.0 1080.0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RR11 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 1230.0 0 0 {name=l31 sig_type=std_logic lab=rr10}
C {lab_pin.sym} 200.0 1170.0 0 0 {name=l32 sig_type=std_logic lab=rr11}
C {lab_pin.sym} 180.0 1200.0 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1320 0 0 {name=RR12 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 1350.0 0 0 {name=l34 sig_type=std_logic lab=rr11}
C {lab_pin.sym} 200.0 1290.0 0 0 {name=l35 sig_type=std_logic lab=rr12}
C {lab_pin.sym} 180.0 1320.0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1440 0 0 {name=RR13 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 1470.0 0 0 {name=l37 sig_type=std_logic lab=rr12}
C {lab_pin.sym} 200.0 1410.0 0 0 {name=l38 sig_type=std_logic lab=rr13}
C {lab_pin.sym} 180.0 1440.0 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1560 0 0 {name=RR14 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 1590.0 0 0 {name=l40 sig_type=std_logic lab=rr13}
C {lab_pin.sym} 200.0 1530.0 0 0 {name=l41 sig_type=std_logic lab=rr14}
C {lab_pin.sym} 180.0 1560.0 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1680 0 0 {name=RR15 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 1710.0 0 0 {name=l43 sig_type=std_logic lab=rr14}
C {lab_pin.sym} 200.0 1650.0 0 0 {name=l44 sig_type=std_logic lab=rr15}
C {lab_pin.sym} 180.0 1680.0 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1800 0 0 {name=RR16 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 1830.0 0 0 {name=l46 sig_type=std_logic lab=rr15}
C {lab_pin.sym} 200.0 1770.0 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180.0 1800.0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1920 0 0 {name=RS W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200.0 1950.0 0 0 {name=l49 sig_type=std_logic lab=VR}
C {lab_pin.sym} 200.0 1890.0 0 0 {name=l50 sig_type=std_logic lab=VS}
C {lab_pin.sym} 180.0 1920.0 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {sense line, opened by the loop probe} 290 1910 0 0 0.2 0.2 {}
T {reference ota} 860 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MT L=8 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920.0 30.0 0 1 {name=l52 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880.0 0.0 0 0 {name=l53 sig_type=std_logic lab=PD}
C {lab_pin.sym} 920.0 -30.0 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920.0 0.0 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {one reference unit} 990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 0 0 {name=MIP L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 150.0 0 1 {name=l56 sig_type=std_logic lab=OD}
C {lab_pin.sym} 880.0 120.0 0 0 {name=l57 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 920.0 90.0 0 1 {name=l58 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920.0 120.0 0 1 {name=l59 sig_type=std_logic lab=TAIL}
T {large for low offset} 990 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 240 0 0 {name=MIN L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 270.0 0 1 {name=l60 sig_type=std_logic lab=VG}
C {lab_pin.sym} 880.0 240.0 0 0 {name=l61 sig_type=std_logic lab=VS}
C {lab_pin.sym} 920.0 210.0 0 1 {name=l62 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920.0 240.0 0 1 {name=l63 sig_type=std_logic lab=TAIL}
T {large for low offset} 990 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=MLD L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 330.0 0 1 {name=l64 sig_type=std_logic lab=OD}
C {lab_pin.sym} 880.0 360.0 0 0 {name=l65 sig_type=std_logic lab=OD}
C {lab_pin.sym} 920.0 390.0 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 360.0 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {long load for offset} 990 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MLO L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 450.0 0 1 {name=l68 sig_type=std_logic lab=VG}
C {lab_pin.sym} 880.0 480.0 0 0 {name=l69 sig_type=std_logic lab=OD}
C {lab_pin.sym} 920.0 510.0 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 480.0 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {long load for offset} 990 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 900.0 570.0 0 0 {name=l72 sig_type=std_logic lab=VG}
C {lab_pin.sym} 900.0 630.0 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {dominant pole} 990 590 0 0 0.2 0.2 {}
T {pass device and reference diode} 1560 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MPS L=0.5 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620.0 -30.0 0 1 {name=l74 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1580.0 0.0 0 0 {name=l75 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1620.0 30.0 0 1 {name=l76 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1620.0 0.0 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {low vt for headroom at ss} 1690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 120 0 0 {name=MRC L=0.5 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620.0 150.0 0 1 {name=l78 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1580.0 120.0 0 0 {name=l79 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1620.0 90.0 0 1 {name=l80 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1620.0 120.0 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {matches the output vsd} 1690 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 240 0 0 {name=MR L=8 W=64 nf=1 mult=1 ad=18.56 pd=128.6 as=18.56 ps=128.6 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620.0 270.0 0 1 {name=l82 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1580.0 240.0 0 0 {name=l83 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1620.0 210.0 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620.0 240.0 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {four units, 0.5% match} 1690 230 0 0 0.2 0.2 {}
T {cascode gate bias} 2260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=MVP L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320.0 30.0 0 1 {name=l86 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2280.0 0.0 0 0 {name=l87 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2320.0 -30.0 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320.0 0.0 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {mirror vsd 0.35 to 0.45 V} 2390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 120 0 0 {name=MVN L=16 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 90.0 0 1 {name=l90 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2280.0 120.0 0 0 {name=l91 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320.0 150.0 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320.0 120.0 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {about 2 uA} 2390 110 0 0 0.2 0.2 {}
T {array gate biases} 2960 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MB L=8 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020.0 30.0 0 1 {name=l94 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2980.0 0.0 0 0 {name=l95 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3020.0 -30.0 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020.0 0.0 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {two units, low vbn impedance} 3090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 120 0 0 {name=MBC L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020.0 150.0 0 1 {name=l98 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2980.0 120.0 0 0 {name=l99 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 3020.0 90.0 0 1 {name=l100 sig_type=std_logic lab=PB}
C {lab_pin.sym} 3020.0 120.0 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 240 0 0 {name=MNC L=0.5 W=29 nf=1 mult=1 ad=8.41 pd=58.58 as=8.41 ps=58.58 nrd=0.01 nrs=0.01 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 210.0 0 1 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2980.0 240.0 0 0 {name=l103 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 3020.0 270.0 0 1 {name=l104 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3020.0 240.0 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {copy of the array cascode, 29 units for lsb = vref / (58 r_ref)} 3090 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 360 0 0 {name=MN1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 330.0 0 1 {name=l106 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 360.0 0 0 {name=l107 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 390.0 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 360.0 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {array unit} 3090 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 480 0 0 {name=MN2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 450.0 0 1 {name=l110 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 480.0 0 0 {name=l111 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 510.0 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 480.0 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MN3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 570.0 0 1 {name=l114 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 600.0 0 0 {name=l115 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 630.0 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 600.0 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 720 0 0 {name=MN4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 690.0 0 1 {name=l118 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 720.0 0 0 {name=l119 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 750.0 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 720.0 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 840 0 0 {name=MN5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 810.0 0 1 {name=l122 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 840.0 0 0 {name=l123 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 870.0 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 840.0 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 960 0 0 {name=MN6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 930.0 0 1 {name=l126 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 960.0 0 0 {name=l127 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 990.0 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 960.0 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1080 0 0 {name=MN7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 1050.0 0 1 {name=l130 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 1080.0 0 0 {name=l131 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 1110.0 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 1080.0 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MN8 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 1170.0 0 1 {name=l134 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 1200.0 0 0 {name=l135 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 1230.0 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 1200.0 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1320 0 0 {name=MN9 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 1290.0 0 1 {name=l138 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 1320.0 0 0 {name=l139 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 1350.0 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 1320.0 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1440 0 0 {name=MN10 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 1410.0 0 1 {name=l142 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 1440.0 0 0 {name=l143 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 1470.0 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 1440.0 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1560 0 0 {name=MN11 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 1530.0 0 1 {name=l146 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 1560.0 0 0 {name=l147 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 1590.0 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 1560.0 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1680 0 0 {name=MN12 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 1650.0 0 1 {name=l150 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 1680.0 0 0 {name=l151 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 1710.0 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 1680.0 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1800 0 0 {name=MN13 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 1770.0 0 1 {name=l154 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 1800.0 0 0 {name=l155 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 1830.0 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 1800.0 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1920 0 0 {name=MN14 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 1890.0 0 1 {name=l158 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 1920.0 0 0 {name=l159 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 1950.0 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 1920.0 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2040 0 0 {name=MN15 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 2010.0 0 1 {name=l162 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 2040.0 0 0 {name=l163 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 2070.0 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 2040.0 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2160 0 0 {name=MN16 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 2130.0 0 1 {name=l166 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 2160.0 0 0 {name=l167 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 2190.0 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 2160.0 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2280 0 0 {name=MN17 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 2250.0 0 1 {name=l170 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 2280.0 0 0 {name=l171 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 2310.0 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 2280.0 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2400 0 0 {name=MN18 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 2370.0 0 1 {name=l174 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 2400.0 0 0 {name=l175 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 2430.0 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 2400.0 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2520 0 0 {name=MN19 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 2490.0 0 1 {name=l178 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 2520.0 0 0 {name=l179 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 2550.0 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 2520.0 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2640 0 0 {name=MN20 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 2610.0 0 1 {name=l182 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 2640.0 0 0 {name=l183 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 2670.0 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 2640.0 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2760 0 0 {name=MN21 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 2730.0 0 1 {name=l186 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 2760.0 0 0 {name=l187 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 2790.0 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 2760.0 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2880 0 0 {name=MN22 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 2850.0 0 1 {name=l190 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 2880.0 0 0 {name=l191 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 2910.0 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 2880.0 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3000 0 0 {name=MN23 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 2970.0 0 1 {name=l194 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 3000.0 0 0 {name=l195 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 3030.0 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 3000.0 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3120 0 0 {name=MN24 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 3090.0 0 1 {name=l198 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 3120.0 0 0 {name=l199 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 3150.0 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 3120.0 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3240 0 0 {name=MN25 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 3210.0 0 1 {name=l202 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 3240.0 0 0 {name=l203 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 3270.0 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 3240.0 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3360 0 0 {name=MN26 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 3330.0 0 1 {name=l206 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 3360.0 0 0 {name=l207 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 3390.0 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 3360.0 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3480 0 0 {name=MN27 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 3450.0 0 1 {name=l210 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 3480.0 0 0 {name=l211 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 3510.0 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 3480.0 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3600 0 0 {name=MN28 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 3570.0 0 1 {name=l214 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 3600.0 0 0 {name=l215 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 3630.0 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 3600.0 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3720 0 0 {name=MN29 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 3690.0 0 1 {name=l218 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2980.0 3720.0 0 0 {name=l219 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020.0 3750.0 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 3720.0 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 3840 0 0 {name=MCB L=8 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020.0 3870.0 0 1 {name=l222 sig_type=std_logic lab=PC}
C {lab_pin.sym} 2980.0 3840.0 0 0 {name=l223 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3020.0 3810.0 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020.0 3840.0 0 1 {name=l225 sig_type=std_logic lab=VDD}
T {one unit} 3090 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 3960 0 0 {name=MCC L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020.0 3990.0 0 1 {name=l226 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2980.0 3960.0 0 0 {name=l227 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 3020.0 3930.0 0 1 {name=l228 sig_type=std_logic lab=PC}
C {lab_pin.sym} 3020.0 3960.0 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 4080 0 0 {name=MCD L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 4050.0 0 1 {name=l230 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2980.0 4080.0 0 0 {name=l231 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 3020.0 4110.0 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020.0 4080.0 0 1 {name=l233 sig_type=std_logic lab=VSS}
T {unit vds about 0.2 V} 3090 4070 0 0 0.2 0.2 {}
T {reference outputs} 3660 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 0 0 0 {name=MOG L=8 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720.0 30.0 0 1 {name=l234 sig_type=std_logic lab=POG}
C {lab_pin.sym} 3680.0 0.0 0 0 {name=l235 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3720.0 -30.0 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720.0 0.0 0 1 {name=l237 sig_type=std_logic lab=VDD}
T {two units} 3790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 120 0 0 {name=MOGC L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720.0 150.0 0 1 {name=l238 sig_type=std_logic lab=IBGM}
C {lab_pin.sym} 3680.0 120.0 0 0 {name=l239 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 3720.0 90.0 0 1 {name=l240 sig_type=std_logic lab=POG}
C {lab_pin.sym} 3720.0 120.0 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 240 0 0 {name=MOD L=8 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720.0 270.0 0 1 {name=l242 sig_type=std_logic lab=POD}
C {lab_pin.sym} 3680.0 240.0 0 0 {name=l243 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3720.0 210.0 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720.0 240.0 0 1 {name=l245 sig_type=std_logic lab=VDD}
T {two units} 3790 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 360 0 0 {name=MODC L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720.0 390.0 0 1 {name=l246 sig_type=std_logic lab=IBDISC}
C {lab_pin.sym} 3680.0 360.0 0 0 {name=l247 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 3720.0 330.0 0 1 {name=l248 sig_type=std_logic lab=POD}
C {lab_pin.sym} 3720.0 360.0 0 1 {name=l249 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 480 0 0 {name=MOK L=8 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720.0 510.0 0 1 {name=l250 sig_type=std_logic lab=POK}
C {lab_pin.sym} 3680.0 480.0 0 0 {name=l251 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3720.0 450.0 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720.0 480.0 0 1 {name=l253 sig_type=std_logic lab=VDD}
T {one unit} 3790 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 600 0 0 {name=MOKC L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720.0 630.0 0 1 {name=l254 sig_type=std_logic lab=IBCAL}
C {lab_pin.sym} 3680.0 600.0 0 0 {name=l255 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 3720.0 570.0 0 1 {name=l256 sig_type=std_logic lab=POK}
C {lab_pin.sym} 3720.0 600.0 0 1 {name=l257 sig_type=std_logic lab=VDD}
T {constant-gm cell} 4360 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 4400 0 0 0 {name=RG1 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 30.0 0 0 {name=l258 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4400.0 -30.0 0 0 {name=l259 sig_type=std_logic lab=rg1}
C {lab_pin.sym} 4380.0 0.0 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {twelve units} 4490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 120 0 0 {name=RG2 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 150.0 0 0 {name=l261 sig_type=std_logic lab=rg1}
C {lab_pin.sym} 4400.0 90.0 0 0 {name=l262 sig_type=std_logic lab=rg2}
C {lab_pin.sym} 4380.0 120.0 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 240 0 0 {name=RG3 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 270.0 0 0 {name=l264 sig_type=std_logic lab=rg2}
C {lab_pin.sym} 4400.0 210.0 0 0 {name=l265 sig_type=std_logic lab=rg3}
C {lab_pin.sym} 4380.0 240.0 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 360 0 0 {name=RG4 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 390.0 0 0 {name=l267 sig_type=std_logic lab=rg3}
C {lab_pin.sym} 4400.0 330.0 0 0 {name=l268 sig_type=std_logic lab=rg4}
C {lab_pin.sym} 4380.0 360.0 0 0 {name=l269 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 480 0 0 {name=RG5 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 510.0 0 0 {name=l270 sig_type=std_logic lab=rg4}
C {lab_pin.sym} 4400.0 450.0 0 0 {name=l271 sig_type=std_logic lab=rg5}
C {lab_pin.sym} 4380.0 480.0 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 600 0 0 {name=RG6 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 630.0 0 0 {name=l273 sig_type=std_logic lab=rg5}
C {lab_pin.sym} 4400.0 570.0 0 0 {name=l274 sig_type=std_logic lab=rg6}
C {lab_pin.sym} 4380.0 600.0 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 720 0 0 {name=RG7 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 750.0 0 0 {name=l276 sig_type=std_logic lab=rg6}
C {lab_pin.sym} 4400.0 690.0 0 0 {name=l277 sig_type=std_logic lab=rg7}
C {lab_pin.sym} 4380.0 720.0 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 840 0 0 {name=RG8 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 870.0 0 0 {name=l279 sig_type=std_logic lab=rg7}
C {lab_pin.sym} 4400.0 810.0 0 0 {name=l280 sig_type=std_logic lab=rg8}
C {lab_pin.sym} 4380.0 840.0 0 0 {name=l281 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 960 0 0 {name=RG9 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 990.0 0 0 {name=l282 sig_type=std_logic lab=rg8}
C {lab_pin.sym} 4400.0 930.0 0 0 {name=l283 sig_type=std_logic lab=rg9}
C {lab_pin.sym} 4380.0 960.0 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 1080 0 0 {name=RG10 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 1110.0 0 0 {name=l285 sig_type=std_logic lab=rg9}
C {lab_pin.sym} 4400.0 1050.0 0 0 {name=l286 sig_type=std_logic lab=rg10}
C {lab_pin.sym} 4380.0 1080.0 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 1200 0 0 {name=RG11 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 1230.0 0 0 {name=l288 sig_type=std_logic lab=rg10}
C {lab_pin.sym} 4400.0 1170.0 0 0 {name=l289 sig_type=std_logic lab=rg11}
C {lab_pin.sym} 4380.0 1200.0 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 1320 0 0 {name=RG12 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 1350.0 0 0 {name=l291 sig_type=std_logic lab=rg11}
C {lab_pin.sym} 4400.0 1290.0 0 0 {name=l292 sig_type=std_logic lab=S2}
C {lab_pin.sym} 4380.0 1320.0 0 0 {name=l293 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 1440 0 0 {name=MG1 L=0.35 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420.0 1470.0 0 1 {name=l294 sig_type=std_logic lab=G1}
C {lab_pin.sym} 4380.0 1440.0 0 0 {name=l295 sig_type=std_logic lab=G1}
C {lab_pin.sym} 4420.0 1410.0 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420.0 1440.0 0 1 {name=l297 sig_type=std_logic lab=VDD}
T {density and length of the gm pair} 4490 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 1560 0 0 {name=MG2 L=0.35 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420.0 1590.0 0 1 {name=l298 sig_type=std_logic lab=D2}
C {lab_pin.sym} 4380.0 1560.0 0 0 {name=l299 sig_type=std_logic lab=G1}
C {lab_pin.sym} 4420.0 1530.0 0 1 {name=l300 sig_type=std_logic lab=S2}
C {lab_pin.sym} 4420.0 1560.0 0 1 {name=l301 sig_type=std_logic lab=S2}
T {four times the diode} 4490 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 1680 0 0 {name=RGS W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 1710.0 0 0 {name=l302 sig_type=std_logic lab=D2}
C {lab_pin.sym} 4400.0 1650.0 0 0 {name=l303 sig_type=std_logic lab=D2S}
C {lab_pin.sym} 4380.0 1680.0 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {gate line, opened by the loop probe} 4490 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1800 0 0 {name=MGN1 L=8 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 1770.0 0 1 {name=l305 sig_type=std_logic lab=G1}
C {lab_pin.sym} 4380.0 1800.0 0 0 {name=l306 sig_type=std_logic lab=D2S}
C {lab_pin.sym} 4420.0 1830.0 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420.0 1800.0 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {long for 1:1 match} 4490 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1920 0 0 {name=MGN2 L=8 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 1890.0 0 1 {name=l309 sig_type=std_logic lab=D2}
C {lab_pin.sym} 4380.0 1920.0 0 0 {name=l310 sig_type=std_logic lab=D2}
C {lab_pin.sym} 4420.0 1950.0 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420.0 1920.0 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {long for 1:1 match} 4490 1910 0 0 0.2 0.2 {}
T {constant-gm outputs} 5060 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 0 0 0 {name=MGN3 L=8 W=7.5 nf=1 mult=1 ad=2.175 pd=15.58 as=2.175 ps=15.58 nrd=0.03867 nrs=0.03867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120.0 -30.0 0 1 {name=l313 sig_type=std_logic lab=GP}
C {lab_pin.sym} 5080.0 0.0 0 0 {name=l314 sig_type=std_logic lab=D2}
C {lab_pin.sym} 5120.0 30.0 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120.0 0.0 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {ICGM 1.875 times the cell current, 17 uA at tt} 5190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 120 0 0 {name=MGPC L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 150.0 0 1 {name=l317 sig_type=std_logic lab=GP}
C {lab_pin.sym} 5080.0 120.0 0 0 {name=l318 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 5120.0 90.0 0 1 {name=l319 sig_type=std_logic lab=GQ}
C {lab_pin.sym} 5120.0 120.0 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 240 0 0 {name=MGP L=8 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 270.0 0 1 {name=l321 sig_type=std_logic lab=GQ}
C {lab_pin.sym} 5080.0 240.0 0 0 {name=l322 sig_type=std_logic lab=GP}
C {lab_pin.sym} 5120.0 210.0 0 1 {name=l323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120.0 240.0 0 1 {name=l324 sig_type=std_logic lab=VDD}
T {two reference units} 5190 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 360 0 0 {name=MOC L=8 W=64 nf=1 mult=1 ad=18.56 pd=128.6 as=18.56 ps=128.6 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 390.0 0 1 {name=l325 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 5080.0 360.0 0 0 {name=l326 sig_type=std_logic lab=GP}
C {lab_pin.sym} 5120.0 330.0 0 1 {name=l327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120.0 360.0 0 1 {name=l328 sig_type=std_logic lab=VDD}
T {four units, twice the diode} 5190 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 480 0 0 {name=MOCC L=0.5 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 510.0 0 1 {name=l329 sig_type=std_logic lab=ICGM}
C {lab_pin.sym} 5080.0 480.0 0 0 {name=l330 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 5120.0 450.0 0 1 {name=l331 sig_type=std_logic lab=PGC}
C {lab_pin.sym} 5120.0 480.0 0 1 {name=l332 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 600 0 0 {name=MOM L=8 W=76.8 nf=1 mult=1 ad=22.27 pd=154.2 as=22.27 ps=154.2 nrd=0.003776 nrs=0.003776 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 630.0 0 1 {name=l333 sig_type=std_logic lab=PGM}
C {lab_pin.sym} 5080.0 600.0 0 0 {name=l334 sig_type=std_logic lab=PD}
C {lab_pin.sym} 5120.0 570.0 0 1 {name=l335 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120.0 600.0 0 1 {name=l336 sig_type=std_logic lab=VDD}
T {4.8 reference units, so the mirror's sink follows the fold current} 5190 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 720 0 0 {name=MOMC L=0.5 W=38.4 nf=1 mult=1 ad=11.14 pd=77.38 as=11.14 ps=77.38 nrd=0.007552 nrs=0.007552 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 750.0 0 1 {name=l337 sig_type=std_logic lab=IBMIR}
C {lab_pin.sym} 5080.0 720.0 0 0 {name=l338 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 5120.0 690.0 0 1 {name=l339 sig_type=std_logic lab=PGM}
C {lab_pin.sym} 5120.0 720.0 0 1 {name=l340 sig_type=std_logic lab=VDD}
T {start-up} 5760 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 0 0 0 {name=MSU1 L=15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 30.0 0 1 {name=l341 sig_type=std_logic lab=SP}
C {lab_pin.sym} 5780.0 0.0 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 -30.0 0 1 {name=l343 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5820.0 0.0 0 1 {name=l344 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1 uA} 5890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 120 0 0 {name=MSU2 L=15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 150.0 0 1 {name=l345 sig_type=std_logic lab=SU}
C {lab_pin.sym} 5780.0 120.0 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 90.0 0 1 {name=l347 sig_type=std_logic lab=SP}
C {lab_pin.sym} 5820.0 120.0 0 1 {name=l348 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1 uA} 5890 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 240 0 0 {name=MSA L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 210.0 0 1 {name=l349 sig_type=std_logic lab=SU}
C {lab_pin.sym} 5780.0 240.0 0 0 {name=l350 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5820.0 270.0 0 1 {name=l351 sig_type=std_logic lab=SM}
C {lab_pin.sym} 5820.0 240.0 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 360 0 0 {name=MSB L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 330.0 0 1 {name=l353 sig_type=std_logic lab=SM}
C {lab_pin.sym} 5780.0 360.0 0 0 {name=l354 sig_type=std_logic lab=D2}
C {lab_pin.sym} 5820.0 390.0 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 360.0 0 1 {name=l356 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 480 0 0 {name=MKR L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 450.0 0 1 {name=l357 sig_type=std_logic lab=PD}
C {lab_pin.sym} 5780.0 480.0 0 0 {name=l358 sig_type=std_logic lab=SU}
C {lab_pin.sym} 5820.0 510.0 0 1 {name=l359 sig_type=std_logic lab=VG}
C {lab_pin.sym} 5820.0 480.0 0 1 {name=l360 sig_type=std_logic lab=VSS}
T {off once SU falls} 5890 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 600 0 0 {name=MKG L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 570.0 0 1 {name=l361 sig_type=std_logic lab=G1}
C {lab_pin.sym} 5780.0 600.0 0 0 {name=l362 sig_type=std_logic lab=SU}
C {lab_pin.sym} 5820.0 630.0 0 1 {name=l363 sig_type=std_logic lab=D2}
C {lab_pin.sym} 5820.0 600.0 0 1 {name=l364 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 720 0 0 {name=MKC L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820.0 690.0 0 1 {name=l365 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 5780.0 720.0 0 0 {name=l366 sig_type=std_logic lab=SU}
C {lab_pin.sym} 5820.0 750.0 0 1 {name=l367 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820.0 720.0 0 1 {name=l368 sig_type=std_logic lab=VSS}
T {wire load} 6460 -120 0 0 0.4 0.4 {}
C {capa.sym} 6500 0 0 0 {name=Cw_vr m=1 value=10f}
C {lab_pin.sym} 6500.0 -30.0 0 0 {name=l369 sig_type=std_logic lab=VR}
C {lab_pin.sym} 6500.0 30.0 0 0 {name=l370 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 120 0 0 {name=Cw_vs m=1 value=5f}
C {lab_pin.sym} 6500.0 90.0 0 0 {name=l371 sig_type=std_logic lab=VS}
C {lab_pin.sym} 6500.0 150.0 0 0 {name=l372 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 240 0 0 {name=Cw_vg m=1 value=5f}
C {lab_pin.sym} 6500.0 210.0 0 0 {name=l373 sig_type=std_logic lab=VG}
C {lab_pin.sym} 6500.0 270.0 0 0 {name=l374 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 360 0 0 {name=Cw_pd m=1 value=20f}
C {lab_pin.sym} 6500.0 330.0 0 0 {name=l375 sig_type=std_logic lab=PD}
C {lab_pin.sym} 6500.0 390.0 0 0 {name=l376 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 480 0 0 {name=Cw_vpc m=1 value=20f}
C {lab_pin.sym} 6500.0 450.0 0 0 {name=l377 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 6500.0 510.0 0 0 {name=l378 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 600 0 0 {name=Cw_g1 m=1 value=10f}
C {lab_pin.sym} 6500.0 570.0 0 0 {name=l379 sig_type=std_logic lab=G1}
C {lab_pin.sym} 6500.0 630.0 0 0 {name=l380 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 720 0 0 {name=Cw_gp m=1 value=10f}
C {lab_pin.sym} 6500.0 690.0 0 0 {name=l381 sig_type=std_logic lab=GP}
C {lab_pin.sym} 6500.0 750.0 0 0 {name=l382 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 840 0 0 {name=Cw_d2 m=1 value=5f}
C {lab_pin.sym} 6500.0 810.0 0 0 {name=l383 sig_type=std_logic lab=D2}
C {lab_pin.sym} 6500.0 870.0 0 0 {name=l384 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 960 0 0 {name=Cw_s2 m=1 value=5f}
C {lab_pin.sym} 6500.0 930.0 0 0 {name=l385 sig_type=std_logic lab=S2}
C {lab_pin.sym} 6500.0 990.0 0 0 {name=l386 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 1080 0 0 {name=Cw_su m=1 value=2f}
C {lab_pin.sym} 6500.0 1050.0 0 0 {name=l387 sig_type=std_logic lab=SU}
C {lab_pin.sym} 6500.0 1110.0 0 0 {name=l388 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 1200 0 0 {name=Cw_od m=1 value=2f}
C {lab_pin.sym} 6500.0 1170.0 0 0 {name=l389 sig_type=std_logic lab=OD}
C {lab_pin.sym} 6500.0 1230.0 0 0 {name=l390 sig_type=std_logic lab=VSS}
C {capa.sym} 6500 1320 0 0 {name=Cw_tail m=1 value=3f}
C {lab_pin.sym} 6500.0 1290.0 0 0 {name=l391 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 6500.0 1350.0 0 0 {name=l392 sig_type=std_logic lab=VSS}
