v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -200 0 -200 {lab=TRIP}
N 0 -200 0 -50 {lab=TRIP}
N 0 -50 0 100 {lab=TRIP}
N 0 100 20 100 {lab=TRIP}
N 60 -170 60 -110 {lab=TB}
N 60 -110 60 -50 {lab=TB}
N 60 -50 60 70 {lab=TB}
N 60 -230 60 -300 {lab=VDD}
N 60 130 60 300 {lab=VSS}
N -100 -50 -60 -50 {lab=TRIP}
N -60 -50 0 -50 {lab=TRIP}
N 60 -50 130 -50 {lab=TB}
N 300 -200 280 -200 {lab=TF}
N 280 -200 280 -50 {lab=TF}
N 280 -50 280 100 {lab=TF}
N 280 100 300 100 {lab=TF}
N 340 -170 340 -110 {lab=X2}
N 340 -110 340 -50 {lab=X2}
N 340 -50 340 70 {lab=X2}
N 340 -230 340 -300 {lab=VDD}
N 340 130 340 300 {lab=VSS}
N 190 -50 240 -50 {lab=TF}
N 240 -50 280 -50 {lab=TF}
N 240 -50 240 -30 {lab=TF}
N 440 -200 420 -200 {lab=X2}
N 420 -200 420 -50 {lab=X2}
N 420 -50 420 100 {lab=X2}
N 420 100 440 100 {lab=X2}
N 480 -170 480 -50 {lab=CMP}
N 480 -50 480 70 {lab=CMP}
N 480 -230 480 -300 {lab=VDD}
N 480 130 480 300 {lab=VSS}
N 340 -50 420 -50 {lab=X2}
N 480 -50 560 -50 {lab=CMP}
N 560 -50 600 -50 {lab=CMP}
N 780 100 800 100 {lab=IBIAS}
N 800 100 860 100 {lab=IBIAS}
N 800 100 800 40 {lab=IBIAS}
N 800 40 740 40 {lab=IBIAS}
N 740 40 740 70 {lab=IBIAS}
N 660 40 740 40 {lab=IBIAS}
N 740 130 740 150 {lab=NB}
N 740 150 740 170 {lab=NB}
N 900 130 900 150 {lab=NH}
N 900 150 900 170 {lab=NH}
N 900 -170 900 -140 {lab=PH}
N 900 -140 900 -120 {lab=PH}
N 900 -120 900 -60 {lab=PH}
N 900 -60 900 70 {lab=PH}
N 940 -200 960 -200 {lab=PH}
N 960 -200 960 -140 {lab=PH}
N 960 -140 900 -140 {lab=PH}
N 960 -200 1020 -200 {lab=PH}
N 700 -170 700 -120 {lab=PH}
N 700 -120 900 -120 {lab=PH}
N 1060 -170 1060 -50 {lab=A}
N 1060 -50 1120 -50 {lab=A}
N 1120 -50 1160 -50 {lab=A}
N 700 200 660 200 {lab=CAL}
N 900 -230 900 -300 {lab=VDD}
N 1060 -230 1060 -300 {lab=VDD}
N 700 -230 700 -300 {lab=VDD}
N 740 230 740 300 {lab=VSS}
N 900 230 900 300 {lab=VSS}
N -100 -300 60 -300 {lab=VDD}
N 60 -300 340 -300 {lab=VDD}
N 340 -300 480 -300 {lab=VDD}
N 480 -300 700 -300 {lab=VDD}
N 700 -300 900 -300 {lab=VDD}
N 900 -300 1060 -300 {lab=VDD}
N 1060 -300 1160 -300 {lab=VDD}
N -100 300 60 300 {lab=VSS}
N 60 300 340 300 {lab=VSS}
N 340 300 480 300 {lab=VSS}
N 480 300 740 300 {lab=VSS}
N 740 300 900 300 {lab=VSS}
N 900 300 1160 300 {lab=VSS}
N 740 100 670 100 {lab=VSS}
N 900 100 970 100 {lab=VSS}
N 60 -200 60 -230 {lab=VDD}
N 60 100 60 130 {lab=VSS}
N 340 -200 340 -230 {lab=VDD}
N 340 100 340 130 {lab=VSS}
N 480 -200 480 -230 {lab=VDD}
N 480 100 480 130 {lab=VSS}
N 740 200 740 230 {lab=VSS}
N 900 200 900 230 {lab=VSS}
N 900 -200 900 -230 {lab=VDD}
N 1060 -200 1060 -230 {lab=VDD}
N 700 -200 700 -230 {lab=VDD}
T {decision filter} -100 -400 0 0 0.4 0.4 {}
T {decision stages} 300 -400 0 0 0.4 0.4 {}
T {half-lsb source, power switch} 660 -400 0 0 0.4 0.4 {}
T {capacitors cw_* are wire loads} -100 340 0 0 0.3 0.3 {}
T {5 uA input diode} 746 131 0 0 0.2 0.2 {}
T {cuts all bias after
calibration} 746 231 0 0 0.2 0.2 {}
T {least load on trip} 66 -169 0 0 0.2 0.2 {}
T {300 kohm} 166 -19 0 0 0.2 0.2 {}
T {0.8 pF, 240 ns averages
the driver's decisions} 246 31 0 0 0.2 0.2 {}
T {long, little current
while tf sits mid-rail} 346 -169 0 0 0.2 0.2 {}
T {29 fingers of the output's
width, so both share one model} 906 -169 0 0 0.2 0.2 {}
T {5 uA} 906 131 0 0 0.2 0.2 {}
T {ibcal / 29, half an lsb} 1066 -169 0 0 0.2 0.2 {}
T {shuts the source hard
off} 706 -169 0 0 0.2 0.2 {}
C {ipin.sym} 1160 -50 2 0 {name=p1 lab=A}
C {ipin.sym} -100 -50 0 0 {name=p2 lab=TRIP}
C {ipin.sym} 660 200 0 0 {name=p3 lab=CAL}
C {opin.sym} 600 -50 0 0 {name=p4 lab=CMP}
C {ipin.sym} 660 40 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -100 -300 2 0 {name=p6 lab=VDD}
C {iopin.sym} -100 300 2 0 {name=p7 lab=VSS}
C {lab_wire.sym} 60 -110 0 0 {name=l1 sig_type=std_logic lab=TB}
C {lab_wire.sym} 240 -50 0 0 {name=l2 sig_type=std_logic lab=TF}
C {lab_wire.sym} 340 -110 0 0 {name=l3 sig_type=std_logic lab=X2}
C {lab_wire.sym} 740 150 0 0 {name=l4 sig_type=std_logic lab=NB}
C {lab_wire.sym} 900 150 0 0 {name=l5 sig_type=std_logic lab=NH}
C {lab_wire.sym} 900 -60 0 0 {name=l6 sig_type=std_logic lab=PH}
C {lab_pin.sym} 860 200 0 0 {name=l7 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 660 -200 0 0 {name=l8 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 1160 -300 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 300 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 100 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 10 3 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -70 1 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 30 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 10 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 10 3 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 100 0 1 {name=MB0 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MB1 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 40 -200 0 0 {name=MF0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 100 0 0 {name=MF1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 160 -50 1 0 {name=RF W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=CF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 0 0 {name=MF3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 100 0 0 {name=MF4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 0 {name=MF5 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MF6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 -200 0 1 {name=MH0 L=4 W=14.5 nf=29 mult=1 ad=2.175 pd=23.7 as=2.175 ps=23.7 nrd=0.02 nrs=0.02 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=MH1 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MH2 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -200 0 0 {name=MH3 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 0 {name=MH4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 1120 -20 0 0 {name=Cw_a m=1 value=5f}
C {capa.sym} -60 -20 0 0 {name=Cw_trip m=1 value=2f}
C {capa.sym} 560 -20 0 0 {name=Cw_cmp m=1 value=5f}
