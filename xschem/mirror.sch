v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1580 40 -1520 40 {lab=IBIAS}
N -1520 40 -1460 40 {lab=IBIAS}
N -1460 40 -1460 70 {lab=IBIAS}
N -1520 40 -1520 230 {lab=IBIAS}
N -1520 230 -1500 230 {lab=IBIAS}
N -1460 130 -1460 165 {lab=REF_S}
N -1460 165 -1460 200 {lab=REF_S}
N -1460 260 -1460 500 {lab=VSS}
N -1300 200 -1300 -100 {lab=VPB}
N -1300 -100 -1300 -340 {lab=VPB}
N -1300 -340 -1300 -370 {lab=VPB}
N -1260 -400 -1240 -400 {lab=VPB}
N -1240 -400 -1240 -340 {lab=VPB}
N -1240 -340 -1300 -340 {lab=VPB}
N -1240 -400 -1200 -400 {lab=VPB}
N -1160 -370 -1160 -100 {lab=VBNC}
N -1160 -100 -1160 170 {lab=VBNC}
N -1160 170 -1160 200 {lab=VBNC}
N -1200 230 -1220 230 {lab=VBNC}
N -1220 230 -1220 170 {lab=VBNC}
N -1220 170 -1160 170 {lab=VBNC}
N -1040 -370 -1040 -100 {lab=VTN}
N -1040 -100 -1040 170 {lab=VTN}
N -1040 170 -1040 200 {lab=VTN}
N -1080 230 -1100 230 {lab=VTN}
N -1100 230 -1100 170 {lab=VTN}
N -1100 170 -1040 170 {lab=VTN}
N -900 200 -900 -100 {lab=VBPC}
N -900 -100 -900 -250 {lab=VBPC}
N -900 -250 -900 -340 {lab=VBPC}
N -900 -340 -900 -370 {lab=VBPC}
N -860 -400 -840 -400 {lab=VBPC}
N -840 -400 -840 -340 {lab=VBPC}
N -840 -340 -900 -340 {lab=VBPC}
N -1300 -430 -1300 -500 {lab=VDD}
N -1160 -430 -1160 -500 {lab=VDD}
N -1040 -430 -1040 -500 {lab=VDD}
N -900 -430 -900 -500 {lab=VDD}
N -1300 260 -1300 500 {lab=VSS}
N -1160 260 -1160 360 {lab=VSS}
N -1160 360 -1160 390 {lab=VSS}
N -1160 390 -1160 420 {lab=VSS}
N -1160 420 -1160 500 {lab=VSS}
N -1040 260 -1040 500 {lab=VSS}
N -900 260 -900 500 {lab=VSS}
N -1220 230 -1220 390 {lab=VBNC}
N -1220 390 -1200 390 {lab=VBNC}
N -900 -250 -800 -250 {lab=VBPC}
N -20 -350 60 -350 {lab=X2}
N -600 -240 -500 -240 {lab=IN}
N -500 -240 -400 -240 {lab=IN}
N -400 -240 -280 -240 {lab=IN}
N -280 -240 -160 -240 {lab=IN}
N -160 -240 -160 -400 {lab=IN}
N -240 -400 -160 -400 {lab=IN}
N -160 -400 -60 -400 {lab=IN}
N -280 -370 -280 -360 {lab=X1}
N -280 -360 -280 -350 {lab=X1}
N -280 -350 -280 -330 {lab=X1}
N -20 -370 -20 -360 {lab=X2}
N -20 -360 -20 -350 {lab=X2}
N -20 -350 -20 -330 {lab=X2}
N -280 -270 -280 -240 {lab=IN}
N -280 -240 -280 -130 {lab=IN}
N -400 -370 -400 -240 {lab=IN}
N -280 -70 -280 -45 {lab=TRIM_S}
N -280 -45 -280 -20 {lab=TRIM_S}
N -280 40 -280 500 {lab=VSS}
N -400 -430 -400 -500 {lab=VDD}
N -280 -430 -280 -500 {lab=VDD}
N -20 -430 -20 -500 {lab=VDD}
N -20 -270 -20 -150 {lab=MOUT}
N -20 -150 -20 -70 {lab=MOUT}
N -20 -10 -20 20 {lab=SK_D}
N -20 20 -20 50 {lab=SK_D}
N -120 140 -120 80 {lab=SKG}
N -120 80 -100 80 {lab=SKG}
N -100 80 -60 80 {lab=SKG}
N -20 110 -20 500 {lab=VSS}
N 80 -180 80 -150 {lab=MOUT}
N 80 -240 80 -280 {lab=DOUT}
N 180 -180 180 -150 {lab=MOUT}
N 180 -240 180 -280 {lab=DOUT}
N 280 -180 280 -150 {lab=MOUT}
N 280 -240 280 -280 {lab=DOUT}
N 380 -180 380 -150 {lab=MOUT}
N 380 -240 380 -280 {lab=DOUT}
N 480 -180 480 -150 {lab=MOUT}
N 480 -240 480 -280 {lab=DOUT}
N 580 -180 580 -150 {lab=MOUT}
N 580 -240 580 -280 {lab=DOUT}
N 80 -280 180 -280 {lab=DOUT}
N 180 -280 280 -280 {lab=DOUT}
N 280 -280 380 -280 {lab=DOUT}
N 380 -280 480 -280 {lab=DOUT}
N 480 -280 580 -280 {lab=DOUT}
N 580 -280 1140 -280 {lab=DOUT}
N -20 -150 80 -150 {lab=MOUT}
N 80 -150 180 -150 {lab=MOUT}
N 180 -150 280 -150 {lab=MOUT}
N 280 -150 380 -150 {lab=MOUT}
N 380 -150 480 -150 {lab=MOUT}
N 480 -150 520 -150 {lab=MOUT}
N 520 -150 580 -150 {lab=MOUT}
N 580 -150 760 -150 {lab=MOUT}
N 760 -150 880 -150 {lab=MOUT}
N 880 -150 1040 -150 {lab=MOUT}
N 1040 -150 1140 -150 {lab=MOUT}
N 160 30 160 60 {lab=VTRIM}
N 160 60 160 120 {lab=VTRIM}
N 300 30 300 60 {lab=VTRIM_N}
N 300 60 300 90 {lab=VTRIM_N}
N 300 90 300 120 {lab=VTRIM_N}
N 260 150 240 150 {lab=VTRIM_N}
N 240 150 240 90 {lab=VTRIM_N}
N 240 90 300 90 {lab=VTRIM_N}
N 200 150 240 150 {lab=VTRIM_N}
N 340 0 400 0 {lab=OB}
N 400 0 420 0 {lab=OB}
N 400 0 400 60 {lab=OB}
N 400 60 460 60 {lab=OB}
N 460 60 460 30 {lab=OB}
N 460 60 460 90 {lab=OB}
N 460 90 460 120 {lab=OB}
N 600 0 580 0 {lab=OA}
N 580 0 580 60 {lab=OA}
N 580 60 640 60 {lab=OA}
N 640 60 640 30 {lab=OA}
N 640 60 640 90 {lab=OA}
N 640 90 640 120 {lab=OA}
N 580 0 580 -100 {lab=OA}
N 580 -100 220 -100 {lab=OA}
N 220 -100 220 0 {lab=OA}
N 220 0 200 0 {lab=OA}
N 520 -150 520 150 {lab=MOUT}
N 520 150 500 150 {lab=MOUT}
N 460 180 460 200 {lab=OT}
N 460 200 550 200 {lab=OT}
N 550 200 600 200 {lab=OT}
N 600 200 640 200 {lab=OT}
N 640 200 640 180 {lab=OT}
N 550 220 550 200 {lab=OT}
N 550 280 550 290 {lab=OT_M}
N 550 290 550 300 {lab=OT_M}
N 550 360 550 370 {lab=OT_N}
N 550 370 550 380 {lab=OT_N}
N 510 250 490 250 {lab=VTN}
N 490 250 490 330 {lab=VTN}
N 490 330 490 410 {lab=VTN}
N 490 410 510 410 {lab=VTN}
N 490 330 510 330 {lab=VTN}
N 160 180 160 500 {lab=VSS}
N 300 180 300 500 {lab=VSS}
N 550 440 550 500 {lab=VSS}
N 160 60 40 60 {lab=VTRIM}
N 40 60 40 250 {lab=VTRIM}
N 40 250 -60 250 {lab=VTRIM}
N -60 250 -200 250 {lab=VTRIM}
N -200 250 -340 250 {lab=VTRIM}
N -340 250 -340 -100 {lab=VTRIM}
N -340 -100 -320 -100 {lab=VTRIM}
N 40 250 40 300 {lab=VTRIM}
N 40 360 40 375 {lab=CI}
N 40 375 80 375 {lab=CI}
N 80 375 120 375 {lab=CI}
N 120 375 120 390 {lab=CI}
N 40 375 40 390 {lab=CI}
N 40 450 40 500 {lab=VSS}
N 120 450 120 500 {lab=VSS}
N 880 -150 880 -120 {lab=MOUT}
N 880 -60 880 -35 {lab=RP_M}
N 880 -35 880 -10 {lab=RP_M}
N 880 50 880 100 {lab=VMID}
N 880 100 880 150 {lab=VMID}
N 880 150 680 150 {lab=VMID}
N 1140 100 1040 100 {lab=VMID}
N 1040 100 880 100 {lab=VMID}
N 1040 -70 1040 -150 {lab=MOUT}
N 1040 -10 1040 100 {lab=VMID}
N 640 200 880 200 {lab=OT}
N 880 200 880 220 {lab=OT}
N 880 280 880 290 {lab=TB}
N 880 290 880 300 {lab=TB}
N 920 250 1140 250 {lab=PRE}
N 880 360 880 500 {lab=VSS}
N -1600 -500 -1300 -500 {lab=VDD}
N -1300 -500 -1160 -500 {lab=VDD}
N -1160 -500 -1040 -500 {lab=VDD}
N -1040 -500 -900 -500 {lab=VDD}
N -900 -500 -400 -500 {lab=VDD}
N -400 -500 -280 -500 {lab=VDD}
N -280 -500 -20 -500 {lab=VDD}
N -20 -500 1140 -500 {lab=VDD}
N -1600 500 -1460 500 {lab=VSS}
N -1460 500 -1300 500 {lab=VSS}
N -1300 500 -1160 500 {lab=VSS}
N -1160 500 -1040 500 {lab=VSS}
N -1040 500 -900 500 {lab=VSS}
N -900 500 -280 500 {lab=VSS}
N -280 500 -20 500 {lab=VSS}
N -20 500 40 500 {lab=VSS}
N 40 500 120 500 {lab=VSS}
N 120 500 160 500 {lab=VSS}
N 160 500 300 500 {lab=VSS}
N 300 500 550 500 {lab=VSS}
N 550 500 880 500 {lab=VSS}
N 880 500 1140 500 {lab=VSS}
N -760 -220 -760 -250 {lab=VDD}
N -760 -250 -760 -280 {lab=VDD}
N -280 -100 -210 -100 {lab=VSS}
N -20 -40 50 -40 {lab=VSS}
N 1040 -40 1110 -40 {lab=VSS}
N -1460 230 -1460 260 {lab=VSS}
N -1300 230 -1300 260 {lab=VSS}
N -1300 -400 -1300 -430 {lab=VDD}
N -1160 -400 -1160 -430 {lab=VDD}
N -1160 230 -1160 260 {lab=VSS}
N -1040 -400 -1040 -430 {lab=VDD}
N -1040 230 -1040 260 {lab=VSS}
N -900 230 -900 260 {lab=VSS}
N -900 -400 -900 -430 {lab=VDD}
N -400 -400 -400 -430 {lab=VDD}
N -280 -400 -280 -430 {lab=VDD}
N -20 -400 -20 -430 {lab=VDD}
N -20 80 -20 110 {lab=VSS}
N 160 0 160 -30 {lab=VDD}
N 160 150 160 180 {lab=VSS}
N 300 0 300 -30 {lab=VDD}
N 300 150 300 180 {lab=VSS}
N 460 0 460 -30 {lab=VDD}
N 640 0 640 -30 {lab=VDD}
N 550 410 550 440 {lab=VSS}
N 880 330 880 360 {lab=VSS}
T {reference,
wide-swing} -1600 -620 0 0 0.4 0.4 {}
T {bias branches} -1340 -620 0 0 0.4 0.4 {}
T {bias
decoupling} -820 -620 0 0 0.4 0.4 {}
T {mirror 1:18, trim into
the mirror input} -560 -620 0 0 0.4 0.4 {}
T {fixed sink, 23 units of ibias} -200 620 0 0 0.4 0.4 {}
T {coupling} 60 -620 0 0 0.4 0.4 {}
T {servo amplifier} 200 -620 0 0 0.4 0.4 {}
T {precharge switch} 840 -620 0 0 0.4 0.4 {}
T {capacitors cw_* are wire loads} -1600 560 0 0 0.3 0.3 {}
T {same density as the sink
cascode} -1454 131 0 0 0.2 0.2 {}
T {sink unit, 20 ua} -1454 261 0 0 0.2 0.2 {}
T {5 ua} -1294 261 0 0 0.2 0.2 {}
T {5 ua} -1154 -369 0 0 0.2 0.2 {}
T {puts the sink drain near
0.3 v} -1154 261 0 0 0.2 0.2 {}
T {5 ua} -894 261 0 0 0.2 0.2 {}
T {mirror devices get about
0.3 v} -894 -369 0 0 0.2 0.2 {}
T {1 ua} -1034 -369 0 0 0.2 0.2 {}
T {weak inversion, sets the
servo tail} -1034 261 0 0 0.2 0.2 {}
T {mout swing couples in
through cgd} -1154 421 0 0 0.2 0.2 {}
T {mout swing couples in
through cgd} -754 -219 0 0 0.2 0.2 {}
T {overdrive 0.3 v for the
input pole} -274 -369 0 0 0.2 0.2 {}
T {1:18} -14 -369 0 0 0.2 0.2 {}
T {small drain on mout,
still far above 1/gm at
din} -14 -269 0 0 0.2 0.2 {}
T {330 kohm, with the sink
gate a 150 khz corner} -114 201 0 0 0.2 0.2 {}
T {keeps mout above 0.45 v
with a small drain} -14 -9 0 0 0.2 0.2 {}
T {500 ua, above the
mirror's untrimmed 410
ua} -14 111 0 0 0.2 0.2 {}
T {copy of mpb, 5 uA into
the input centres the
trim range} -394 -369 0 0 0.2 0.2 {}
T {vtrim near the servo
diode voltages} -274 -69 0 0 0.2 0.2 {}
T {40 kohm degeneration, 0
to 20 ua} -274 41 0 0 0.2 0.2 {}
T {six of 2.5 pf, c_c 15 pf} 86 -179 0 0 0.2 0.2 {}
T {120 kohm in all, damps
the normal loop} 886 -59 0 0 0.2 0.2 {}
T {low vt keeps the tail in
saturation} 646 181 0 0 0.2 0.2 {}
T {output at half, slews
fast in preset} 166 31 0 0 0.2 0.2 {}
T {small gate, little
charge kicked at release} 306 181 0 0 0.2 0.2 {}
T {three in series, about 7
na} 556 281 0 0 0.2 0.2 {}
T {5 ua while pre is high} 886 361 0 0 0.2 0.2 {}
T {80 kohm, zero near 400
khz for the preset loop} 46 361 0 0 0.2 0.2 {}
T {integrator, slews 0.25
v/us in preset} 46 451 0 0 0.2 0.2 {}
T {about 4 kohm, so a servo
offset leaves little
current} 1046 -9 0 0 0.2 0.2 {}
C {ipin.sym} -600 -240 0 0 {name=p1 lab=IN}
C {opin.sym} 1140 -150 0 0 {name=p2 lab=MOUT}
C {opin.sym} 1140 -280 0 0 {name=p3 lab=DOUT}
C {ipin.sym} -1580 40 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} 1140 100 2 0 {name=p5 lab=VMID}
C {ipin.sym} 1140 250 2 0 {name=p6 lab=PRE}
C {iopin.sym} -1600 -500 2 0 {name=p7 lab=VDD}
C {iopin.sym} -1600 500 2 0 {name=p8 lab=VSS}
C {lab_wire.sym} -1460 165 0 0 {name=l1 sig_type=std_logic lab=REF_S}
C {lab_wire.sym} -1300 -100 0 0 {name=l2 sig_type=std_logic lab=VPB}
C {lab_wire.sym} -1160 -100 0 0 {name=l3 sig_type=std_logic lab=VBNC}
C {lab_wire.sym} -1040 -100 0 0 {name=l4 sig_type=std_logic lab=VTN}
C {lab_wire.sym} -900 -100 0 0 {name=l5 sig_type=std_logic lab=VBPC}
C {lab_wire.sym} -280 -360 0 0 {name=l6 sig_type=std_logic lab=X1}
C {lab_wire.sym} -20 -360 0 0 {name=l7 sig_type=std_logic lab=X2}
C {lab_wire.sym} -280 -45 0 0 {name=l8 sig_type=std_logic lab=TRIM_S}
C {lab_wire.sym} -20 20 0 0 {name=l9 sig_type=std_logic lab=SK_D}
C {lab_wire.sym} -100 80 0 0 {name=l10 sig_type=std_logic lab=SKG}
C {lab_wire.sym} 550 290 0 0 {name=l11 sig_type=std_logic lab=OT_M}
C {lab_wire.sym} 550 370 0 0 {name=l12 sig_type=std_logic lab=OT_N}
C {lab_pin.sym} 490 250 0 0 {name=l13 sig_type=std_logic lab=VTN}
C {lab_wire.sym} 640 90 0 0 {name=l14 sig_type=std_logic lab=OA}
C {lab_wire.sym} 460 90 0 0 {name=l15 sig_type=std_logic lab=OB}
C {lab_wire.sym} 300 60 0 0 {name=l16 sig_type=std_logic lab=VTRIM_N}
C {lab_wire.sym} 600 200 0 0 {name=l17 sig_type=std_logic lab=OT}
C {lab_pin.sym} 160 -30 1 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -30 1 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -30 1 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 -30 1 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -200 250 0 0 {name=l22 sig_type=std_logic lab=VTRIM}
C {lab_wire.sym} 80 375 0 0 {name=l23 sig_type=std_logic lab=CI}
C {lab_wire.sym} 880 -35 0 0 {name=l24 sig_type=std_logic lab=RP_M}
C {lab_pin.sym} 1000 -40 0 0 {name=l25 sig_type=std_logic lab=PRE}
C {lab_wire.sym} 880 290 0 0 {name=l26 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1140 -500 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 500 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1160 420 3 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -760 -220 1 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -210 -100 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 -40 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 -40 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1420 100 0 1 {name=l34 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} -1460 100 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1340 230 0 0 {name=l36 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -1080 -400 0 0 {name=l37 sig_type=std_logic lab=VPB}
C {lab_pin.sym} -940 230 0 0 {name=l38 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -440 -400 0 0 {name=l39 sig_type=std_logic lab=VPB}
C {lab_pin.sym} -320 -300 0 0 {name=l40 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 -300 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l42 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -20 -300 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 10 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -500 -180 3 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 -350 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -350 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -40 0 0 {name=l48 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} -120 200 3 0 {name=l49 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -140 170 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -90 3 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 150 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 150 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 250 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 330 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 330 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 310 3 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -90 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 20 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 250 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 330 0 1 {name=l61 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -1440 100 0 1 {name=Mref_c L=0.5 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1480 230 0 0 {name=Mref L=2 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1320 230 0 0 {name=Mpb_n L=2 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1280 -400 0 1 {name=Mpb L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1180 -400 0 0 {name=Mbnc_p L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1180 230 0 0 {name=Mbnc L=6 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -920 230 0 0 {name=Mbpc_n L=2 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 -400 0 1 {name=Mbpc L=3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1060 -400 0 0 {name=Mtn_p L=2 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1060 230 0 0 {name=Mtn L=4 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1180 390 0 0 {name=Mdc_bnc L=10 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -780 -250 0 0 {name=Mdc_bpc L=10 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -260 -400 0 1 {name=M1 L=0.35 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -300 0 0 {name=M1c L=1 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -400 0 0 {name=M2 L=0.35 W=45 nf=18 mult=1 ad=6.525 pd=50.22 as=7.25 ps=55.8 nrd=0.00644444 nrs=0.00644444 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 1 {name=M2c L=0.5 W=54 nf=18 mult=1 ad=7.83 pd=59.22 as=8.7 ps=65.8 nrd=0.00537037 nrs=0.00537037 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -120 170 0 0 {name=Rsk W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -40 -40 0 0 {name=Msk_c L=0.5 W=60 nf=12 mult=1 ad=8.7 pd=63.48 as=10.15 ps=74.06 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -40 80 0 0 {name=Msk L=2 W=230 nf=23 mult=1 ad=34.8 pd=246.96 as=34.8 ps=246.96 nrd=0.00126087 nrs=0.00126087 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 -400 0 0 {name=Msrc L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=Mtrim L=2 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -280 10 2 0 {name=Rtrim W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -210 0 0 {name=Cc1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -210 0 0 {name=Cc2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -210 0 0 {name=Cc3 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -210 0 0 {name=Cc4 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -210 0 0 {name=Cc5 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -210 0 0 {name=Cc6 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 880 -90 2 0 {name=Rp W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 880 20 2 0 {name=Rp_b W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 150 0 1 {name=Moa L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 150 0 1 {name=Mob L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=Mla L=4 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=Mlb L=4 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 0 0 1 {name=Mout_a L=4 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 1 {name=Mout_b L=4 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 150 0 0 {name=Mout_bd L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 150 0 1 {name=Mout_bn L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 530 250 0 0 {name=Mot L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 530 330 0 0 {name=Mot_b L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 530 410 0 0 {name=Mot_c L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 330 0 1 {name=Mtb L=2 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 1 {name=Mtb_sw L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 40 330 2 0 {name=Rci W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 420 0 0 {name=Ci1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 420 0 0 {name=Ci2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 -40 0 0 {name=Mpre L=0.5 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {capa.sym} -500 -210 0 0 {name=Cw_in m=1 value=20f}
C {capa.sym} -310 -350 1 0 {name=Cw_x1 m=1 value=5f}
C {capa.sym} 90 -350 3 0 {name=Cw_x2 m=1 value=20f}
C {capa.sym} 760 -120 0 0 {name=Cw_mout m=1 value=30f}
C {capa.sym} -60 280 0 0 {name=Cw_trim m=1 value=10f}
