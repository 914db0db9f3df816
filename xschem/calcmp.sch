v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {placed by xschem/import_netlist.tcl} -160 -180 0 0 0.25 0.25 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {ipin.sym} -120 40 0 0 {name=p2 lab=TRIP}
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
T {decision filter} 860 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MF0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 30.0 0 1 {name=l9 sig_type=std_logic lab=TB}
C {lab_pin.sym} 880.0 0.0 0 0 {name=l10 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 920.0 -30.0 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920.0 0.0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {least load on trip} 990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=MF1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920.0 90.0 0 1 {name=l13 sig_type=std_logic lab=TB}
C {lab_pin.sym} 880.0 120.0 0 0 {name=l14 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 920.0 150.0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920.0 120.0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 240 0 0 {name=RF W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900.0 270.0 0 0 {name=l17 sig_type=std_logic lab=TB}
C {lab_pin.sym} 900.0 210.0 0 0 {name=l18 sig_type=std_logic lab=TF}
C {lab_pin.sym} 880.0 240.0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {300 kohm} 990 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 360 0 0 {name=CF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 900.0 330.0 0 0 {name=l20 sig_type=std_logic lab=TF}
C {lab_pin.sym} 900.0 390.0 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {0.8 pF, 240 ns averages the driver's decisions} 990 350 0 0 0.2 0.2 {}
T {decision stages} 1560 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MF3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 30.0 0 1 {name=l22 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1580.0 0.0 0 0 {name=l23 sig_type=std_logic lab=TF}
C {lab_pin.sym} 1620.0 -30.0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620.0 0.0 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {long, little current while tf sits mid-rail} 1690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=MF4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 90.0 0 1 {name=l26 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1580.0 120.0 0 0 {name=l27 sig_type=std_logic lab=TF}
C {lab_pin.sym} 1620.0 150.0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620.0 120.0 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=MF5 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 270.0 0 1 {name=l30 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1580.0 240.0 0 0 {name=l31 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1620.0 210.0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620.0 240.0 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=MF6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620.0 330.0 0 1 {name=l34 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1580.0 360.0 0 0 {name=l35 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1620.0 390.0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620.0 360.0 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {half-lsb source} 2260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MH0 L=4 W=15.4 nf=2 mult=1 ad=2.233 pd=15.98 as=4.466 ps=31.96 nrd=0.01883 nrs=0.01883 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 30.0 0 1 {name=l38 sig_type=std_logic lab=PH}
C {lab_pin.sym} 2280.0 0.0 0 0 {name=l39 sig_type=std_logic lab=PH}
C {lab_pin.sym} 2320.0 -30.0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320.0 0.0 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {30.8 units of the output} 2390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 120 0 0 {name=MH1 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 90.0 0 1 {name=l42 sig_type=std_logic lab=PH}
C {lab_pin.sym} 2280.0 120.0 0 0 {name=l43 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2320.0 150.0 0 1 {name=l44 sig_type=std_logic lab=NH}
C {lab_pin.sym} 2320.0 120.0 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {5 uA} 2390 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 240 0 0 {name=MH2 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 210.0 0 1 {name=l46 sig_type=std_logic lab=NH}
C {lab_pin.sym} 2280.0 240.0 0 0 {name=l47 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2320.0 270.0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320.0 240.0 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 360 0 0 {name=MH3 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 390.0 0 1 {name=l50 sig_type=std_logic lab=A}
C {lab_pin.sym} 2280.0 360.0 0 0 {name=l51 sig_type=std_logic lab=PH}
C {lab_pin.sym} 2320.0 330.0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320.0 360.0 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {ibcal / 30.8, half an lsb} 2390 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 480 0 0 {name=MH4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320.0 510.0 0 1 {name=l54 sig_type=std_logic lab=PH}
C {lab_pin.sym} 2280.0 480.0 0 0 {name=l55 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2320.0 450.0 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320.0 480.0 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {shuts the source hard off} 2390 470 0 0 0.2 0.2 {}
T {wire load} 2960 -120 0 0 0.4 0.4 {}
C {capa.sym} 3000 0 0 0 {name=Cw_a m=1 value=5f}
C {lab_pin.sym} 3000.0 -30.0 0 0 {name=l58 sig_type=std_logic lab=A}
C {lab_pin.sym} 3000.0 30.0 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {capa.sym} 3000 120 0 0 {name=Cw_trip m=1 value=2f}
C {lab_pin.sym} 3000.0 90.0 0 0 {name=l60 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 3000.0 150.0 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {capa.sym} 3000 240 0 0 {name=Cw_cmp m=1 value=5f}
C {lab_pin.sym} 3000.0 210.0 0 0 {name=l62 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 3000.0 270.0 0 0 {name=l63 sig_type=std_logic lab=VSS}
