v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -380 100 -360 100 {lab=IBIAS}
N -360 100 -300 100 {lab=IBIAS}
N -360 100 -360 40 {lab=IBIAS}
N -360 40 -420 40 {lab=IBIAS}
N -420 40 -420 70 {lab=IBIAS}
N -500 40 -420 40 {lab=IBIAS}
N -220 -300 -200 -300 {lab=PB}
N -200 -300 -140 -300 {lab=PB}
N -200 -300 -200 -240 {lab=PB}
N -200 -240 -260 -240 {lab=PB}
N -260 -240 -260 -270 {lab=PB}
N -260 -240 -260 -150 {lab=PB}
N -260 -150 -260 70 {lab=PB}
N -100 -270 -100 -180 {lab=VBC}
N -100 -180 -100 -100 {lab=VBC}
N -100 -100 -100 -70 {lab=VBC}
N -140 -40 -160 -40 {lab=VBC}
N -160 -40 -160 -100 {lab=VBC}
N -160 -100 -100 -100 {lab=VBC}
N -100 -10 -100 40 {lab=VBX}
N -100 40 -100 55 {lab=VBX}
N -100 55 -100 70 {lab=VBX}
N -140 100 -160 100 {lab=VBX}
N -160 100 -160 40 {lab=VBX}
N -160 40 -100 40 {lab=VBX}
N -100 -180 -40 -180 {lab=VBC}
N -260 -330 -260 -400 {lab=VDD}
N -100 -330 -100 -400 {lab=VDD}
N -420 130 -420 240 {lab=VSS}
N -260 130 -260 240 {lab=VSS}
N -100 130 -100 240 {lab=VSS}
N 320 -300 340 -300 {lab=DIN}
N 340 -300 400 -300 {lab=DIN}
N 340 -300 340 -240 {lab=DIN}
N 340 -240 280 -240 {lab=DIN}
N 280 -240 280 -270 {lab=DIN}
N 280 -240 280 -200 {lab=DIN}
N 280 -200 280 70 {lab=DIN}
N 180 -200 280 -200 {lab=DIN}
N 280 -330 280 -400 {lab=VDD}
N 440 -330 440 -400 {lab=VDD}
N 280 130 280 240 {lab=VSS}
N 440 -270 440 -200 {lab=A}
N 440 -200 440 -70 {lab=A}
N 440 -10 440 30 {lab=IDAC}
N 440 30 440 70 {lab=IDAC}
N 440 130 440 240 {lab=VSS}
N 440 30 520 30 {lab=IDAC}
N 440 -200 500 -200 {lab=A}
N 500 -200 780 -200 {lab=A}
N 780 -200 860 -200 {lab=A}
N 860 -200 860 -40 {lab=A}
N 860 -40 880 -40 {lab=A}
N 500 -200 500 -240 {lab=A}
N 660 -120 660 -150 {lab=VTGT}
N 660 -150 660 -170 {lab=VTGT}
N 660 -170 580 -170 {lab=VTGT}
N 620 -120 600 -120 {lab=VCL}
N 600 -120 600 -60 {lab=VCL}
N 600 -60 660 -60 {lab=VCL}
N 660 -90 660 -60 {lab=VCL}
N 660 -60 660 -40 {lab=VCL}
N 660 -40 660 20 {lab=VCL}
N 660 20 660 70 {lab=VCL}
N 740 -40 660 -40 {lab=VCL}
N 780 -40 780 -70 {lab=A}
N 780 -70 780 -200 {lab=A}
N 780 -10 780 240 {lab=VSS}
N 660 130 660 240 {lab=VSS}
N 960 -300 980 -300 {lab=DA}
N 980 -300 980 -240 {lab=DA}
N 980 -240 920 -240 {lab=DA}
N 920 -240 920 -270 {lab=DA}
N 920 -240 920 -200 {lab=DA}
N 920 -200 920 -70 {lab=DA}
N 1160 -300 1180 -300 {lab=DV}
N 1180 -300 1180 -240 {lab=DV}
N 1180 -240 1120 -240 {lab=DV}
N 1120 -240 1120 -270 {lab=DV}
N 1120 -240 1120 -200 {lab=DV}
N 1120 -200 1120 -70 {lab=DV}
N 920 -10 920 20 {lab=DT}
N 920 20 1020 20 {lab=DT}
N 1020 20 1070 20 {lab=DT}
N 1070 20 1120 20 {lab=DT}
N 1120 20 1120 -10 {lab=DT}
N 1020 20 1020 70 {lab=DT}
N 1180 -300 1220 -300 {lab=DV}
N 1260 -270 1260 -200 {lab=DN}
N 1260 -200 1260 40 {lab=DN}
N 1260 40 1260 70 {lab=DN}
N 1300 100 1320 100 {lab=DN}
N 1320 100 1320 40 {lab=DN}
N 1320 40 1260 40 {lab=DN}
N 1320 100 1380 100 {lab=DN}
N 980 -300 980 -365 {lab=DA}
N 980 -365 1360 -365 {lab=DA}
N 1360 -365 1360 -300 {lab=DA}
N 1360 -300 1380 -300 {lab=DA}
N 1420 -270 1420 -100 {lab=S2}
N 1420 -100 1420 70 {lab=S2}
N 920 -330 920 -400 {lab=VDD}
N 1120 -330 1120 -400 {lab=VDD}
N 1260 -330 1260 -400 {lab=VDD}
N 1420 -330 1420 -400 {lab=VDD}
N 1020 130 1020 240 {lab=VSS}
N 1260 130 1260 240 {lab=VSS}
N 1420 130 1420 240 {lab=VSS}
N 1520 -300 1500 -300 {lab=S2}
N 1500 -300 1500 -100 {lab=S2}
N 1500 -100 1500 100 {lab=S2}
N 1500 100 1520 100 {lab=S2}
N 1420 -100 1460 -100 {lab=S2}
N 1460 -100 1500 -100 {lab=S2}
N 1560 -270 1560 -100 {lab=TRIP}
N 1560 -100 1560 70 {lab=TRIP}
N 1560 -330 1560 -400 {lab=VDD}
N 1560 130 1560 240 {lab=VSS}
N 1560 -100 1600 -100 {lab=TRIP}
N 1600 -100 1960 -100 {lab=TRIP}
N 1600 -100 1600 -160 {lab=TRIP}
N 1760 -300 1740 -300 {lab=CAL}
N 1740 -300 1740 100 {lab=CAL}
N 1740 100 1740 180 {lab=CAL}
N 1740 180 1690 180 {lab=CAL}
N 1740 100 1760 100 {lab=CAL}
N 1800 -270 1800 -200 {lab=CALB}
N 1800 -200 1800 -30 {lab=CALB}
N 1800 -30 1800 40 {lab=CALB}
N 1800 40 1800 70 {lab=CALB}
N 1980 -300 1960 -300 {lab=TRIP}
N 1960 -300 1960 -100 {lab=TRIP}
N 1960 -100 1960 -40 {lab=TRIP}
N 1960 -40 1980 -40 {lab=TRIP}
N 2020 -270 2020 -150 {lab=S4}
N 2020 -150 2020 -70 {lab=S4}
N 2020 -10 2020 30 {lab=S4X}
N 2020 30 2020 70 {lab=S4X}
N 1800 40 1940 40 {lab=CALB}
N 1940 40 1940 100 {lab=CALB}
N 1940 100 1980 100 {lab=CALB}
N 1800 -200 2140 -200 {lab=CALB}
N 2140 -200 2140 -300 {lab=CALB}
N 2140 -300 2160 -300 {lab=CALB}
N 2200 -270 2200 -150 {lab=S4}
N 1800 -330 1800 -400 {lab=VDD}
N 2020 -330 2020 -400 {lab=VDD}
N 2200 -330 2200 -400 {lab=VDD}
N 1800 130 1800 240 {lab=VSS}
N 2020 130 2020 240 {lab=VSS}
N 2020 -150 2200 -150 {lab=S4}
N 2200 -150 2240 -150 {lab=S4}
N 2240 -150 2280 -150 {lab=S4}
N 2300 -300 2280 -300 {lab=S4}
N 2280 -300 2280 -150 {lab=S4}
N 2280 -150 2280 100 {lab=S4}
N 2280 100 2300 100 {lab=S4}
N 2340 -270 2340 -100 {lab=TOT}
N 2340 -100 2340 70 {lab=TOT}
N 2340 -100 2420 -100 {lab=TOT}
N 2340 -330 2340 -400 {lab=VDD}
N 2340 130 2340 240 {lab=VSS}
N -500 -400 -260 -400 {lab=VDD}
N -260 -400 -100 -400 {lab=VDD}
N -100 -400 280 -400 {lab=VDD}
N 280 -400 440 -400 {lab=VDD}
N 440 -400 920 -400 {lab=VDD}
N 920 -400 1120 -400 {lab=VDD}
N 1120 -400 1260 -400 {lab=VDD}
N 1260 -400 1420 -400 {lab=VDD}
N 1420 -400 1560 -400 {lab=VDD}
N 1560 -400 1800 -400 {lab=VDD}
N 1800 -400 2020 -400 {lab=VDD}
N 2020 -400 2200 -400 {lab=VDD}
N 2200 -400 2340 -400 {lab=VDD}
N 2340 -400 2400 -400 {lab=VDD}
N -500 240 -420 240 {lab=VSS}
N -420 240 -260 240 {lab=VSS}
N -260 240 -100 240 {lab=VSS}
N -100 240 280 240 {lab=VSS}
N 280 240 440 240 {lab=VSS}
N 440 240 660 240 {lab=VSS}
N 660 240 780 240 {lab=VSS}
N 780 240 1020 240 {lab=VSS}
N 1020 240 1260 240 {lab=VSS}
N 1260 240 1420 240 {lab=VSS}
N 1420 240 1560 240 {lab=VSS}
N 1560 240 1800 240 {lab=VSS}
N 1800 240 2020 240 {lab=VSS}
N 2020 240 2340 240 {lab=VSS}
N 2340 240 2400 240 {lab=VSS}
N 920 -40 1020 -40 {lab=VSS}
N 1020 -40 1120 -40 {lab=VSS}
N -100 -40 -30 -40 {lab=VSS}
N 440 -40 510 -40 {lab=VSS}
N 2020 -40 2090 -40 {lab=VSS}
N -420 100 -420 130 {lab=VSS}
N -260 100 -260 130 {lab=VSS}
N -260 -300 -260 -330 {lab=VDD}
N -100 -300 -100 -330 {lab=VDD}
N -100 100 -100 130 {lab=VSS}
N 280 -300 280 -330 {lab=VDD}
N 440 -300 440 -330 {lab=VDD}
N 280 100 280 130 {lab=VSS}
N 440 100 440 130 {lab=VSS}
N 660 100 660 130 {lab=VSS}
N 920 -300 920 -330 {lab=VDD}
N 1120 -300 1120 -330 {lab=VDD}
N 1020 100 1020 130 {lab=VSS}
N 1260 -300 1260 -330 {lab=VDD}
N 1260 100 1260 130 {lab=VSS}
N 1420 -300 1420 -330 {lab=VDD}
N 1420 100 1420 130 {lab=VSS}
N 1560 -300 1560 -330 {lab=VDD}
N 1560 100 1560 130 {lab=VSS}
N 1800 -300 1800 -330 {lab=VDD}
N 1800 100 1800 130 {lab=VSS}
N 2020 -300 2020 -330 {lab=VDD}
N 2020 100 2020 130 {lab=VSS}
N 2200 -300 2200 -330 {lab=VDD}
N 2340 -300 2340 -330 {lab=VDD}
N 2340 100 2340 130 {lab=VSS}
T {bias} -500 -480 0 0 0.4 0.4 {}
T {input mirror pm0:pm1, din sink} 160 -480 0 0 0.4 0.4 {}
T {rest clamp} 580 -480 0 0 0.4 0.4 {}
T {driver, node a against vtgt} 860 -480 0 0 0.4 0.4 {}
T {trip, live while cal} 1480 -480 0 0 0.4 0.4 {}
T {tot low while cal} 1720 -480 0 0 0.4 0.4 {}
T {output buffer} 2260 -480 0 0 0.4 0.4 {}
T {low density, din sink
saturates at 0.2 v} -414 131 0 0 0.2 0.2 {}
T {pmos bias diode, 5 uA} -254 -269 0 0 0.2 0.2 {}
T {half of the input, 5 uA} -254 131 0 0 0.2 0.2 {}
T {7.5x input, 60 uA for
the din pole} 286 131 0 0 0.2 0.2 {}
T {balance near mid-range
over the corners} 446 131 0 0 0.2 0.2 {}
T {35 um2 for the ratio,
short for the din pole} 286 -269 0 0 0.2 0.2 {}
T {1:1 copy of pm0} 446 -269 0 0 0.2 0.2 {}
T {small drain on node a} 446 -9 0 0 0.2 0.2 {}
T {quarter of cascode
density} -94 -9 0 0 0.2 0.2 {}
T {weak inversion, idac
near 0.5 v} -94 131 0 0 0.2 0.2 {}
T {5 uA} -94 -269 0 0 0.2 0.2 {}
T {quarter of the clamp,
rest 0.12 v above vtgt} 666 -89 0 0 0.2 0.2 {}
T {0.6 uA replica current} 666 131 0 0 0.2 0.2 {}
T {own well} 786 -9 0 0 0.2 0.2 {}
T {low vt, tail saturates
at vtgt of 0.81 v} 926 -9 0 0 0.2 0.2 {}
T {2x, full tail into s2} 1426 -269 0 0 0.2 0.2 {}
T {2x} 1426 131 0 0 0.2 0.2 {}
T {2x input, 16 uA tail} 1026 131 0 0 0.2 0.2 {}
T {one device, lifts trip
fast} 1566 -269 0 0 0.2 0.2 {}
T {only holds s4 high while
cal} 2206 -269 0 0 0.2 0.2 {}
T {series pair, 2x width} 2026 -9 0 0 0.2 0.2 {}
T {50 ff and buf_4 in 0.2
ns} 2346 -269 0 0 0.2 0.2 {}
C {ipin.sym} 180 -200 0 0 {name=p1 lab=DIN}
C {opin.sym} 520 30 0 0 {name=p2 lab=IDAC}
C {opin.sym} 500 -240 0 0 {name=p3 lab=A}
C {ipin.sym} 580 -170 0 0 {name=p4 lab=VTGT}
C {ipin.sym} 1690 180 0 0 {name=p5 lab=CAL}
C {opin.sym} 2420 -100 0 0 {name=p6 lab=TOT}
C {opin.sym} 1600 -160 0 0 {name=p7 lab=TRIP}
C {ipin.sym} -500 40 0 0 {name=p8 lab=IBIAS}
C {iopin.sym} -500 -400 2 0 {name=p9 lab=VDD}
C {iopin.sym} -500 240 2 0 {name=p10 lab=VSS}
C {lab_wire.sym} -260 -150 0 0 {name=l1 sig_type=std_logic lab=PB}
C {lab_wire.sym} -100 55 0 0 {name=l2 sig_type=std_logic lab=VBX}
C {lab_pin.sym} -40 -180 0 1 {name=l3 sig_type=std_logic lab=VBC}
C {lab_wire.sym} 660 20 0 0 {name=l4 sig_type=std_logic lab=VCL}
C {lab_wire.sym} 920 -200 0 0 {name=l5 sig_type=std_logic lab=DA}
C {lab_wire.sym} 1120 -200 0 0 {name=l6 sig_type=std_logic lab=DV}
C {lab_wire.sym} 1260 -200 0 0 {name=l7 sig_type=std_logic lab=DN}
C {lab_wire.sym} 1070 20 0 0 {name=l8 sig_type=std_logic lab=DT}
C {lab_wire.sym} 1460 -100 0 0 {name=l9 sig_type=std_logic lab=S2}
C {lab_wire.sym} 2020 30 0 0 {name=l10 sig_type=std_logic lab=S4X}
C {lab_wire.sym} 1800 -30 0 0 {name=l11 sig_type=std_logic lab=CALB}
C {lab_wire.sym} 2240 -150 0 0 {name=l12 sig_type=std_logic lab=S4}
C {lab_pin.sym} 2400 -400 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 240 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -40 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -30 -40 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 -40 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2090 -40 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 100 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 400 -40 0 0 {name=l20 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 400 100 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 100 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1160 -40 0 1 {name=l23 sig_type=std_logic lab=VTGT}
C {lab_pin.sym} 980 100 0 0 {name=l24 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 1 {name=MB0 L=4 W=16 nf=4 mult=1 ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -240 -300 0 1 {name=MB1 L=2 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 100 0 0 {name=MB2 L=4 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=MS0 L=4 W=120 nf=24 mult=1 ad=17.4 pd=127 as=18.85 ps=137.5 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MS1 L=4 W=91.5 nf=14 mult=1 ad=13.27 pd=95.56 as=15.16 ps=109.2 nrd=0.003169 nrs=0.003169 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 1 {name=PM0 L=1.25 W=28 nf=4 mult=1 ad=4.06 pd=29.16 as=6.09 ps=43.74 nrd=0.01036 nrs=0.01036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=PM1 L=1.25 W=28 nf=4 mult=1 ad=4.06 pd=29.16 as=6.09 ps=43.74 nrd=0.01036 nrs=0.01036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -40 0 0 {name=MC0 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 -40 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 100 0 0 {name=MC2 L=1 W=16 nf=4 mult=1 ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -120 -300 0 0 {name=MC3 L=2 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -120 0 0 {name=MR0 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=MR1 L=8 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -40 0 0 {name=MR2 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -40 0 0 {name=MD0 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -40 0 1 {name=MD1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 -300 0 1 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -300 0 1 {name=MD3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MD4 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -300 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 100 0 1 {name=MDN0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MDN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MDT L=4 W=32 nf=8 mult=1 ad=4.64 pd=34.32 as=5.8 ps=42.9 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -300 0 0 {name=MD6 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 100 0 0 {name=MD8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -300 0 0 {name=MD14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 100 0 0 {name=MD15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MD10 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -300 0 0 {name=MD16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -40 0 0 {name=MD11 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MD17 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -300 0 0 {name=MD12 L=0.15 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2320 100 0 0 {name=MD13 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
