v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -200 -20 -200 {lab=VREF}
N 20 -230 20 -260 {lab=TAIL}
N 20 -260 80 -260 {lab=TAIL}
N 80 -260 110 -260 {lab=TAIL}
N 110 -260 140 -260 {lab=TAIL}
N 140 -260 140 -230 {lab=TAIL}
N 80 -330 80 -260 {lab=TAIL}
N 20 -170 20 -60 {lab=OD}
N 20 -60 20 40 {lab=OD}
N 20 40 20 70 {lab=OD}
N 140 -170 140 -60 {lab=VG}
N 140 -60 140 40 {lab=VG}
N 140 40 140 70 {lab=VG}
N 60 100 80 100 {lab=OD}
N 80 100 100 100 {lab=OD}
N 80 100 80 40 {lab=OD}
N 80 40 20 40 {lab=OD}
N 140 40 220 40 {lab=VG}
N 220 40 220 100 {lab=VG}
N 220 40 280 40 {lab=VG}
N 280 40 280 -100 {lab=VG}
N 280 -100 300 -100 {lab=VG}
N 80 -390 80 -500 {lab=VDD}
N 20 130 20 620 {lab=VSS}
N 140 130 140 620 {lab=VSS}
N 340 -130 340 -180 {lab=PD}
N 340 -180 340 -220 {lab=PD}
N 340 -220 340 -270 {lab=PD}
N 340 -390 340 -360 {lab=PR}
N 340 -360 340 -330 {lab=PR}
N 340 -220 280 -220 {lab=PD}
N 280 -220 280 -420 {lab=PD}
N 280 -420 300 -420 {lab=PD}
N 340 -450 340 -500 {lab=VDD}
N 340 60 340 65 {lab=rr1}
N 340 65 340 70 {lab=rr1}
N 340 130 340 135 {lab=rr2}
N 340 135 340 140 {lab=rr2}
N 340 200 340 205 {lab=rr3}
N 340 205 340 210 {lab=rr3}
N 340 270 340 275 {lab=rr4}
N 340 275 340 280 {lab=rr4}
N 340 340 340 345 {lab=rr5}
N 340 345 340 350 {lab=rr5}
N 340 410 340 415 {lab=rr6}
N 340 415 340 420 {lab=rr6}
N 340 480 340 485 {lab=rr7}
N 340 485 340 490 {lab=rr7}
N 340 -70 340 -50 {lab=VR}
N 340 -50 340 -30 {lab=VR}
N 340 -30 340 0 {lab=VR}
N 340 550 340 570 {lab=rr8}
N 340 570 430 570 {lab=rr8}
N 430 570 520 570 {lab=rr8}
N 520 490 520 485 {lab=rr9}
N 520 485 520 480 {lab=rr9}
N 520 420 520 415 {lab=rr10}
N 520 415 520 410 {lab=rr10}
N 520 350 520 345 {lab=rr11}
N 520 345 520 340 {lab=rr11}
N 520 280 520 275 {lab=rr12}
N 520 275 520 270 {lab=rr12}
N 520 210 520 205 {lab=rr13}
N 520 205 520 200 {lab=rr13}
N 520 140 520 135 {lab=rr14}
N 520 135 520 130 {lab=rr14}
N 520 70 520 65 {lab=rr15}
N 520 65 520 60 {lab=rr15}
N 520 570 520 550 {lab=rr8}
N 340 -30 640 -30 {lab=VR}
N 680 -420 660 -420 {lab=VPC}
N 660 -420 660 -360 {lab=VPC}
N 660 -360 720 -360 {lab=VPC}
N 720 -360 720 -390 {lab=VPC}
N 720 -360 720 -150 {lab=VPC}
N 720 -150 720 70 {lab=VPC}
N 720 -450 720 -500 {lab=VDD}
N 720 130 720 620 {lab=VSS}
N 920 -390 920 -360 {lab=PB}
N 920 -360 920 -330 {lab=PB}
N 920 -270 920 -150 {lab=VBN}
N 920 -150 920 -30 {lab=VBN}
N 920 -150 840 -150 {lab=VBN}
N 920 30 920 110 {lab=NB}
N 1020 170 1020 150 {lab=NB}
N 1120 170 1120 150 {lab=NB}
N 1220 170 1220 150 {lab=NB}
N 1320 170 1320 150 {lab=NB}
N 1420 170 1420 150 {lab=NB}
N 1520 170 1520 150 {lab=NB}
N 1620 170 1620 150 {lab=NB}
N 1720 170 1720 150 {lab=NB}
N 1820 170 1820 150 {lab=NB}
N 1920 170 1920 150 {lab=NB}
N 1020 320 1020 300 {lab=NB}
N 1120 320 1120 300 {lab=NB}
N 1220 320 1220 300 {lab=NB}
N 1320 320 1320 300 {lab=NB}
N 1420 320 1420 300 {lab=NB}
N 1520 320 1520 300 {lab=NB}
N 1620 320 1620 300 {lab=NB}
N 1720 320 1720 300 {lab=NB}
N 1820 320 1820 300 {lab=NB}
N 1920 320 1920 300 {lab=NB}
N 1020 470 1020 450 {lab=NB}
N 1120 470 1120 450 {lab=NB}
N 1220 470 1220 450 {lab=NB}
N 1320 470 1320 450 {lab=NB}
N 1420 470 1420 450 {lab=NB}
N 1520 470 1520 450 {lab=NB}
N 1620 470 1620 450 {lab=NB}
N 1720 470 1720 450 {lab=NB}
N 1820 470 1820 450 {lab=NB}
N 1020 150 1120 150 {lab=NB}
N 1120 150 1220 150 {lab=NB}
N 1220 150 1320 150 {lab=NB}
N 1320 150 1420 150 {lab=NB}
N 1420 150 1520 150 {lab=NB}
N 1520 150 1620 150 {lab=NB}
N 1620 150 1720 150 {lab=NB}
N 1720 150 1820 150 {lab=NB}
N 1820 150 1920 150 {lab=NB}
N 1920 150 1940 150 {lab=NB}
N 1020 300 1120 300 {lab=NB}
N 1120 300 1220 300 {lab=NB}
N 1220 300 1320 300 {lab=NB}
N 1320 300 1420 300 {lab=NB}
N 1420 300 1520 300 {lab=NB}
N 1520 300 1620 300 {lab=NB}
N 1620 300 1720 300 {lab=NB}
N 1720 300 1820 300 {lab=NB}
N 1820 300 1920 300 {lab=NB}
N 1920 300 1940 300 {lab=NB}
N 1020 450 1120 450 {lab=NB}
N 1120 450 1220 450 {lab=NB}
N 1220 450 1320 450 {lab=NB}
N 1320 450 1420 450 {lab=NB}
N 1420 450 1520 450 {lab=NB}
N 1520 450 1620 450 {lab=NB}
N 1620 450 1720 450 {lab=NB}
N 1720 450 1820 450 {lab=NB}
N 1820 450 1940 450 {lab=NB}
N 920 110 920 150 {lab=NB}
N 920 150 970 150 {lab=NB}
N 970 150 1020 150 {lab=NB}
N 1940 150 1940 300 {lab=NB}
N 1940 300 1940 450 {lab=NB}
N 920 -450 920 -500 {lab=VDD}
N 2120 -390 2120 -360 {lab=PC}
N 2120 -360 2120 -330 {lab=PC}
N 2120 -270 2120 -150 {lab=VBC}
N 2120 -150 2120 40 {lab=VBC}
N 2120 40 2120 70 {lab=VBC}
N 2080 100 2060 100 {lab=VBC}
N 2060 100 2060 40 {lab=VBC}
N 2060 40 2120 40 {lab=VBC}
N 2120 -150 2200 -150 {lab=VBC}
N 2120 -450 2120 -500 {lab=VDD}
N 2120 130 2120 620 {lab=VSS}
N 2380 -390 2380 -360 {lab=POG}
N 2380 -360 2380 -330 {lab=POG}
N 2380 -270 2380 -180 {lab=IBGM}
N 2380 -450 2380 -500 {lab=VDD}
N 2560 -390 2560 -360 {lab=POD}
N 2560 -360 2560 -330 {lab=POD}
N 2560 -270 2560 -180 {lab=IBDISC}
N 2560 -450 2560 -500 {lab=VDD}
N 2740 -390 2740 -360 {lab=POK}
N 2740 -360 2740 -330 {lab=POK}
N 2740 -270 2740 -180 {lab=IBCAL}
N 2740 -450 2740 -500 {lab=VDD}
N 2920 -390 2920 -360 {lab=PGM}
N 2920 -360 2920 -330 {lab=PGM}
N 2920 -270 2920 -180 {lab=IBMIR}
N 2920 -450 2920 -500 {lab=VDD}
N 3200 -410 3200 -405 {lab=rg1}
N 3200 -405 3200 -400 {lab=rg1}
N 3200 -340 3200 -335 {lab=rg2}
N 3200 -335 3200 -330 {lab=rg2}
N 3200 -270 3200 -265 {lab=rg3}
N 3200 -265 3200 -260 {lab=rg3}
N 3200 -200 3200 -195 {lab=rg4}
N 3200 -195 3200 -190 {lab=rg4}
N 3200 -130 3200 -125 {lab=rg5}
N 3200 -125 3200 -120 {lab=rg5}
N 3200 -470 3200 -500 {lab=VDD}
N 3200 -60 3200 -40 {lab=rg6}
N 3200 -40 3240 -40 {lab=rg6}
N 3240 -40 3280 -40 {lab=rg6}
N 3280 20 3280 25 {lab=rg7}
N 3280 25 3280 30 {lab=rg7}
N 3280 90 3280 95 {lab=rg8}
N 3280 95 3280 100 {lab=rg8}
N 3280 160 3280 165 {lab=rg9}
N 3280 165 3280 170 {lab=rg9}
N 3280 230 3280 235 {lab=rg10}
N 3280 235 3280 240 {lab=rg10}
N 3280 300 3280 305 {lab=rg11}
N 3280 305 3280 310 {lab=rg11}
N 3060 -420 3040 -420 {lab=G1}
N 3040 -420 3040 -360 {lab=G1}
N 3040 -360 3100 -360 {lab=G1}
N 3100 -360 3100 -390 {lab=G1}
N 3100 -360 3100 100 {lab=G1}
N 3100 100 3100 400 {lab=G1}
N 3100 400 3100 490 {lab=G1}
N 3100 400 3240 400 {lab=G1}
N 3280 430 3280 440 {lab=D2}
N 3280 440 3280 460 {lab=D2}
N 3280 460 3280 490 {lab=D2}
N 3320 520 3340 520 {lab=D2}
N 3340 520 3340 460 {lab=D2}
N 3340 460 3280 460 {lab=D2}
N 3340 520 3380 520 {lab=D2}
N 3280 460 3230 460 {lab=D2}
N 3170 460 3160 460 {lab=D2S}
N 3160 460 3160 490 {lab=D2S}
N 3160 490 3160 520 {lab=D2S}
N 3160 520 3140 520 {lab=D2S}
N 3100 -450 3100 -500 {lab=VDD}
N 3100 550 3100 620 {lab=VSS}
N 3280 550 3280 620 {lab=VSS}
N 3420 550 3420 620 {lab=VSS}
N 3420 -390 3420 -360 {lab=GQ}
N 3420 -360 3420 -330 {lab=GQ}
N 3420 -270 3420 -200 {lab=GP}
N 3420 -200 3420 100 {lab=GP}
N 3420 100 3420 490 {lab=GP}
N 3420 -200 3480 -200 {lab=GP}
N 3480 -200 3480 -420 {lab=GP}
N 3460 -420 3480 -420 {lab=GP}
N 3480 -420 3540 -420 {lab=GP}
N 3580 -390 3580 -360 {lab=PGC}
N 3580 -360 3580 -330 {lab=PGC}
N 3580 -270 3580 -180 {lab=ICGM}
N 3420 -450 3420 -500 {lab=VDD}
N 3580 -450 3580 -500 {lab=VDD}
N 3820 -390 3820 -360 {lab=SP}
N 3820 -360 3820 -330 {lab=SP}
N 3820 -270 3820 -100 {lab=SU}
N 3820 -100 3820 70 {lab=SU}
N 3820 130 3820 160 {lab=SM}
N 3820 160 3820 190 {lab=SM}
N 3820 -100 3870 -100 {lab=SU}
N 3870 -100 3920 -100 {lab=SU}
N 3960 -200 3920 -200 {lab=SU}
N 3920 -200 3920 -100 {lab=SU}
N 3920 -100 3920 -40 {lab=SU}
N 3920 -40 3920 120 {lab=SU}
N 3920 120 3960 120 {lab=SU}
N 3920 -40 3960 -40 {lab=SU}
N 3820 -450 3820 -500 {lab=VDD}
N 3820 250 3820 620 {lab=VSS}
N -100 -500 80 -500 {lab=VDD}
N 80 -500 340 -500 {lab=VDD}
N 340 -500 720 -500 {lab=VDD}
N 720 -500 920 -500 {lab=VDD}
N 920 -500 2120 -500 {lab=VDD}
N 2120 -500 2380 -500 {lab=VDD}
N 2380 -500 2560 -500 {lab=VDD}
N 2560 -500 2740 -500 {lab=VDD}
N 2740 -500 2920 -500 {lab=VDD}
N 2920 -500 3100 -500 {lab=VDD}
N 3100 -500 3200 -500 {lab=VDD}
N 3200 -500 3420 -500 {lab=VDD}
N 3420 -500 3580 -500 {lab=VDD}
N 3580 -500 3820 -500 {lab=VDD}
N 3820 -500 4700 -500 {lab=VDD}
N -100 620 20 620 {lab=VSS}
N 20 620 140 620 {lab=VSS}
N 140 620 720 620 {lab=VSS}
N 720 620 2120 620 {lab=VSS}
N 2120 620 3100 620 {lab=VSS}
N 3100 620 3280 620 {lab=VSS}
N 3280 620 3420 620 {lab=VSS}
N 3420 620 3820 620 {lab=VSS}
N 3820 620 4700 620 {lab=VSS}
N 20 -200 20 -230 {lab=TAIL}
N 140 -200 140 -230 {lab=TAIL}
N 80 -360 80 -390 {lab=VDD}
N 20 100 20 130 {lab=VSS}
N 140 100 140 130 {lab=VSS}
N 340 -420 340 -450 {lab=VDD}
N 720 -420 720 -450 {lab=VDD}
N 720 100 720 130 {lab=VSS}
N 920 -420 920 -450 {lab=VDD}
N 1020 200 1020 230 {lab=VSS}
N 1120 200 1120 230 {lab=VSS}
N 1220 200 1220 230 {lab=VSS}
N 1320 200 1320 230 {lab=VSS}
N 1420 200 1420 230 {lab=VSS}
N 1520 200 1520 230 {lab=VSS}
N 1620 200 1620 230 {lab=VSS}
N 1720 200 1720 230 {lab=VSS}
N 1820 200 1820 230 {lab=VSS}
N 1920 200 1920 230 {lab=VSS}
N 1020 350 1020 380 {lab=VSS}
N 1120 350 1120 380 {lab=VSS}
N 1220 350 1220 380 {lab=VSS}
N 1320 350 1320 380 {lab=VSS}
N 1420 350 1420 380 {lab=VSS}
N 1520 350 1520 380 {lab=VSS}
N 1620 350 1620 380 {lab=VSS}
N 1720 350 1720 380 {lab=VSS}
N 1820 350 1820 380 {lab=VSS}
N 1920 350 1920 380 {lab=VSS}
N 1020 500 1020 530 {lab=VSS}
N 1120 500 1120 530 {lab=VSS}
N 1220 500 1220 530 {lab=VSS}
N 1320 500 1320 530 {lab=VSS}
N 1420 500 1420 530 {lab=VSS}
N 1520 500 1520 530 {lab=VSS}
N 1620 500 1620 530 {lab=VSS}
N 1720 500 1720 530 {lab=VSS}
N 1820 500 1820 530 {lab=VSS}
N 2120 -420 2120 -450 {lab=VDD}
N 2120 100 2120 130 {lab=VSS}
N 2380 -420 2380 -450 {lab=VDD}
N 2560 -420 2560 -450 {lab=VDD}
N 2740 -420 2740 -450 {lab=VDD}
N 2920 -420 2920 -450 {lab=VDD}
N 3100 -420 3100 -450 {lab=VDD}
N 3280 400 3280 380 {lab=S2}
N 3280 380 3280 370 {lab=S2}
N 3100 520 3100 550 {lab=VSS}
N 3280 520 3280 550 {lab=VSS}
N 3420 520 3420 550 {lab=VSS}
N 3420 -420 3420 -450 {lab=VDD}
N 3580 -420 3580 -450 {lab=VDD}
N 3820 -420 3820 -450 {lab=VDD}
N 3820 220 3820 250 {lab=VSS}
N 4000 120 4000 150 {lab=VSS}
T {reference ota} -100 -620 0 0 0.4 0.4 {}
T {pass device, reference
diode and resistor} 260 -620 0 0 0.4 0.4 {}
T {cascode
gate bias} 640 -620 0 0 0.4 0.4 {}
T {array gate biases} 840 -620 0 0 0.4 0.4 {}
T {reference outputs} 2300 -620 0 0 0.4 0.4 {}
T {constant-gm cell and its output} 3060 -620 0 0 0.4 0.4 {}
T {start-up} 3740 -620 0 0 0.4 0.4 {}
T {wire loads} 4160 -620 0 0 0.4 0.4 {}
T {sense line, opened by
the loop probe} 646 31 0 0 0.2 0.2 {}
T {one reference unit} 86 -329 0 0 0.2 0.2 {}
T {large for low offset} 26 -169 0 0 0.2 0.2 {}
T {large for low offset} 146 -169 0 0 0.2 0.2 {}
T {long load for offset} 26 131 0 0 0.2 0.2 {}
T {long load for offset} 146 131 0 0 0.2 0.2 {}
T {dominant pole} 226 161 0 0 0.2 0.2 {}
T {low vt for headroom at
ss} 346 -69 0 0 0.2 0.2 {}
T {matches the output vsd} 346 -269 0 0 0.2 0.2 {}
T {four units, 0.5% match} 346 -389 0 0 0.2 0.2 {}
T {mirror vsd 0.35 to 0.45
V} 726 -389 0 0 0.2 0.2 {}
T {about 2 uA} 726 131 0 0 0.2 0.2 {}
T {two units, low vbn
impedance} 926 -389 0 0 0.2 0.2 {}
T {copy of the array
cascode, 29 units for
lsb = vref / (58 r_ref)} 926 31 0 0 0.2 0.2 {}
T {array unit} 1026 231 0 0 0.2 0.2 {}
T {one unit} 2126 -389 0 0 0.2 0.2 {}
T {unit vds about 0.2 V} 2126 131 0 0 0.2 0.2 {}
T {two units} 2386 -389 0 0 0.2 0.2 {}
T {two units} 2566 -389 0 0 0.2 0.2 {}
T {one unit} 2746 -389 0 0 0.2 0.2 {}
T {twelve units} 3206 -409 0 0 0.2 0.2 {}
T {density and length of
the gm pair} 3106 -389 0 0 0.2 0.2 {}
T {four times the diode} 3286 431 0 0 0.2 0.2 {}
T {gate line, opened by the
loop probe} 3206 491 0 0 0.2 0.2 {}
T {long for 1:1 match} 3106 551 0 0 0.2 0.2 {}
T {long for 1:1 match} 3286 551 0 0 0.2 0.2 {}
T {ICGM 1.875 times the
cell current, 17 uA at
tt} 3426 551 0 0 0.2 0.2 {}
T {two reference units} 3426 -389 0 0 0.2 0.2 {}
T {four units, twice the
diode} 3586 -389 0 0 0.2 0.2 {}
T {4.8 reference units, so
the mirror's sink
follows the fold current} 2926 -389 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA} 3826 -389 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA} 3826 -269 0 0 0.2 0.2 {}
T {off once SU falls} 4006 -169 0 0 0.2 0.2 {}
C {ipin.sym} -100 -200 0 0 {name=p1 lab=VREF}
C {opin.sym} 840 -150 2 0 {name=p2 lab=VBN}
C {opin.sym} 2200 -150 0 0 {name=p3 lab=VBC}
C {opin.sym} 3580 -180 1 0 {name=p4 lab=ICGM}
C {opin.sym} 2920 -180 1 0 {name=p5 lab=IBMIR}
C {opin.sym} 2380 -180 1 0 {name=p6 lab=IBGM}
C {opin.sym} 2560 -180 1 0 {name=p7 lab=IBDISC}
C {opin.sym} 2740 -180 1 0 {name=p8 lab=IBCAL}
C {iopin.sym} -100 -500 2 0 {name=p9 lab=VDD}
C {iopin.sym} -100 620 2 0 {name=p10 lab=VSS}
C {lab_wire.sym} 110 -260 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 20 -60 0 0 {name=l2 sig_type=std_logic lab=OD}
C {lab_wire.sym} 140 -60 0 0 {name=l3 sig_type=std_logic lab=VG}
C {lab_wire.sym} 340 -360 0 0 {name=l4 sig_type=std_logic lab=PR}
C {lab_wire.sym} 340 -180 0 0 {name=l5 sig_type=std_logic lab=PD}
C {lab_wire.sym} 340 65 0 0 {name=l6 sig_type=std_logic lab=rr1}
C {lab_wire.sym} 340 135 0 0 {name=l7 sig_type=std_logic lab=rr2}
C {lab_wire.sym} 340 205 0 0 {name=l8 sig_type=std_logic lab=rr3}
C {lab_wire.sym} 340 275 0 0 {name=l9 sig_type=std_logic lab=rr4}
C {lab_wire.sym} 340 345 0 0 {name=l10 sig_type=std_logic lab=rr5}
C {lab_wire.sym} 340 415 0 0 {name=l11 sig_type=std_logic lab=rr6}
C {lab_wire.sym} 340 485 0 0 {name=l12 sig_type=std_logic lab=rr7}
C {lab_wire.sym} 340 -50 0 0 {name=l13 sig_type=std_logic lab=VR}
C {lab_wire.sym} 520 485 0 0 {name=l14 sig_type=std_logic lab=rr9}
C {lab_wire.sym} 520 415 0 0 {name=l15 sig_type=std_logic lab=rr10}
C {lab_wire.sym} 520 345 0 0 {name=l16 sig_type=std_logic lab=rr11}
C {lab_wire.sym} 520 275 0 0 {name=l17 sig_type=std_logic lab=rr12}
C {lab_wire.sym} 520 205 0 0 {name=l18 sig_type=std_logic lab=rr13}
C {lab_wire.sym} 520 135 0 0 {name=l19 sig_type=std_logic lab=rr14}
C {lab_wire.sym} 520 65 0 0 {name=l20 sig_type=std_logic lab=rr15}
C {lab_wire.sym} 430 570 0 0 {name=l21 sig_type=std_logic lab=rr8}
C {lab_pin.sym} 520 0 1 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 30 3 0 {name=l23 sig_type=std_logic lab=VS}
C {lab_wire.sym} 720 -150 0 0 {name=l24 sig_type=std_logic lab=VPC}
C {lab_wire.sym} 920 -360 0 0 {name=l25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 230 3 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1120 230 3 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 200 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 230 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 230 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 230 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 230 3 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 230 3 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l39 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1720 230 3 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 200 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 230 3 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l43 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1920 230 3 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 200 0 0 {name=l45 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 380 3 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 350 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1120 380 3 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 350 0 0 {name=l49 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 380 3 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 350 0 0 {name=l51 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 380 3 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 350 0 0 {name=l53 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 380 3 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 350 0 0 {name=l55 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 380 3 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 350 0 0 {name=l57 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 380 3 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 350 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1720 380 3 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 350 0 0 {name=l61 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 380 3 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 350 0 0 {name=l63 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1920 380 3 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 350 0 0 {name=l65 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 530 3 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 500 0 0 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1120 530 3 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 500 0 0 {name=l69 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 530 3 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 500 0 0 {name=l71 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 530 3 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 500 0 0 {name=l73 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 530 3 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 500 0 0 {name=l75 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 530 3 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 500 0 0 {name=l77 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 530 3 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 500 0 0 {name=l79 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1720 530 3 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 500 0 0 {name=l81 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 530 3 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 500 0 0 {name=l83 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 970 150 0 0 {name=l84 sig_type=std_logic lab=NB}
C {lab_wire.sym} 2120 -360 0 0 {name=l85 sig_type=std_logic lab=PC}
C {lab_wire.sym} 2380 -360 0 0 {name=l86 sig_type=std_logic lab=POG}
C {lab_wire.sym} 2560 -360 0 0 {name=l87 sig_type=std_logic lab=POD}
C {lab_wire.sym} 2740 -360 0 0 {name=l88 sig_type=std_logic lab=POK}
C {lab_wire.sym} 2920 -360 0 0 {name=l89 sig_type=std_logic lab=PGM}
C {lab_wire.sym} 3200 -405 0 0 {name=l90 sig_type=std_logic lab=rg1}
C {lab_wire.sym} 3200 -335 0 0 {name=l91 sig_type=std_logic lab=rg2}
C {lab_wire.sym} 3200 -265 0 0 {name=l92 sig_type=std_logic lab=rg3}
C {lab_wire.sym} 3200 -195 0 0 {name=l93 sig_type=std_logic lab=rg4}
C {lab_wire.sym} 3200 -125 0 0 {name=l94 sig_type=std_logic lab=rg5}
C {lab_wire.sym} 3240 -40 0 0 {name=l95 sig_type=std_logic lab=rg6}
C {lab_wire.sym} 3280 25 0 0 {name=l96 sig_type=std_logic lab=rg7}
C {lab_wire.sym} 3280 95 0 0 {name=l97 sig_type=std_logic lab=rg8}
C {lab_wire.sym} 3280 165 0 0 {name=l98 sig_type=std_logic lab=rg9}
C {lab_wire.sym} 3280 235 0 0 {name=l99 sig_type=std_logic lab=rg10}
C {lab_wire.sym} 3280 305 0 0 {name=l100 sig_type=std_logic lab=rg11}
C {lab_wire.sym} 3280 380 0 0 {name=l101 sig_type=std_logic lab=S2}
C {lab_wire.sym} 3100 100 0 0 {name=l102 sig_type=std_logic lab=G1}
C {lab_wire.sym} 3280 440 0 0 {name=l103 sig_type=std_logic lab=D2}
C {lab_wire.sym} 3160 490 0 0 {name=l104 sig_type=std_logic lab=D2S}
C {lab_wire.sym} 3420 -360 0 0 {name=l105 sig_type=std_logic lab=GQ}
C {lab_wire.sym} 3420 100 0 0 {name=l106 sig_type=std_logic lab=GP}
C {lab_wire.sym} 3580 -360 0 0 {name=l107 sig_type=std_logic lab=PGC}
C {lab_wire.sym} 3820 -360 0 0 {name=l108 sig_type=std_logic lab=SP}
C {lab_wire.sym} 3820 160 0 0 {name=l109 sig_type=std_logic lab=SM}
C {lab_wire.sym} 3870 -100 0 0 {name=l110 sig_type=std_logic lab=SU}
C {lab_pin.sym} 4000 -230 0 1 {name=l111 sig_type=std_logic lab=PD}
C {lab_pin.sym} 4000 -170 0 1 {name=l112 sig_type=std_logic lab=VG}
C {lab_pin.sym} 4000 -70 0 1 {name=l113 sig_type=std_logic lab=G1}
C {lab_pin.sym} 4000 -10 0 1 {name=l114 sig_type=std_logic lab=D2}
C {lab_pin.sym} 4000 90 0 1 {name=l115 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 4000 150 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4200 -30 1 0 {name=l117 sig_type=std_logic lab=VR}
C {lab_pin.sym} 4200 30 3 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4290 -30 1 0 {name=l119 sig_type=std_logic lab=VS}
C {lab_pin.sym} 4290 30 3 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4380 -30 1 0 {name=l121 sig_type=std_logic lab=VG}
C {lab_pin.sym} 4380 30 3 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4470 -30 1 0 {name=l123 sig_type=std_logic lab=PD}
C {lab_pin.sym} 4470 30 3 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4560 -30 1 0 {name=l125 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 4560 30 3 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4650 -30 1 0 {name=l127 sig_type=std_logic lab=G1}
C {lab_pin.sym} 4650 30 3 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4200 170 1 0 {name=l129 sig_type=std_logic lab=GP}
C {lab_pin.sym} 4200 230 3 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4290 170 1 0 {name=l131 sig_type=std_logic lab=D2}
C {lab_pin.sym} 4290 230 3 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4380 170 1 0 {name=l133 sig_type=std_logic lab=S2}
C {lab_pin.sym} 4380 230 3 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4470 170 1 0 {name=l135 sig_type=std_logic lab=SU}
C {lab_pin.sym} 4470 230 3 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4560 170 1 0 {name=l137 sig_type=std_logic lab=OD}
C {lab_pin.sym} 4560 230 3 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4650 170 1 0 {name=l139 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 4650 230 3 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4700 -500 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4700 620 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 370 1 0 {name=l143 sig_type=std_logic lab=S2}
C {lab_pin.sym} 180 -200 0 1 {name=l144 sig_type=std_logic lab=VS}
C {lab_pin.sym} 40 -360 0 0 {name=l145 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 160 3 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -100 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -300 0 0 {name=l148 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 340 -300 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 30 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 100 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 170 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 240 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 310 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 380 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 450 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 520 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 520 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 450 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 380 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 310 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 240 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 170 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 100 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 30 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 100 0 0 {name=l167 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 -420 0 0 {name=l168 sig_type=std_logic lab=PD}
C {lab_pin.sym} 880 -300 0 0 {name=l169 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 920 -300 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l171 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 920 0 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 -420 0 0 {name=l173 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2080 -300 0 0 {name=l174 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2120 -300 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2340 -420 0 0 {name=l176 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2340 -300 0 0 {name=l177 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2380 -300 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 -420 0 0 {name=l179 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2520 -300 0 0 {name=l180 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2560 -300 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 -420 0 0 {name=l182 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2700 -300 0 0 {name=l183 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2740 -300 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 -420 0 0 {name=l185 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2880 -300 0 0 {name=l186 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2920 -300 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -440 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -370 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -300 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -230 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -160 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -90 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 -10 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 60 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 130 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 200 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 270 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 340 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 480 3 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 -300 0 0 {name=l201 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 3420 -300 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3540 -300 0 0 {name=l203 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 3580 -300 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3780 -420 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3780 -300 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 -300 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3780 100 0 0 {name=l208 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3820 100 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3780 220 0 0 {name=l210 sig_type=std_logic lab=D2}
C {lab_pin.sym} 4000 -200 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4000 -40 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 340 30 2 0 {name=RR1 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 340 100 2 0 {name=RR2 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 340 170 2 0 {name=RR3 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 340 240 2 0 {name=RR4 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 340 310 2 0 {name=RR5 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 340 380 2 0 {name=RR6 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 340 450 2 0 {name=RR7 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 340 520 2 0 {name=RR8 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 520 520 0 0 {name=RR9 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 520 450 0 0 {name=RR10 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 520 380 0 0 {name=RR11 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 520 310 0 0 {name=RR12 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 520 240 0 0 {name=RR13 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 520 170 0 0 {name=RR14 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 520 100 0 0 {name=RR15 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 520 30 0 0 {name=RR16 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 640 0 2 0 {name=RS W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -360 0 0 {name=MT L=8 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MIP L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 1 {name=MIN L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 100 0 1 {name=MLD L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 100 0 0 {name=MLO L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 130 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -100 0 0 {name=MPS L=0.5 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -300 0 0 {name=MRC L=0.5 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -420 0 0 {name=MR L=8 W=64 nf=1 mult=1 ad=18.56 pd=128.6 as=18.56 ps=128.6 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -420 0 0 {name=MVP L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MVN L=16 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -420 0 0 {name=MB L=8 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MBC L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNC L=0.5 W=29 nf=1 mult=1 ad=8.41 pd=58.58 as=8.41 ps=58.58 nrd=0.01 nrs=0.01 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MN2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MN8 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN9 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MN10 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 350 0 0 {name=MN11 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MN12 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=MN13 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=MN14 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 350 0 0 {name=MN15 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 350 0 0 {name=MN16 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=MN17 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 350 0 0 {name=MN18 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 350 0 0 {name=MN19 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 350 0 0 {name=MN20 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MN21 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MN22 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MN23 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MN24 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MN25 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MN26 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MN27 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=MN28 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MN29 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -420 0 0 {name=MCB L=8 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=MCC L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MCD L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -420 0 0 {name=MOG L=8 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -300 0 0 {name=MOGC L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 -420 0 0 {name=MOD L=8 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 -300 0 0 {name=MODC L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 -420 0 0 {name=MOK L=8 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 -300 0 0 {name=MOKC L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3200 -440 2 0 {name=RG1 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3200 -370 2 0 {name=RG2 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3200 -300 2 0 {name=RG3 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3200 -230 2 0 {name=RG4 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3200 -160 2 0 {name=RG5 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3200 -90 2 0 {name=RG6 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3280 -10 2 0 {name=RG7 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3280 60 2 0 {name=RG8 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3280 130 2 0 {name=RG9 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3280 200 2 0 {name=RG10 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3280 270 2 0 {name=RG11 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3280 340 2 0 {name=RG12 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 -420 0 0 {name=MG1 L=0.35 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 400 0 0 {name=MG2 L=0.35 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3200 460 3 0 {name=RGS W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3120 520 0 1 {name=MGN1 L=8 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 520 0 1 {name=MGN2 L=8 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 520 0 0 {name=MGN3 L=8 W=7.5 nf=1 mult=1 ad=2.175 pd=15.58 as=2.175 ps=15.58 nrd=0.03867 nrs=0.03867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -300 0 0 {name=MGPC L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3440 -420 0 1 {name=MGP L=8 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3560 -420 0 0 {name=MOC L=8 W=64 nf=1 mult=1 ad=18.56 pd=128.6 as=18.56 ps=128.6 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3560 -300 0 0 {name=MOCC L=0.5 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -420 0 0 {name=MOM L=8 W=76.8 nf=1 mult=1 ad=22.27 pd=154.2 as=22.27 ps=154.2 nrd=0.003776 nrs=0.003776 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -300 0 0 {name=MOMC L=0.5 W=38.4 nf=1 mult=1 ad=11.14 pd=77.38 as=11.14 ps=77.38 nrd=0.007552 nrs=0.007552 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -420 0 0 {name=MSU1 L=15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -300 0 0 {name=MSU2 L=15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 100 0 0 {name=MSA L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 220 0 0 {name=MSB L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3980 -200 0 0 {name=MKR L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3980 -40 0 0 {name=MKG L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3980 120 0 0 {name=MKC L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 4200 0 0 0 {name=Cw_vr m=1 value=10f}
C {capa.sym} 4290 0 0 0 {name=Cw_vs m=1 value=5f}
C {capa.sym} 4380 0 0 0 {name=Cw_vg m=1 value=5f}
C {capa.sym} 4470 0 0 0 {name=Cw_pd m=1 value=20f}
C {capa.sym} 4560 0 0 0 {name=Cw_vpc m=1 value=20f}
C {capa.sym} 4650 0 0 0 {name=Cw_g1 m=1 value=10f}
C {capa.sym} 4200 200 0 0 {name=Cw_gp m=1 value=10f}
C {capa.sym} 4290 200 0 0 {name=Cw_d2 m=1 value=5f}
C {capa.sym} 4380 200 0 0 {name=Cw_s2 m=1 value=5f}
C {capa.sym} 4470 200 0 0 {name=Cw_su m=1 value=2f}
C {capa.sym} 4560 200 0 0 {name=Cw_od m=1 value=2f}
C {capa.sym} 4650 200 0 0 {name=Cw_tail m=1 value=3f}
