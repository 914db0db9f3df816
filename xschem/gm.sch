v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -2080 200 -2060 200 {lab=IBIAS}
N -2060 200 -2000 200 {lab=IBIAS}
N -2060 200 -2060 140 {lab=IBIAS}
N -2060 140 -2120 140 {lab=IBIAS}
N -2120 140 -2120 170 {lab=IBIAS}
N -2200 140 -2120 140 {lab=IBIAS}
N -1960 170 -1960 -100 {lab=VBP}
N -1960 -100 -1960 -370 {lab=VBP}
N -1960 -370 -1960 -400 {lab=VBP}
N -1920 -430 -1900 -430 {lab=VBP}
N -1900 -430 -1900 -370 {lab=VBP}
N -1900 -370 -1960 -370 {lab=VBP}
N -1960 -460 -1960 -500 {lab=VDD}
N -2120 230 -2120 540 {lab=VSS}
N -1960 230 -1960 540 {lab=VSS}
N -1900 -430 -1840 -430 {lab=VBP}
N -1800 -400 -1800 -380 {lab=BF}
N -1800 -380 -1800 -340 {lab=BF}
N -1800 -340 -1800 -310 {lab=BF}
N -1840 -280 -1860 -280 {lab=BF}
N -1860 -280 -1860 -340 {lab=BF}
N -1860 -340 -1800 -340 {lab=BF}
N -1800 -160 -1800 -150 {lab=BF_1}
N -1800 -150 -1800 -140 {lab=BF_1}
N -1800 -80 -1800 -70 {lab=BF_2}
N -1800 -70 -1800 -60 {lab=BF_2}
N -1800 0 -1800 10 {lab=BF_3}
N -1800 10 -1800 20 {lab=BF_3}
N -1800 80 -1800 90 {lab=BF_4}
N -1800 90 -1800 100 {lab=BF_4}
N -1800 160 -1800 170 {lab=BF_5}
N -1800 170 -1800 180 {lab=BF_5}
N -1800 -250 -1800 -235 {lab=BF_S}
N -1800 -235 -1800 -220 {lab=BF_S}
N -1800 240 -1800 540 {lab=VSS}
N -1800 -460 -1800 -500 {lab=VDD}
N -1500 -150 -1500 -120 {lab=CG_D}
N -1500 -120 -1500 -90 {lab=CG_D}
N -1500 70 -1500 80 {lab=CG_1}
N -1500 80 -1500 90 {lab=CG_1}
N -1500 150 -1500 160 {lab=CG_2}
N -1500 160 -1500 170 {lab=CG_2}
N -1500 230 -1500 240 {lab=CG_3}
N -1500 240 -1500 250 {lab=CG_3}
N -1500 310 -1500 320 {lab=CG_4}
N -1500 320 -1500 330 {lab=CG_4}
N -1500 390 -1500 400 {lab=CG_5}
N -1500 400 -1500 410 {lab=CG_5}
N -1500 -30 -1500 0 {lab=CG_S}
N -1500 0 -1500 10 {lab=CG_S}
N -1500 470 -1500 540 {lab=VSS}
N -1620 -260 -1560 -260 {lab=ICGM}
N -1560 -260 -1500 -260 {lab=ICGM}
N -1500 -260 -1500 -210 {lab=ICGM}
N -1560 -260 -1560 -60 {lab=ICGM}
N -1560 -60 -1540 -60 {lab=ICGM}
N -1200 -400 -1200 -380 {lab=TR_P}
N -1200 -380 -1200 -360 {lab=TR_P}
N -1200 -300 -1200 -270 {lab=TR_N}
N -1200 -270 -1200 -250 {lab=TR_N}
N -1200 -250 -1200 -230 {lab=TR_N}
N -1200 -170 -1200 -145 {lab=TR_D}
N -1200 -145 -1200 -120 {lab=TR_D}
N -1200 40 -1200 50 {lab=TR_1}
N -1200 50 -1200 60 {lab=TR_1}
N -1200 120 -1200 130 {lab=TR_2}
N -1200 130 -1200 140 {lab=TR_2}
N -1200 200 -1200 210 {lab=TR_3}
N -1200 210 -1200 220 {lab=TR_3}
N -1200 280 -1200 290 {lab=TR_4}
N -1200 290 -1200 300 {lab=TR_4}
N -1200 360 -1200 370 {lab=TR_5}
N -1200 370 -1200 380 {lab=TR_5}
N -1200 -60 -1200 -40 {lab=TR_S}
N -1200 -40 -1200 -20 {lab=TR_S}
N -1200 440 -1200 540 {lab=VSS}
N -1200 -270 -1260 -270 {lab=TR_N}
N -1260 -270 -1260 -430 {lab=TR_N}
N -1260 -430 -1240 -430 {lab=TR_N}
N -1200 -460 -1200 -500 {lab=VDD}
N -1000 -350 -1000 -325 {lab=FG}
N -1000 -325 -1000 -300 {lab=FG}
N -1000 -300 -980 -300 {lab=FG}
N -1000 -130 -1000 -105 {lab=SG}
N -1000 -105 -1000 -80 {lab=SG}
N -1000 -80 -980 -80 {lab=SG}
N -640 -400 -640 -385 {lab=CLG}
N -640 -385 -640 -370 {lab=CLG}
N -640 -370 -640 -340 {lab=CLG}
N -640 -340 -640 -310 {lab=CLG}
N -680 -280 -700 -280 {lab=CLG}
N -700 -280 -700 -340 {lab=CLG}
N -700 -340 -640 -340 {lab=CLG}
N -700 -280 -700 -120 {lab=CLG}
N -700 -120 -680 -120 {lab=CLG}
N -640 -370 -460 -370 {lab=CLG}
N -460 -370 -460 -160 {lab=CLG}
N -460 -160 -360 -160 {lab=CLG}
N -640 -460 -640 -500 {lab=VDD}
N -520 -130 -320 -130 {lab=INP}
N -320 -130 -140 -130 {lab=INP}
N -140 -130 220 -130 {lab=INP}
N -520 -50 -40 -50 {lab=INN}
N -40 -50 120 -50 {lab=INN}
N 120 -50 440 -50 {lab=INN}
N 440 -50 440 -130 {lab=INN}
N 440 -130 460 -130 {lab=INN}
N -320 -190 -320 -500 {lab=VDD}
N -140 -190 -140 -500 {lab=VDD}
N 260 -410 260 -395 {lab=T1}
N 260 -395 260 -380 {lab=T1}
N 500 -410 500 -395 {lab=T2}
N 500 -395 500 -380 {lab=T2}
N 260 -320 260 -290 {lab=S1}
N 260 -290 260 -240 {lab=S1}
N 260 -240 260 -190 {lab=S1}
N 260 -190 260 -160 {lab=S1}
N 500 -320 500 -290 {lab=S2}
N 500 -290 500 -240 {lab=S2}
N 500 -240 500 -190 {lab=S2}
N 500 -190 500 -160 {lab=S2}
N 260 -290 350 -290 {lab=S1}
N 260 -190 350 -190 {lab=S1}
N 410 -290 500 -290 {lab=S2}
N 410 -190 500 -190 {lab=S2}
N 260 -240 350 -240 {lab=S1}
N 410 -240 500 -240 {lab=S2}
N 260 -320 160 -320 {lab=S1}
N 500 -320 600 -320 {lab=S2}
N 260 -470 260 -500 {lab=VDD}
N 500 -470 500 -500 {lab=VDD}
N 860 330 860 340 {lab=NF2_1}
N 860 340 860 350 {lab=NF2_1}
N 860 410 860 420 {lab=NF2_2}
N 860 420 860 430 {lab=NF2_2}
N 860 490 860 540 {lab=VSS}
N 500 -100 500 120 {lab=F2}
N 500 120 580 120 {lab=F2}
N 580 120 680 120 {lab=F2}
N 680 120 720 120 {lab=F2}
N 720 120 860 120 {lab=F2}
N 860 120 960 120 {lab=F2}
N 960 120 960 200 {lab=F2}
N 960 200 980 200 {lab=F2}
N 720 70 720 120 {lab=F2}
N 720 120 720 170 {lab=F2}
N 860 120 860 170 {lab=F2}
N 720 230 720 245 {lab=N2}
N 720 245 720 250 {lab=N2}
N 720 250 720 270 {lab=N2}
N 720 250 580 250 {lab=N2}
N 580 250 580 270 {lab=N2}
N 860 230 860 250 {lab=NF2}
N 860 250 860 270 {lab=NF2}
N 720 330 720 540 {lab=VSS}
N 580 330 580 540 {lab=VSS}
N 1020 70 1020 100 {lab=BST2}
N 1020 100 1020 140 {lab=BST2}
N 1020 140 1020 170 {lab=BST2}
N 1020 100 780 100 {lab=BST2}
N 780 100 780 40 {lab=BST2}
N 780 40 760 40 {lab=BST2}
N 720 10 720 -40 {lab=OUT}
N 720 -40 1120 -40 {lab=OUT}
N 1120 -40 1180 -40 {lab=OUT}
N 1020 70 1100 70 {lab=BST2}
N 1020 10 1020 -500 {lab=VDD}
N 1020 230 1020 540 {lab=VSS}
N -100 330 -100 340 {lab=NF1_1}
N -100 340 -100 350 {lab=NF1_1}
N -100 410 -100 420 {lab=NF1_2}
N -100 420 -100 430 {lab=NF1_2}
N -100 490 -100 540 {lab=VSS}
N 260 -100 260 120 {lab=F1}
N 260 120 180 120 {lab=F1}
N 180 120 120 120 {lab=F1}
N 120 120 40 120 {lab=F1}
N 40 120 -100 120 {lab=F1}
N -100 120 -200 120 {lab=F1}
N -200 120 -200 200 {lab=F1}
N -200 200 -220 200 {lab=F1}
N 40 70 40 120 {lab=F1}
N 40 120 40 170 {lab=F1}
N -100 120 -100 170 {lab=F1}
N 40 230 40 245 {lab=N1}
N 40 245 40 250 {lab=N1}
N 40 250 40 270 {lab=N1}
N 40 250 180 250 {lab=N1}
N 180 250 180 270 {lab=N1}
N -100 230 -100 250 {lab=NF1}
N -100 250 -100 270 {lab=NF1}
N 40 330 40 540 {lab=VSS}
N 180 330 180 540 {lab=VSS}
N -260 70 -260 100 {lab=BST1}
N -260 100 -260 140 {lab=BST1}
N -260 140 -260 170 {lab=BST1}
N -260 100 -20 100 {lab=BST1}
N -20 100 -20 40 {lab=BST1}
N -20 40 0 40 {lab=BST1}
N -260 230 -260 540 {lab=VSS}
N -2200 -500 -2080 -500 {lab=VDD}
N -2080 -500 -1960 -500 {lab=VDD}
N -1960 -500 -1800 -500 {lab=VDD}
N -1800 -500 -1200 -500 {lab=VDD}
N -1200 -500 -640 -500 {lab=VDD}
N -640 -500 -320 -500 {lab=VDD}
N -320 -500 -140 -500 {lab=VDD}
N -140 -500 260 -500 {lab=VDD}
N 260 -500 500 -500 {lab=VDD}
N 500 -500 1020 -500 {lab=VDD}
N 1020 -500 1180 -500 {lab=VDD}
N -2200 540 -2120 540 {lab=VSS}
N -2120 540 -2040 540 {lab=VSS}
N -2040 540 -1960 540 {lab=VSS}
N -1960 540 -1800 540 {lab=VSS}
N -1800 540 -1500 540 {lab=VSS}
N -1500 540 -1200 540 {lab=VSS}
N -1200 540 -260 540 {lab=VSS}
N -260 540 -100 540 {lab=VSS}
N -100 540 40 540 {lab=VSS}
N 40 540 180 540 {lab=VSS}
N 180 540 580 540 {lab=VSS}
N 580 540 720 540 {lab=VSS}
N 720 540 860 540 {lab=VSS}
N 860 540 1020 540 {lab=VSS}
N 1020 540 1180 540 {lab=VSS}
N -640 -150 -640 -120 {lab=VSS}
N -640 -120 -640 -90 {lab=VSS}
N -940 -330 -940 -300 {lab=VSS}
N -940 -300 -940 -270 {lab=VSS}
N -940 -110 -940 -80 {lab=VSS}
N -940 -80 -940 -50 {lab=VSS}
N -2040 370 -2040 400 {lab=VSS}
N -2040 400 -2040 430 {lab=VSS}
N -2040 430 -2040 540 {lab=VSS}
N -2080 -270 -2080 -300 {lab=VDD}
N -2080 -300 -2080 -330 {lab=VDD}
N -2080 -330 -2080 -500 {lab=VDD}
N -1800 -280 -1730 -280 {lab=VSS}
N -1500 -180 -1570 -180 {lab=VSS}
N -1500 -60 -1430 -60 {lab=VSS}
N -1200 -90 -1130 -90 {lab=VSS}
N 260 -350 330 -350 {lab=VDD}
N 500 -350 570 -350 {lab=VDD}
N 720 40 650 40 {lab=VSS}
N 40 40 110 40 {lab=VSS}
N -2120 200 -2120 230 {lab=VSS}
N -1960 200 -1960 230 {lab=VSS}
N -1960 -430 -1960 -460 {lab=VDD}
N -1800 -430 -1800 -460 {lab=VDD}
N -1200 -430 -1200 -460 {lab=VDD}
N -640 -430 -640 -460 {lab=VDD}
N -640 -280 -640 -250 {lab=VSS}
N 260 -440 260 -470 {lab=VDD}
N 260 -130 260 -160 {lab=S1}
N 500 -440 500 -470 {lab=VDD}
N 500 -130 500 -160 {lab=S2}
N 1020 200 1020 230 {lab=VSS}
N 1020 40 1020 10 {lab=VDD}
N -260 200 -260 230 {lab=VSS}
N -260 40 -260 10 {lab=VDD}
N -360 100 -260 100 {lab=BST1}
N -400 70 -400 100 {lab=VSS}
N -400 100 -400 130 {lab=VSS}
N 1100 70 1200 70 {lab=BST2}
N 1200 70 1200 100 {lab=BST2}
N 1200 100 1240 100 {lab=BST2}
N 1280 70 1280 100 {lab=VSS}
N 1280 100 1280 130 {lab=VSS}
T {cascode gate
biases} -2200 -640 0 0 0.4 0.4 {}
T {fold current
reference} -1860 -640 0 0 0.4 0.4 {}
T {constant-gm reference,
wide-swing, degenerated
like the sinks} -1620 -640 0 0 0.4 0.4 {}
T {tail reference} -1300 -640 0 0 0.4 0.4 {}
T {bias noise
filters} -1060 -640 0 0 0.4 0.4 {}
T {clamp gate} -720 -640 0 0 0.4 0.4 {}
T {input clamps} -400 -640 0 0 0.4 0.4 {}
T {tails, 12 units,
pair and degeneration} 180 -640 0 0 0.4 0.4 {}
T {folding sinks, a 12-unit copy of the tail and the fold current from ibias} -320 620 0 0 0.4 0.4 {}
T {output cascode and its
dummy, gain-boosted} 580 -640 0 0 0.4 0.4 {}
T {source follower, 300
times the replica} -314 -129 0 0 0.2 0.2 {}
T {small, positive
overshoot only} -134 -129 0 0 0.2 0.2 {}
T {matches inp capacitance
and leakage} -34 -49 0 0 0.2 0.2 {}
T {matches inp capacitance
and leakage} 126 -49 0 0 0.2 0.2 {}
T {two vbp units, 17 ua at
tt} -634 -399 0 0 0.2 0.2 {}
T {the clamp's density near
6 ma} -634 -249 0 0 0.2 0.2 {}
T {holds the gate while the
clamp conducts} -634 -89 0 0 0.2 0.2 {}
T {large overdrive for the
cascodes of the
references} -2114 231 0 0 0.2 0.2 {}
T {copy of the ibias diode} -1954 231 0 0 0.2 0.2 {}
T {leaves tails about 0.3 v} -1954 -399 0 0 0.2 0.2 {}
T {holds the cascode gates
against out} -2034 431 0 0 0.2 0.2 {}
T {copy of the vbp diode,
ibias} -1794 -399 0 0 0.2 0.2 {}
T {fold current unit} -1794 -249 0 0 0.2 0.2 {}
T {six units, twice the
fold sinks'} -1794 -159 0 0 0.2 0.2 {}
T {100 kohm, with
mff a 1 mhz
corner} -935 -408 0 0 0.2 0.2 {}
T {sink unit} -1494 -29 0 0 0.2 0.2 {}
T {six units, 12 times the
sink's} -1494 71 0 0 0.2 0.2 {}
T {100 kohm, with
the sink gates
and mcsg a 200
khz corner} -935 -188 0 0 0.2 0.2 {}
T {50 kohm, with
the tail gates a
150 khz corner} -935 52 0 0 0.2 0.2 {}
T {gate area the short
sinks no longer give sg} -934 -49 0 0 0.2 0.2 {}
T {20 ua into the tail
reference} -1194 -59 0 0 0.2 0.2 {}
T {tail unit, low vt leaves
the reference headroom
at ss} -1194 -399 0 0 0.2 0.2 {}
T {12 icgm units, 200 ua at
tt} 266 -409 0 0 0.2 0.2 {}
T {isolates the tail from
the source node} 266 -319 0 0 0.2 0.2 {}
T {12 icgm units, 200 ua at
tt} 506 -409 0 0 0.2 0.2 {}
T {isolates the tail from
the source node} 506 -319 0 0 0.2 0.2 {}
T {27 times the diode of
the constant-gm cell,
holds the 1 pe gain that
the l 4 um sinks gave} 266 -99 0 0 0.2 0.2 {}
T {27 times the diode of
the constant-gm cell,
holds the 1 pe gain that
the l 4 um sinks gave} 506 -99 0 0 0.2 0.2 {}
T {three unit segments in
parallel, below 2/gm} 515 -228 0 0 0.2 0.2 {}
T {12 icgm units, short
enough that the
degeneration holds
across the band} 46 231 0 0 0.2 0.2 {}
T {12 icgm units, short
enough that the
degeneration holds
across the band} 726 231 0 0 0.2 0.2 {}
T {two fold units,
degenerated for noise} -94 231 0 0 0.2 0.2 {}
T {two fold units,
degenerated for noise} 866 231 0 0 0.2 0.2 {}
T {matches the output
cascode} 46 71 0 0 0.2 0.2 {}
T {weak inversion, short so the
fold pole clears the booster} 726 71 0 0 0.2 0.2 {}
T {holds f1 like f2} -254 231 0 0 0.2 0.2 {}
T {sets the fold near 0.5 v} 1026 231 0 0 0.2 0.2 {}
T {tail unit, 8 ua at tt at
low vsd} -254 71 0 0 0.2 0.2 {}
T {tail unit, 8 ua at tt at
low vsd} 1026 71 0 0 0.2 0.2 {}
T {80 ff, slows the
booster below the
fold pole} -560 131 0 0 0.2 0.2 {}
T {60 ff, slows the
booster below the
fold pole} 1306 131 0 0 0.2 0.2 {}
C {ipin.sym} -520 -130 0 0 {name=p1 lab=INP}
C {ipin.sym} -520 -50 0 0 {name=p2 lab=INN}
C {opin.sym} 1180 -40 0 0 {name=p3 lab=OUT}
C {ipin.sym} -2200 140 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -1620 -260 0 0 {name=p5 lab=ICGM}
C {iopin.sym} -2200 -500 2 0 {name=p6 lab=VDD}
C {iopin.sym} -2200 540 2 0 {name=p7 lab=VSS}
C {lab_wire.sym} -1960 -100 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_wire.sym} -1800 -150 0 0 {name=l2 sig_type=std_logic lab=BF_1}
C {lab_wire.sym} -1800 -70 0 0 {name=l3 sig_type=std_logic lab=BF_2}
C {lab_wire.sym} -1800 10 0 0 {name=l4 sig_type=std_logic lab=BF_3}
C {lab_wire.sym} -1800 90 0 0 {name=l5 sig_type=std_logic lab=BF_4}
C {lab_wire.sym} -1800 170 0 0 {name=l6 sig_type=std_logic lab=BF_5}
C {lab_wire.sym} -1800 -235 0 0 {name=l7 sig_type=std_logic lab=BF_S}
C {lab_wire.sym} -1800 -380 0 0 {name=l8 sig_type=std_logic lab=BF}
C {lab_wire.sym} -1500 -120 0 0 {name=l9 sig_type=std_logic lab=CG_D}
C {lab_wire.sym} -1500 80 0 0 {name=l10 sig_type=std_logic lab=CG_1}
C {lab_wire.sym} -1500 160 0 0 {name=l11 sig_type=std_logic lab=CG_2}
C {lab_wire.sym} -1500 240 0 0 {name=l12 sig_type=std_logic lab=CG_3}
C {lab_wire.sym} -1500 320 0 0 {name=l13 sig_type=std_logic lab=CG_4}
C {lab_wire.sym} -1500 400 0 0 {name=l14 sig_type=std_logic lab=CG_5}
C {lab_wire.sym} -1500 0 0 0 {name=l15 sig_type=std_logic lab=CG_S}
C {lab_wire.sym} -1200 -380 0 0 {name=l16 sig_type=std_logic lab=TR_P}
C {lab_wire.sym} -1200 -145 0 0 {name=l17 sig_type=std_logic lab=TR_D}
C {lab_wire.sym} -1200 50 0 0 {name=l18 sig_type=std_logic lab=TR_1}
C {lab_wire.sym} -1200 130 0 0 {name=l19 sig_type=std_logic lab=TR_2}
C {lab_wire.sym} -1200 210 0 0 {name=l20 sig_type=std_logic lab=TR_3}
C {lab_wire.sym} -1200 290 0 0 {name=l21 sig_type=std_logic lab=TR_4}
C {lab_wire.sym} -1200 370 0 0 {name=l22 sig_type=std_logic lab=TR_5}
C {lab_wire.sym} -1200 -40 0 0 {name=l23 sig_type=std_logic lab=TR_S}
C {lab_wire.sym} -1200 -250 0 0 {name=l24 sig_type=std_logic lab=TR_N}
C {lab_pin.sym} -1000 -410 1 0 {name=l25 sig_type=std_logic lab=BF}
C {lab_wire.sym} -1000 -325 0 0 {name=l26 sig_type=std_logic lab=FG}
C {lab_pin.sym} -1000 -190 1 0 {name=l27 sig_type=std_logic lab=ICGM}
C {lab_wire.sym} -1000 -105 0 0 {name=l28 sig_type=std_logic lab=SG}
C {lab_pin.sym} -1000 50 1 0 {name=l29 sig_type=std_logic lab=TR_N}
C {lab_pin.sym} -1000 110 3 0 {name=l30 sig_type=std_logic lab=TG}
C {lab_wire.sym} -640 -385 0 0 {name=l31 sig_type=std_logic lab=CLG}
C {lab_pin.sym} -40 -110 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -110 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 260 -395 0 0 {name=l34 sig_type=std_logic lab=T1}
C {lab_wire.sym} 500 -395 0 0 {name=l35 sig_type=std_logic lab=T2}
C {lab_wire.sym} 260 -240 0 0 {name=l36 sig_type=std_logic lab=S1}
C {lab_wire.sym} 500 -240 0 0 {name=l37 sig_type=std_logic lab=S2}
C {lab_wire.sym} 860 340 0 0 {name=l38 sig_type=std_logic lab=NF2_1}
C {lab_wire.sym} 860 420 0 0 {name=l39 sig_type=std_logic lab=NF2_2}
C {lab_wire.sym} 720 245 0 0 {name=l40 sig_type=std_logic lab=N2}
C {lab_wire.sym} 860 250 0 0 {name=l41 sig_type=std_logic lab=NF2}
C {lab_wire.sym} 1020 140 0 0 {name=l42 sig_type=std_logic lab=BST2}
C {lab_wire.sym} 680 120 0 0 {name=l43 sig_type=std_logic lab=F2}
C {lab_wire.sym} -100 340 0 0 {name=l44 sig_type=std_logic lab=NF1_1}
C {lab_wire.sym} -100 420 0 0 {name=l45 sig_type=std_logic lab=NF1_2}
C {lab_wire.sym} 40 245 0 0 {name=l46 sig_type=std_logic lab=N1}
C {lab_wire.sym} -100 250 0 0 {name=l47 sig_type=std_logic lab=NF1}
C {lab_wire.sym} -260 140 0 0 {name=l48 sig_type=std_logic lab=BST1}
C {lab_pin.sym} 40 10 1 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 10 1 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 120 120 0 0 {name=l51 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1180 -500 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 540 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -640 -90 3 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -940 -270 3 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -940 -50 3 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1730 -280 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1570 -180 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1430 -60 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1130 -90 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 330 -350 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 -350 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 40 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 110 40 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -640 -250 3 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -2080 400 0 0 {name=l66 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -2120 -300 0 0 {name=l67 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -1780 -190 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1780 -110 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1780 -30 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1780 50 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1780 130 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1780 210 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1460 -180 0 1 {name=l74 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -1480 40 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1480 120 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1480 200 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1480 280 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1480 360 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1480 440 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1160 -330 0 1 {name=l81 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -1200 -330 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1240 -200 0 0 {name=l83 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -1200 -200 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1240 -90 0 0 {name=l85 sig_type=std_logic lab=SG}
C {lab_pin.sym} -1180 10 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 90 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 170 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 250 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 330 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 410 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -380 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -160 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 80 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 -430 0 0 {name=l95 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -320 -160 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -160 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -160 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -80 0 0 {name=l99 sig_type=std_logic lab=CLG}
C {lab_pin.sym} -40 -80 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -80 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -80 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -440 0 0 {name=l103 sig_type=std_logic lab=TG}
C {lab_pin.sym} 220 -350 0 0 {name=l104 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 460 -440 0 0 {name=l105 sig_type=std_logic lab=TG}
C {lab_pin.sym} 460 -350 0 0 {name=l106 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 -310 1 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -210 1 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -260 1 0 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -260 3 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -260 3 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 200 0 0 {name=l111 sig_type=std_logic lab=SG}
C {lab_pin.sym} 720 200 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l113 sig_type=std_logic lab=FG}
C {lab_pin.sym} 860 200 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 40 0 0 {name=l115 sig_type=std_logic lab=TG}
C {lab_pin.sym} 740 300 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 300 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 300 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 380 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 460 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 20 3 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 180 3 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 130 3 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 200 0 1 {name=l124 sig_type=std_logic lab=SG}
C {lab_pin.sym} 40 200 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 200 0 1 {name=l126 sig_type=std_logic lab=FG}
C {lab_pin.sym} -100 200 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 40 0 1 {name=l128 sig_type=std_logic lab=TG}
C {lab_pin.sym} 60 300 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 300 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 300 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 380 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 460 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 180 3 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -340 -160 0 0 {name=Mclamp_pl L=0.15 W=300 nf=20 mult=1 ad=43.5 pd=305.8 as=47.85 ps=336.4 nrd=0.0009667 nrs=0.0009667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -160 -160 2 1 {name=Mclamp_ph L=0.15 W=10 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -60 -80 0 0 {name=Mclamp_nl L=0.15 W=300 nf=20 mult=1 ad=43.5 pd=305.8 as=47.85 ps=336.4 nrd=0.0009667 nrs=0.0009667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -80 2 1 {name=Mclamp_nh L=0.15 W=10 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -660 -430 0 0 {name=Mclamp_p L=2 W=3.6 nf=2 mult=1 ad=0.522 pd=4.18 as=1.044 ps=8.36 nrd=0.08056 nrs=0.08056 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -660 -280 0 0 {name=Mclamp_r L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -660 -120 0 0 {name=Mclamp_c L=10 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2100 200 0 1 {name=Mbn L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1980 200 0 0 {name=Mbp_ref L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1940 -430 0 1 {name=Mbp L=2 W=1.8 nf=1 mult=1 ad=0.522 pd=4.18 as=0.522 ps=4.18 nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2060 400 0 0 {name=Mdc_bn L=10 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2100 -300 0 0 {name=Mdc_bp L=10 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1820 -430 0 0 {name=Mfp L=2 W=1.8 nf=1 mult=1 ad=0.522 pd=4.18 as=0.522 ps=4.18 nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1820 -280 0 0 {name=Mbf L=4 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1800 -190 2 0 {name=Rbf1 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1800 -110 2 0 {name=Rbf2 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1800 -30 2 0 {name=Rbf3 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1800 50 2 0 {name=Rbf4 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1800 130 2 0 {name=Rbf5 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1800 210 2 0 {name=Rbf6 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1000 -380 2 0 {name=Rff W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -960 -300 0 0 {name=Mff L=10 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1480 -180 0 1 {name=Mcg_c L=0.5 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1520 -60 0 0 {name=Mcg L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1500 40 2 0 {name=Rcg1 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1500 120 2 0 {name=Rcg2 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1500 200 2 0 {name=Rcg3 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1500 280 2 0 {name=Rcg4 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1500 360 2 0 {name=Rcg5 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1500 440 2 0 {name=Rcg6 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1000 -160 2 0 {name=Rsg W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1000 80 2 0 {name=Rtg W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -960 -80 0 0 {name=Mcsg L=10 W=80 nf=4 mult=1 ad=11.6 pd=81.16 as=17.4 ps=121.74 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1220 -200 0 0 {name=Mtr_nc L=0.5 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1220 -90 0 0 {name=Mtr_n L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1200 10 2 0 {name=Rtr1 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1200 90 2 0 {name=Rtr2 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1200 170 2 0 {name=Rtr3 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1200 250 2 0 {name=Rtr4 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1200 330 2 0 {name=Rtr5 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1200 410 2 0 {name=Rtr6 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1180 -330 0 1 {name=Mtr_pc L=0.5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1220 -430 0 0 {name=Mtr_p L=4 W=40 nf=4 mult=1 ad=5.8 pd=41.16 as=8.7 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -440 0 0 {name=Mt1 L=4 W=480 nf=48 mult=1 ad=69.6 pd=493.9 as=72.5 ps=514.5 nrd=0.0006042 nrs=0.0006042 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -350 0 0 {name=Mt1c L=0.5 W=120 nf=12 mult=1 ad=17.4 pd=123.5 as=20.3 ps=144.1 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -440 0 0 {name=Mt2 L=4 W=480 nf=48 mult=1 ad=69.6 pd=493.9 as=72.5 ps=514.5 nrd=0.0006042 nrs=0.0006042 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -350 0 0 {name=Mt2c L=0.5 W=120 nf=12 mult=1 ad=17.4 pd=123.5 as=20.3 ps=144.1 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -130 0 0 {name=Mp1 L=0.35 W=216 nf=12 mult=1 ad=31.32 pd=219.48 as=36.54 ps=256.06 nrd=0.001343 nrs=0.001343 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -130 0 0 {name=Mp2 L=0.35 W=216 nf=12 mult=1 ad=31.32 pd=219.48 as=36.54 ps=256.06 nrd=0.001343 nrs=0.001343 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 380 -290 1 0 {name=Rda W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 -190 1 0 {name=Rdb W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 -240 1 0 {name=Rdc W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 60 200 0 1 {name=Ms1 L=2 W=96 nf=12 mult=1 ad=13.92 pd=99.48 as=16.24 ps=116.06 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 40 300 2 0 {name=Rs1a W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 180 300 2 0 {name=Rs1b W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=Ms2 L=2 W=96 nf=12 mult=1 ad=13.92 pd=99.48 as=16.24 ps=116.06 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 720 300 2 0 {name=Rs2a W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 580 300 2 0 {name=Rs2b W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -80 200 0 1 {name=Msf1 L=4 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -100 300 2 0 {name=Rsf1a W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -100 380 2 0 {name=Rsf1b W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -100 460 2 0 {name=Rsf1c W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=Msf2 L=4 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 860 300 2 0 {name=Rsf2a W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 860 380 2 0 {name=Rsf2b W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 860 460 2 0 {name=Rsf2c W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 20 40 0 0 {name=Mc1 L=0.25 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 40 0 1 {name=Mc2 L=0.25 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 200 0 1 {name=Ma1 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=Ma2 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 40 0 1 {name=Mal1 L=4 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 40 0 0 {name=Mal2 L=4 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {capa.sym} 160 -290 0 0 {name=Cw_s1 m=1 value=20f}
C {capa.sym} 600 -290 0 0 {name=Cw_s2 m=1 value=20f}
C {capa.sym} 180 150 0 0 {name=Cw_f1 m=1 value=15f}
C {capa.sym} 580 150 0 0 {name=Cw_f2 m=1 value=15f}
C {capa.sym} 1100 100 0 0 {name=Cw_bst2 m=1 value=5f}
C {capa.sym} 1120 -10 0 0 {name=Cw_out m=1 value=10f}
C {sky130_fd_pr/nfet_01v8.sym} -380 100 0 1 {name=Mcb1 L=2.6 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 100 0 0 {name=Mcb2 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 130 3 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 130 3 0 {name=l201 sig_type=std_logic lab=VSS}
