v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {placed by xschem/import_netlist.tcl} -160 -180 0 0 0.25 0.25 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -120 40 0 0 {name=p2 lab=INN}
C {opin.sym} -120 80 0 0 {name=p3 lab=OUT}
C {ipin.sym} -120 120 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -120 160 0 0 {name=p5 lab=ICGM}
C {iopin.sym} -120 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -120 240 0 0 {name=p7 lab=VSS}
T {input clamps} 160 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mclamp_pl L=0.15 W=300 nf=20 mult=1 ad=43.5 pd=305.8 as=47.85 ps=336.4 nrd=0.0009667 nrs=0.0009667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 -30.0 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180.0 0.0 0 0 {name=l2 sig_type=std_logic lab=CLG}
C {lab_pin.sym} 220.0 30.0 0 1 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220.0 0.0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {source follower, 300 times the replica} 290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=Mclamp_ph L=0.15 W=10 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 150.0 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180.0 120.0 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220.0 90.0 0 1 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220.0 120.0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {small, positive overshoot only} 290 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=Mclamp_nl L=0.15 W=300 nf=20 mult=1 ad=43.5 pd=305.8 as=47.85 ps=336.4 nrd=0.0009667 nrs=0.0009667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 210.0 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180.0 240.0 0 0 {name=l10 sig_type=std_logic lab=CLG}
C {lab_pin.sym} 220.0 270.0 0 1 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220.0 240.0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {matches inp capacitance and leakage} 290 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=Mclamp_nh L=0.15 W=10 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220.0 390.0 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180.0 360.0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220.0 330.0 0 1 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220.0 360.0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {matches inp capacitance and leakage} 290 350 0 0 0.2 0.2 {}
T {clamp gate} 860 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=Mclamp_p L=2 W=3.6 nf=2 mult=1 ad=0.522 pd=4.18 as=1.044 ps=8.36 nrd=0.08056 nrs=0.08056 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920.0 30.0 0 1 {name=l17 sig_type=std_logic lab=CLG}
C {lab_pin.sym} 880.0 0.0 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920.0 -30.0 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920.0 0.0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {two vbp units, 17 ua at tt} 990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=Mclamp_r L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 90.0 0 1 {name=l21 sig_type=std_logic lab=CLG}
C {lab_pin.sym} 880.0 120.0 0 0 {name=l22 sig_type=std_logic lab=CLG}
C {lab_pin.sym} 920.0 150.0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 120.0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {the clamp's density near 6 ma} 990 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=Mclamp_c L=10 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 210.0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880.0 240.0 0 0 {name=l26 sig_type=std_logic lab=CLG}
C {lab_pin.sym} 920.0 270.0 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 240.0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {holds the gate while the clamp conducts} 990 230 0 0 0.2 0.2 {}
T {cascode gate biases} 1560 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mbn L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 -30.0 0 1 {name=l29 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1580.0 0.0 0 0 {name=l30 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1620.0 30.0 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620.0 0.0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {large overdrive for the cascodes of the references} 1690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=Mbp_ref L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 90.0 0 1 {name=l33 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580.0 120.0 0 0 {name=l34 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1620.0 150.0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620.0 120.0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {copy of the ibias diode} 1690 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 240 0 0 {name=Mbp L=2 W=1.8 nf=1 mult=1 ad=0.522 pd=4.18 as=0.522 ps=4.18 nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620.0 270.0 0 1 {name=l37 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580.0 240.0 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1620.0 210.0 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620.0 240.0 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {leaves tails about 0.3 v} 1690 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=Mdc_bn L=10 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 330.0 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580.0 360.0 0 0 {name=l42 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1620.0 390.0 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620.0 360.0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {holds the cascode gates against out} 1690 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 480 0 0 {name=Mdc_bp L=10 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620.0 510.0 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580.0 480.0 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1620.0 450.0 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620.0 480.0 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {fold current reference} 2260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=Mfp L=2 W=1.8 nf=1 mult=1 ad=0.522 pd=4.18 as=0.522 ps=4.18 nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320.0 30.0 0 1 {name=l49 sig_type=std_logic lab=BF}
C {lab_pin.sym} 2280.0 0.0 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2320.0 -30.0 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320.0 0.0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {copy of the vbp diode, ibias} 2390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 120 0 0 {name=Mbf L=4 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 90.0 0 1 {name=l53 sig_type=std_logic lab=BF}
C {lab_pin.sym} 2280.0 120.0 0 0 {name=l54 sig_type=std_logic lab=BF}
C {lab_pin.sym} 2320.0 150.0 0 1 {name=l55 sig_type=std_logic lab=BF_S}
C {lab_pin.sym} 2320.0 120.0 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {fold current unit} 2390 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 240 0 0 {name=Rbf1 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300.0 270.0 0 0 {name=l57 sig_type=std_logic lab=BF_S}
C {lab_pin.sym} 2300.0 210.0 0 0 {name=l58 sig_type=std_logic lab=BF_1}
C {lab_pin.sym} 2280.0 240.0 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {six units, twice the fold sinks'} 2390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 360 0 0 {name=Rbf2 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300.0 390.0 0 0 {name=l60 sig_type=std_logic lab=BF_1}
C {lab_pin.sym} 2300.0 330.0 0 0 {name=l61 sig_type=std_logic lab=BF_2}
C {lab_pin.sym} 2280.0 360.0 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 480 0 0 {name=Rbf3 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300.0 510.0 0 0 {name=l63 sig_type=std_logic lab=BF_2}
C {lab_pin.sym} 2300.0 450.0 0 0 {name=l64 sig_type=std_logic lab=BF_3}
C {lab_pin.sym} 2280.0 480.0 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 600 0 0 {name=Rbf4 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300.0 630.0 0 0 {name=l66 sig_type=std_logic lab=BF_3}
C {lab_pin.sym} 2300.0 570.0 0 0 {name=l67 sig_type=std_logic lab=BF_4}
C {lab_pin.sym} 2280.0 600.0 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 720 0 0 {name=Rbf5 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300.0 750.0 0 0 {name=l69 sig_type=std_logic lab=BF_4}
C {lab_pin.sym} 2300.0 690.0 0 0 {name=l70 sig_type=std_logic lab=BF_5}
C {lab_pin.sym} 2280.0 720.0 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 840 0 0 {name=Rbf6 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300.0 870.0 0 0 {name=l72 sig_type=std_logic lab=BF_5}
C {lab_pin.sym} 2300.0 810.0 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280.0 840.0 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 960 0 0 {name=Rff W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300.0 990.0 0 0 {name=l75 sig_type=std_logic lab=BF}
C {lab_pin.sym} 2300.0 930.0 0 0 {name=l76 sig_type=std_logic lab=FG}
C {lab_pin.sym} 2280.0 960.0 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {100 kohm, with mff a 1 mhz corner} 2390 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1080 0 0 {name=Mff L=10 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 1050.0 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280.0 1080.0 0 0 {name=l79 sig_type=std_logic lab=FG}
C {lab_pin.sym} 2320.0 1110.0 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320.0 1080.0 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {constant-gm reference, wide-swing, degenerated like the sinks} 2960 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=Mcg_c L=0.5 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 -30.0 0 1 {name=l82 sig_type=std_logic lab=ICGM}
C {lab_pin.sym} 2980.0 0.0 0 0 {name=l83 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3020.0 30.0 0 1 {name=l84 sig_type=std_logic lab=CG_D}
C {lab_pin.sym} 3020.0 0.0 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 120 0 0 {name=Mcg L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020.0 90.0 0 1 {name=l86 sig_type=std_logic lab=CG_D}
C {lab_pin.sym} 2980.0 120.0 0 0 {name=l87 sig_type=std_logic lab=ICGM}
C {lab_pin.sym} 3020.0 150.0 0 1 {name=l88 sig_type=std_logic lab=CG_S}
C {lab_pin.sym} 3020.0 120.0 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {sink unit} 3090 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 240 0 0 {name=Rcg1 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000.0 270.0 0 0 {name=l90 sig_type=std_logic lab=CG_S}
C {lab_pin.sym} 3000.0 210.0 0 0 {name=l91 sig_type=std_logic lab=CG_1}
C {lab_pin.sym} 2980.0 240.0 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {six units, 12 times the sink's} 3090 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 360 0 0 {name=Rcg2 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000.0 390.0 0 0 {name=l93 sig_type=std_logic lab=CG_1}
C {lab_pin.sym} 3000.0 330.0 0 0 {name=l94 sig_type=std_logic lab=CG_2}
C {lab_pin.sym} 2980.0 360.0 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 480 0 0 {name=Rcg3 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000.0 510.0 0 0 {name=l96 sig_type=std_logic lab=CG_2}
C {lab_pin.sym} 3000.0 450.0 0 0 {name=l97 sig_type=std_logic lab=CG_3}
C {lab_pin.sym} 2980.0 480.0 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 600 0 0 {name=Rcg4 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000.0 630.0 0 0 {name=l99 sig_type=std_logic lab=CG_3}
C {lab_pin.sym} 3000.0 570.0 0 0 {name=l100 sig_type=std_logic lab=CG_4}
C {lab_pin.sym} 2980.0 600.0 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 720 0 0 {name=Rcg5 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000.0 750.0 0 0 {name=l102 sig_type=std_logic lab=CG_4}
C {lab_pin.sym} 3000.0 690.0 0 0 {name=l103 sig_type=std_logic lab=CG_5}
C {lab_pin.sym} 2980.0 720.0 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 840 0 0 {name=Rcg6 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000.0 870.0 0 0 {name=l105 sig_type=std_logic lab=CG_5}
C {lab_pin.sym} 3000.0 810.0 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980.0 840.0 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {bias noise filters} 3660 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 3700 0 0 0 {name=Rsg W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3700.0 30.0 0 0 {name=l108 sig_type=std_logic lab=ICGM}
C {lab_pin.sym} 3700.0 -30.0 0 0 {name=l109 sig_type=std_logic lab=SG}
C {lab_pin.sym} 3680.0 0.0 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {100 kohm, with the sink gates and mcsg a 200 khz corner} 3790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3700 120 0 0 {name=Rtg W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3700.0 150.0 0 0 {name=l111 sig_type=std_logic lab=TR_N}
C {lab_pin.sym} 3700.0 90.0 0 0 {name=l112 sig_type=std_logic lab=TG}
C {lab_pin.sym} 3680.0 120.0 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {50 kohm, with the tail gates a 150 khz corner} 3790 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 240 0 0 {name=Mcsg L=10 W=80 nf=4 mult=1 ad=11.6 pd=81.16 as=17.4 ps=121.74 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720.0 210.0 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680.0 240.0 0 0 {name=l261 sig_type=std_logic lab=SG}
C {lab_pin.sym} 3720.0 270.0 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720.0 240.0 0 1 {name=l263 sig_type=std_logic lab=VSS}
T {gate area the short sinks no longer give sg} 3790 230 0 0 0.2 0.2 {}
T {tail reference} 4360 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=Mtr_nc L=0.5 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 -30.0 0 1 {name=l114 sig_type=std_logic lab=TR_N}
C {lab_pin.sym} 4380.0 0.0 0 0 {name=l115 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4420.0 30.0 0 1 {name=l116 sig_type=std_logic lab=TR_D}
C {lab_pin.sym} 4420.0 0.0 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 120 0 0 {name=Mtr_n L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420.0 90.0 0 1 {name=l118 sig_type=std_logic lab=TR_D}
C {lab_pin.sym} 4380.0 120.0 0 0 {name=l119 sig_type=std_logic lab=SG}
C {lab_pin.sym} 4420.0 150.0 0 1 {name=l120 sig_type=std_logic lab=TR_S}
C {lab_pin.sym} 4420.0 120.0 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {20 ua into the tail reference} 4490 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 240 0 0 {name=Rtr1 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 270.0 0 0 {name=l122 sig_type=std_logic lab=TR_S}
C {lab_pin.sym} 4400.0 210.0 0 0 {name=l123 sig_type=std_logic lab=TR_1}
C {lab_pin.sym} 4380.0 240.0 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 360 0 0 {name=Rtr2 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 390.0 0 0 {name=l125 sig_type=std_logic lab=TR_1}
C {lab_pin.sym} 4400.0 330.0 0 0 {name=l126 sig_type=std_logic lab=TR_2}
C {lab_pin.sym} 4380.0 360.0 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 480 0 0 {name=Rtr3 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 510.0 0 0 {name=l128 sig_type=std_logic lab=TR_2}
C {lab_pin.sym} 4400.0 450.0 0 0 {name=l129 sig_type=std_logic lab=TR_3}
C {lab_pin.sym} 4380.0 480.0 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 600 0 0 {name=Rtr4 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 630.0 0 0 {name=l131 sig_type=std_logic lab=TR_3}
C {lab_pin.sym} 4400.0 570.0 0 0 {name=l132 sig_type=std_logic lab=TR_4}
C {lab_pin.sym} 4380.0 600.0 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 720 0 0 {name=Rtr5 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 750.0 0 0 {name=l134 sig_type=std_logic lab=TR_4}
C {lab_pin.sym} 4400.0 690.0 0 0 {name=l135 sig_type=std_logic lab=TR_5}
C {lab_pin.sym} 4380.0 720.0 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 840 0 0 {name=Rtr6 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400.0 870.0 0 0 {name=l137 sig_type=std_logic lab=TR_5}
C {lab_pin.sym} 4400.0 810.0 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4380.0 840.0 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 960 0 0 {name=Mtr_pc L=0.5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420.0 990.0 0 1 {name=l140 sig_type=std_logic lab=TR_N}
C {lab_pin.sym} 4380.0 960.0 0 0 {name=l141 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4420.0 930.0 0 1 {name=l142 sig_type=std_logic lab=TR_P}
C {lab_pin.sym} 4420.0 960.0 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 1080 0 0 {name=Mtr_p L=4 W=40 nf=4 mult=1 ad=5.8 pd=41.16 as=8.7 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420.0 1110.0 0 1 {name=l144 sig_type=std_logic lab=TR_P}
C {lab_pin.sym} 4380.0 1080.0 0 0 {name=l145 sig_type=std_logic lab=TR_N}
C {lab_pin.sym} 4420.0 1050.0 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420.0 1080.0 0 1 {name=l147 sig_type=std_logic lab=VDD}
T {tail unit, low vt leaves the reference headroom at ss} 4490 1070 0 0 0.2 0.2 {}
T {tails, 12 units} 5060 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 0 0 0 {name=Mt1 L=4 W=480 nf=48 mult=1 ad=69.6 pd=493.9 as=72.5 ps=514.5 nrd=0.0006042 nrs=0.0006042 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 30.0 0 1 {name=l148 sig_type=std_logic lab=T1}
C {lab_pin.sym} 5080.0 0.0 0 0 {name=l149 sig_type=std_logic lab=TG}
C {lab_pin.sym} 5120.0 -30.0 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120.0 0.0 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {12 icgm units, 200 ua at tt} 5190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 120 0 0 {name=Mt1c L=0.5 W=120 nf=12 mult=1 ad=17.4 pd=123.5 as=20.3 ps=144.1 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 150.0 0 1 {name=l152 sig_type=std_logic lab=S1}
C {lab_pin.sym} 5080.0 120.0 0 0 {name=l153 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 5120.0 90.0 0 1 {name=l154 sig_type=std_logic lab=T1}
C {lab_pin.sym} 5120.0 120.0 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {isolates the tail from the source node} 5190 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 240 0 0 {name=Mt2 L=4 W=480 nf=48 mult=1 ad=69.6 pd=493.9 as=72.5 ps=514.5 nrd=0.0006042 nrs=0.0006042 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 270.0 0 1 {name=l156 sig_type=std_logic lab=T2}
C {lab_pin.sym} 5080.0 240.0 0 0 {name=l157 sig_type=std_logic lab=TG}
C {lab_pin.sym} 5120.0 210.0 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120.0 240.0 0 1 {name=l159 sig_type=std_logic lab=VDD}
T {12 icgm units, 200 ua at tt} 5190 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 360 0 0 {name=Mt2c L=0.5 W=120 nf=12 mult=1 ad=17.4 pd=123.5 as=20.3 ps=144.1 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5120.0 390.0 0 1 {name=l160 sig_type=std_logic lab=S2}
C {lab_pin.sym} 5080.0 360.0 0 0 {name=l161 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 5120.0 330.0 0 1 {name=l162 sig_type=std_logic lab=T2}
C {lab_pin.sym} 5120.0 360.0 0 1 {name=l163 sig_type=std_logic lab=VDD}
T {isolates the tail from the source node} 5190 350 0 0 0.2 0.2 {}
T {pair and degeneration} 5760 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 0 0 0 {name=Mp1 L=0.35 W=216 nf=12 mult=1 ad=31.32 pd=219.48 as=36.54 ps=256.06 nrd=0.001343 nrs=0.001343 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820.0 30.0 0 1 {name=l164 sig_type=std_logic lab=F1}
C {lab_pin.sym} 5780.0 0.0 0 0 {name=l165 sig_type=std_logic lab=INP}
C {lab_pin.sym} 5820.0 -30.0 0 1 {name=l166 sig_type=std_logic lab=S1}
C {lab_pin.sym} 5820.0 0.0 0 1 {name=l167 sig_type=std_logic lab=S1}
T {27 times the diode of the constant-gm cell, holds the 1 pe gain that the l 4 um sinks gave} 5890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 120 0 0 {name=Mp2 L=0.35 W=216 nf=12 mult=1 ad=31.32 pd=219.48 as=36.54 ps=256.06 nrd=0.001343 nrs=0.001343 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820.0 150.0 0 1 {name=l168 sig_type=std_logic lab=F2}
C {lab_pin.sym} 5780.0 120.0 0 0 {name=l169 sig_type=std_logic lab=INN}
C {lab_pin.sym} 5820.0 90.0 0 1 {name=l170 sig_type=std_logic lab=S2}
C {lab_pin.sym} 5820.0 120.0 0 1 {name=l171 sig_type=std_logic lab=S2}
T {27 times the diode of the constant-gm cell, holds the 1 pe gain that the l 4 um sinks gave} 5890 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5800 240 0 0 {name=Rda W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5800.0 270.0 0 0 {name=l172 sig_type=std_logic lab=S1}
C {lab_pin.sym} 5800.0 210.0 0 0 {name=l173 sig_type=std_logic lab=S2}
C {lab_pin.sym} 5780.0 240.0 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {two unit segments in parallel, gm 0.67 ma/v at tt} 5890 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5800 360 0 0 {name=Rdb W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5800.0 390.0 0 0 {name=l175 sig_type=std_logic lab=S1}
C {lab_pin.sym} 5800.0 330.0 0 0 {name=l176 sig_type=std_logic lab=S2}
C {lab_pin.sym} 5780.0 360.0 0 0 {name=l177 sig_type=std_logic lab=VSS}
T {folding sinks, a 12-unit copy of the tail and the fold current from ibias} 6460 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 0 0 0 {name=Ms1 L=2 W=96 nf=12 mult=1 ad=13.92 pd=99.48 as=16.24 ps=116.06 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 -30.0 0 1 {name=l178 sig_type=std_logic lab=F1}
C {lab_pin.sym} 6480.0 0.0 0 0 {name=l179 sig_type=std_logic lab=SG}
C {lab_pin.sym} 6520.0 30.0 0 1 {name=l180 sig_type=std_logic lab=N1}
C {lab_pin.sym} 6520.0 0.0 0 1 {name=l181 sig_type=std_logic lab=VSS}
T {12 icgm units, short enough that the degeneration holds across the band} 6590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6500 120 0 0 {name=Rs1a W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6500.0 150.0 0 0 {name=l182 sig_type=std_logic lab=N1}
C {lab_pin.sym} 6500.0 90.0 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6480.0 120.0 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6500 240 0 0 {name=Rs1b W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6500.0 270.0 0 0 {name=l185 sig_type=std_logic lab=N1}
C {lab_pin.sym} 6500.0 210.0 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6480.0 240.0 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6500 360 0 0 {name=Ms2 L=2 W=96 nf=12 mult=1 ad=13.92 pd=99.48 as=16.24 ps=116.06 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 330.0 0 1 {name=l188 sig_type=std_logic lab=F2}
C {lab_pin.sym} 6480.0 360.0 0 0 {name=l189 sig_type=std_logic lab=SG}
C {lab_pin.sym} 6520.0 390.0 0 1 {name=l190 sig_type=std_logic lab=N2}
C {lab_pin.sym} 6520.0 360.0 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {12 icgm units, short enough that the degeneration holds across the band} 6590 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6500 480 0 0 {name=Rs2a W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6500.0 510.0 0 0 {name=l192 sig_type=std_logic lab=N2}
C {lab_pin.sym} 6500.0 450.0 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6480.0 480.0 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6500 600 0 0 {name=Rs2b W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6500.0 630.0 0 0 {name=l195 sig_type=std_logic lab=N2}
C {lab_pin.sym} 6500.0 570.0 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6480.0 600.0 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6500 720 0 0 {name=Msf1 L=4 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 690.0 0 1 {name=l198 sig_type=std_logic lab=F1}
C {lab_pin.sym} 6480.0 720.0 0 0 {name=l199 sig_type=std_logic lab=FG}
C {lab_pin.sym} 6520.0 750.0 0 1 {name=l200 sig_type=std_logic lab=NF1}
C {lab_pin.sym} 6520.0 720.0 0 1 {name=l201 sig_type=std_logic lab=VSS}
T {two fold units, degenerated for noise} 6590 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6500 840 0 0 {name=Rsf1a W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6500.0 870.0 0 0 {name=l202 sig_type=std_logic lab=NF1}
C {lab_pin.sym} 6500.0 810.0 0 0 {name=l203 sig_type=std_logic lab=NF1_1}
C {lab_pin.sym} 6480.0 840.0 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6500 960 0 0 {name=Rsf1b W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6500.0 990.0 0 0 {name=l205 sig_type=std_logic lab=NF1_1}
C {lab_pin.sym} 6500.0 930.0 0 0 {name=l206 sig_type=std_logic lab=NF1_2}
C {lab_pin.sym} 6480.0 960.0 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6500 1080 0 0 {name=Rsf1c W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6500.0 1110.0 0 0 {name=l208 sig_type=std_logic lab=NF1_2}
C {lab_pin.sym} 6500.0 1050.0 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6480.0 1080.0 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6500 1200 0 0 {name=Msf2 L=4 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520.0 1170.0 0 1 {name=l211 sig_type=std_logic lab=F2}
C {lab_pin.sym} 6480.0 1200.0 0 0 {name=l212 sig_type=std_logic lab=FG}
C {lab_pin.sym} 6520.0 1230.0 0 1 {name=l213 sig_type=std_logic lab=NF2}
C {lab_pin.sym} 6520.0 1200.0 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {two fold units, degenerated for noise} 6590 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6500 1320 0 0 {name=Rsf2a W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6500.0 1350.0 0 0 {name=l215 sig_type=std_logic lab=NF2}
C {lab_pin.sym} 6500.0 1290.0 0 0 {name=l216 sig_type=std_logic lab=NF2_1}
C {lab_pin.sym} 6480.0 1320.0 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6500 1440 0 0 {name=Rsf2b W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6500.0 1470.0 0 0 {name=l218 sig_type=std_logic lab=NF2_1}
C {lab_pin.sym} 6500.0 1410.0 0 0 {name=l219 sig_type=std_logic lab=NF2_2}
C {lab_pin.sym} 6480.0 1440.0 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6500 1560 0 0 {name=Rsf2c W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6500.0 1590.0 0 0 {name=l221 sig_type=std_logic lab=NF2_2}
C {lab_pin.sym} 6500.0 1530.0 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6480.0 1560.0 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {output cascode and its dummy, gain-boosted} 7160 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 0 0 0 {name=Mc1 L=0.5 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220.0 -30.0 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7180.0 0.0 0 0 {name=l225 sig_type=std_logic lab=BST1}
C {lab_pin.sym} 7220.0 30.0 0 1 {name=l226 sig_type=std_logic lab=F1}
C {lab_pin.sym} 7220.0 0.0 0 1 {name=l227 sig_type=std_logic lab=VSS}
T {matches the output cascode} 7290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 120 0 0 {name=Mc2 L=0.5 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220.0 90.0 0 1 {name=l228 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 7180.0 120.0 0 0 {name=l229 sig_type=std_logic lab=BST2}
C {lab_pin.sym} 7220.0 150.0 0 1 {name=l230 sig_type=std_logic lab=F2}
C {lab_pin.sym} 7220.0 120.0 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {weak inversion at the fold current} 7290 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 240 0 0 {name=Ma1 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220.0 210.0 0 1 {name=l232 sig_type=std_logic lab=BST1}
C {lab_pin.sym} 7180.0 240.0 0 0 {name=l233 sig_type=std_logic lab=F1}
C {lab_pin.sym} 7220.0 270.0 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7220.0 240.0 0 1 {name=l235 sig_type=std_logic lab=VSS}
T {holds f1 like f2} 7290 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 360 0 0 {name=Ma2 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220.0 330.0 0 1 {name=l236 sig_type=std_logic lab=BST2}
C {lab_pin.sym} 7180.0 360.0 0 0 {name=l237 sig_type=std_logic lab=F2}
C {lab_pin.sym} 7220.0 390.0 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7220.0 360.0 0 1 {name=l239 sig_type=std_logic lab=VSS}
T {sets the fold near 0.5 v} 7290 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 480 0 0 {name=Mal1 L=4 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220.0 510.0 0 1 {name=l240 sig_type=std_logic lab=BST1}
C {lab_pin.sym} 7180.0 480.0 0 0 {name=l241 sig_type=std_logic lab=TG}
C {lab_pin.sym} 7220.0 450.0 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7220.0 480.0 0 1 {name=l243 sig_type=std_logic lab=VDD}
T {tail unit, 8 ua at tt at low vsd} 7290 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 600 0 0 {name=Mal2 L=4 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220.0 630.0 0 1 {name=l244 sig_type=std_logic lab=BST2}
C {lab_pin.sym} 7180.0 600.0 0 0 {name=l245 sig_type=std_logic lab=TG}
C {lab_pin.sym} 7220.0 570.0 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7220.0 600.0 0 1 {name=l247 sig_type=std_logic lab=VDD}
T {tail unit, 8 ua at tt at low vsd} 7290 590 0 0 0.2 0.2 {}
T {wire} 7860 -120 0 0 0.4 0.4 {}
C {capa.sym} 7900 0 0 0 {name=Cw_s1 m=1 value=20f}
C {lab_pin.sym} 7900.0 -30.0 0 0 {name=l248 sig_type=std_logic lab=S1}
C {lab_pin.sym} 7900.0 30.0 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {capa.sym} 7900 120 0 0 {name=Cw_s2 m=1 value=20f}
C {lab_pin.sym} 7900.0 90.0 0 0 {name=l250 sig_type=std_logic lab=S2}
C {lab_pin.sym} 7900.0 150.0 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {capa.sym} 7900 240 0 0 {name=Cw_f1 m=1 value=15f}
C {lab_pin.sym} 7900.0 210.0 0 0 {name=l252 sig_type=std_logic lab=F1}
C {lab_pin.sym} 7900.0 270.0 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {capa.sym} 7900 360 0 0 {name=Cw_f2 m=1 value=15f}
C {lab_pin.sym} 7900.0 330.0 0 0 {name=l254 sig_type=std_logic lab=F2}
C {lab_pin.sym} 7900.0 390.0 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {capa.sym} 7900 480 0 0 {name=Cw_bst2 m=1 value=5f}
C {lab_pin.sym} 7900.0 450.0 0 0 {name=l256 sig_type=std_logic lab=BST2}
C {lab_pin.sym} 7900.0 510.0 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {capa.sym} 7900 600 0 0 {name=Cw_out m=1 value=10f}
C {lab_pin.sym} 7900.0 570.0 0 0 {name=l258 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 7900.0 630.0 0 0 {name=l259 sig_type=std_logic lab=VSS}
