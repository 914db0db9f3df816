v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -200 -20 -200 {lab=VREF}
N 20 -230 20 -260 {lab=TAIL}
N 20 -260 110 -260 {lab=TAIL}
N 110 -260 150 -260 {lab=TAIL}
N 150 -260 200 -260 {lab=TAIL}
N 200 -260 200 -230 {lab=TAIL}
N 110 -330 110 -260 {lab=TAIL}
N 20 -170 20 -60 {lab=OD}
N 20 -60 20 40 {lab=OD}
N 20 40 20 70 {lab=OD}
N 200 -170 200 -60 {lab=VG}
N 200 -60 200 40 {lab=VG}
N 200 40 200 70 {lab=VG}
N 60 100 80 100 {lab=OD}
N 80 100 160 100 {lab=OD}
N 80 100 80 40 {lab=OD}
N 80 40 20 40 {lab=OD}
N 200 40 250 40 {lab=VG}
N 250 40 250 100 {lab=VG}
N 250 40 360 40 {lab=VG}
N 360 40 360 -100 {lab=VG}
N 360 -100 380 -100 {lab=VG}
N 110 -390 110 -500 {lab=VDD}
N 20 130 20 620 {lab=VSS}
N 200 130 200 620 {lab=VSS}
N 420 -130 420 -180 {lab=PD}
N 420 -180 420 -220 {lab=PD}
N 420 -220 420 -270 {lab=PD}
N 420 -390 420 -360 {lab=PR}
N 420 -360 420 -330 {lab=PR}
N 420 -220 360 -220 {lab=PD}
N 360 -220 360 -420 {lab=PD}
N 360 -420 380 -420 {lab=PD}
N 420 -450 420 -500 {lab=VDD}
N 420 60 420 65 {lab=rr1}
N 420 65 420 70 {lab=rr1}
N 420 130 420 135 {lab=rr2}
N 420 135 420 140 {lab=rr2}
N 420 200 420 205 {lab=rr3}
N 420 205 420 210 {lab=rr3}
N 420 270 420 275 {lab=rr4}
N 420 275 420 280 {lab=rr4}
N 420 340 420 345 {lab=rr5}
N 420 345 420 350 {lab=rr5}
N 420 410 420 415 {lab=rr6}
N 420 415 420 420 {lab=rr6}
N 420 480 420 485 {lab=rr7}
N 420 485 420 490 {lab=rr7}
N 420 -70 420 -50 {lab=VR}
N 420 -50 420 -30 {lab=VR}
N 420 -30 420 0 {lab=VR}
N 420 550 420 570 {lab=rr8}
N 420 570 510 570 {lab=rr8}
N 510 570 600 570 {lab=rr8}
N 600 490 600 485 {lab=rr9}
N 600 485 600 480 {lab=rr9}
N 600 420 600 415 {lab=rr10}
N 600 415 600 410 {lab=rr10}
N 600 350 600 345 {lab=rr11}
N 600 345 600 340 {lab=rr11}
N 600 280 600 275 {lab=rr12}
N 600 275 600 270 {lab=rr12}
N 600 210 600 205 {lab=rr13}
N 600 205 600 200 {lab=rr13}
N 600 140 600 135 {lab=rr14}
N 600 135 600 130 {lab=rr14}
N 600 70 600 65 {lab=rr15}
N 600 65 600 60 {lab=rr15}
N 600 570 600 550 {lab=rr8}
N 420 -30 720 -30 {lab=VR}
N 760 -420 740 -420 {lab=VPC}
N 740 -420 740 -360 {lab=VPC}
N 740 -360 800 -360 {lab=VPC}
N 800 -360 800 -390 {lab=VPC}
N 800 -360 800 -150 {lab=VPC}
N 800 -150 800 70 {lab=VPC}
N 800 -450 800 -500 {lab=VDD}
N 800 130 800 620 {lab=VSS}
N 1000 -390 1000 -360 {lab=PB}
N 1000 -360 1000 -330 {lab=PB}
N 1000 -270 1000 -150 {lab=VBN}
N 1000 -150 1000 -30 {lab=VBN}
N 1000 -150 920 -150 {lab=VBN}
N 1000 30 1000 110 {lab=NB}
N 1100 170 1100 150 {lab=NB}
N 1250 170 1250 150 {lab=NB}
N 1400 170 1400 150 {lab=NB}
N 1550 170 1550 150 {lab=NB}
N 1700 170 1700 150 {lab=NB}
N 1850 170 1850 150 {lab=NB}
N 2000 170 2000 150 {lab=NB}
N 2150 170 2150 150 {lab=NB}
N 2300 170 2300 150 {lab=NB}
N 2450 170 2450 150 {lab=NB}
N 1100 320 1100 300 {lab=NB}
N 1250 320 1250 300 {lab=NB}
N 1400 320 1400 300 {lab=NB}
N 1550 320 1550 300 {lab=NB}
N 1700 320 1700 300 {lab=NB}
N 1850 320 1850 300 {lab=NB}
N 2000 320 2000 300 {lab=NB}
N 2150 320 2150 300 {lab=NB}
N 2300 320 2300 300 {lab=NB}
N 2450 320 2450 300 {lab=NB}
N 1100 470 1100 450 {lab=NB}
N 1250 470 1250 450 {lab=NB}
N 1400 470 1400 450 {lab=NB}
N 1550 470 1550 450 {lab=NB}
N 1700 470 1700 450 {lab=NB}
N 1850 470 1850 450 {lab=NB}
N 2000 470 2000 450 {lab=NB}
N 2150 470 2150 450 {lab=NB}
N 2300 470 2300 450 {lab=NB}
N 1100 150 1250 150 {lab=NB}
N 1250 150 1400 150 {lab=NB}
N 1400 150 1550 150 {lab=NB}
N 1550 150 1700 150 {lab=NB}
N 1700 150 1850 150 {lab=NB}
N 1850 150 2000 150 {lab=NB}
N 2000 150 2150 150 {lab=NB}
N 2150 150 2300 150 {lab=NB}
N 2300 150 2450 150 {lab=NB}
N 2450 150 2470 150 {lab=NB}
N 1100 300 1250 300 {lab=NB}
N 1250 300 1400 300 {lab=NB}
N 1400 300 1550 300 {lab=NB}
N 1550 300 1700 300 {lab=NB}
N 1700 300 1850 300 {lab=NB}
N 1850 300 2000 300 {lab=NB}
N 2000 300 2150 300 {lab=NB}
N 2150 300 2300 300 {lab=NB}
N 2300 300 2450 300 {lab=NB}
N 2450 300 2470 300 {lab=NB}
N 1100 450 1250 450 {lab=NB}
N 1250 450 1400 450 {lab=NB}
N 1400 450 1550 450 {lab=NB}
N 1550 450 1700 450 {lab=NB}
N 1700 450 1850 450 {lab=NB}
N 1850 450 2000 450 {lab=NB}
N 2000 450 2150 450 {lab=NB}
N 2150 450 2300 450 {lab=NB}
N 2300 450 2470 450 {lab=NB}
N 1000 110 1000 150 {lab=NB}
N 1000 150 1050 150 {lab=NB}
N 1050 150 1100 150 {lab=NB}
N 2470 150 2470 300 {lab=NB}
N 2470 300 2470 450 {lab=NB}
N 1000 -450 1000 -500 {lab=VDD}
N 2700 -390 2700 -360 {lab=PC}
N 2700 -360 2700 -330 {lab=PC}
N 2700 -270 2700 -150 {lab=VBC}
N 2700 -150 2700 40 {lab=VBC}
N 2700 40 2700 70 {lab=VBC}
N 2660 100 2640 100 {lab=VBC}
N 2640 100 2640 40 {lab=VBC}
N 2640 40 2700 40 {lab=VBC}
N 2700 -150 2780 -150 {lab=VBC}
N 2700 -450 2700 -500 {lab=VDD}
N 2700 130 2700 620 {lab=VSS}
N 2960 -390 2960 -360 {lab=POG}
N 2960 -360 2960 -330 {lab=POG}
N 2960 -270 2960 -180 {lab=IBGM}
N 2960 -450 2960 -500 {lab=VDD}
N 3140 -390 3140 -360 {lab=POD}
N 3140 -360 3140 -330 {lab=POD}
N 3140 -270 3140 -180 {lab=IBDISC}
N 3140 -450 3140 -500 {lab=VDD}
N 3320 -390 3320 -360 {lab=POK}
N 3320 -360 3320 -330 {lab=POK}
N 3320 -270 3320 -180 {lab=IBCAL}
N 3320 -450 3320 -500 {lab=VDD}
N 3500 -390 3500 -360 {lab=PGM}
N 3500 -360 3500 -330 {lab=PGM}
N 3500 -270 3500 -180 {lab=IBMIR}
N 3500 -450 3500 -500 {lab=VDD}
N 3880 -410 3880 -405 {lab=rg1}
N 3880 -405 3880 -400 {lab=rg1}
N 3880 -340 3880 -335 {lab=rg2}
N 3880 -335 3880 -330 {lab=rg2}
N 3880 -270 3880 -265 {lab=rg3}
N 3880 -265 3880 -260 {lab=rg3}
N 3880 -200 3880 -195 {lab=rg4}
N 3880 -195 3880 -190 {lab=rg4}
N 3880 -130 3880 -125 {lab=rg5}
N 3880 -125 3880 -120 {lab=rg5}
N 3880 -470 3880 -500 {lab=VDD}
N 3880 -60 3880 -40 {lab=rg6}
N 3880 -40 3920 -40 {lab=rg6}
N 3920 -40 3960 -40 {lab=rg6}
N 3960 20 3960 25 {lab=rg7}
N 3960 25 3960 30 {lab=rg7}
N 3960 90 3960 95 {lab=rg8}
N 3960 95 3960 100 {lab=rg8}
N 3960 160 3960 165 {lab=rg9}
N 3960 165 3960 170 {lab=rg9}
N 3960 230 3960 235 {lab=rg10}
N 3960 235 3960 240 {lab=rg10}
N 3960 300 3960 305 {lab=rg11}
N 3960 305 3960 310 {lab=rg11}
N 3640 -420 3620 -420 {lab=G1}
N 3620 -420 3620 -360 {lab=G1}
N 3620 -360 3680 -360 {lab=G1}
N 3680 -360 3680 -390 {lab=G1}
N 3680 -360 3680 100 {lab=G1}
N 3680 100 3680 400 {lab=G1}
N 3680 400 3680 490 {lab=G1}
N 3680 400 3920 400 {lab=G1}
N 3960 430 3960 440 {lab=D2}
N 3960 440 3960 460 {lab=D2}
N 3960 460 3960 490 {lab=D2}
N 4000 520 4020 520 {lab=D2}
N 4020 520 4020 460 {lab=D2}
N 4020 460 3960 460 {lab=D2}
N 4020 520 4060 520 {lab=D2}
N 3960 460 3910 460 {lab=D2}
N 3850 460 3740 460 {lab=D2S}
N 3740 460 3740 490 {lab=D2S}
N 3740 490 3740 520 {lab=D2S}
N 3740 520 3720 520 {lab=D2S}
N 3680 -450 3680 -500 {lab=VDD}
N 3680 550 3680 620 {lab=VSS}
N 3960 550 3960 620 {lab=VSS}
N 4100 550 4100 620 {lab=VSS}
N 4100 -390 4100 -360 {lab=GQ}
N 4100 -360 4100 -330 {lab=GQ}
N 4100 -270 4100 -200 {lab=GP}
N 4100 -200 4100 100 {lab=GP}
N 4100 100 4100 490 {lab=GP}
N 4100 -200 4160 -200 {lab=GP}
N 4160 -200 4160 -420 {lab=GP}
N 4140 -420 4160 -420 {lab=GP}
N 4160 -420 4220 -420 {lab=GP}
N 4260 -390 4260 -360 {lab=PGC}
N 4260 -360 4260 -330 {lab=PGC}
N 4260 -270 4260 -180 {lab=ICGM}
N 4100 -450 4100 -500 {lab=VDD}
N 4260 -450 4260 -500 {lab=VDD}
N 4500 -390 4500 -360 {lab=SP}
N 4500 -360 4500 -330 {lab=SP}
N 4500 -270 4500 -100 {lab=SU}
N 4500 -100 4500 70 {lab=SU}
N 4500 130 4500 160 {lab=SM}
N 4500 160 4500 190 {lab=SM}
N 4500 -100 4550 -100 {lab=SU}
N 4550 -100 4600 -100 {lab=SU}
N 4640 -200 4600 -200 {lab=SU}
N 4600 -200 4600 -100 {lab=SU}
N 4600 -100 4600 -40 {lab=SU}
N 4600 -40 4600 120 {lab=SU}
N 4600 120 4640 120 {lab=SU}
N 4600 -40 4640 -40 {lab=SU}
N 4500 -450 4500 -500 {lab=VDD}
N 4500 250 4500 620 {lab=VSS}
N -100 -500 110 -500 {lab=VDD}
N 110 -500 420 -500 {lab=VDD}
N 420 -500 800 -500 {lab=VDD}
N 800 -500 1000 -500 {lab=VDD}
N 1000 -500 2700 -500 {lab=VDD}
N 2700 -500 2960 -500 {lab=VDD}
N 2960 -500 3140 -500 {lab=VDD}
N 3140 -500 3320 -500 {lab=VDD}
N 3320 -500 3500 -500 {lab=VDD}
N 3500 -500 3680 -500 {lab=VDD}
N 3680 -500 3880 -500 {lab=VDD}
N 3880 -500 4100 -500 {lab=VDD}
N 4100 -500 4260 -500 {lab=VDD}
N 4260 -500 4500 -500 {lab=VDD}
N 4500 -500 5380 -500 {lab=VDD}
N -100 620 20 620 {lab=VSS}
N 20 620 200 620 {lab=VSS}
N 200 620 800 620 {lab=VSS}
N 800 620 2700 620 {lab=VSS}
N 2700 620 3680 620 {lab=VSS}
N 3680 620 3960 620 {lab=VSS}
N 3960 620 4100 620 {lab=VSS}
N 4100 620 4500 620 {lab=VSS}
N 4500 620 5380 620 {lab=VSS}
N 20 -200 20 -230 {lab=TAIL}
N 200 -200 200 -230 {lab=TAIL}
N 110 -360 110 -390 {lab=VDD}
N 20 100 20 130 {lab=VSS}
N 200 100 200 130 {lab=VSS}
N 420 -420 420 -450 {lab=VDD}
N 800 -420 800 -450 {lab=VDD}
N 800 100 800 130 {lab=VSS}
N 1000 -420 1000 -450 {lab=VDD}
N 1100 200 1100 230 {lab=VSS}
N 1250 200 1250 230 {lab=VSS}
N 1400 200 1400 230 {lab=VSS}
N 1550 200 1550 230 {lab=VSS}
N 1700 200 1700 230 {lab=VSS}
N 1850 200 1850 230 {lab=VSS}
N 2000 200 2000 230 {lab=VSS}
N 2150 200 2150 230 {lab=VSS}
N 2300 200 2300 230 {lab=VSS}
N 2450 200 2450 230 {lab=VSS}
N 1100 350 1100 380 {lab=VSS}
N 1250 350 1250 380 {lab=VSS}
N 1400 350 1400 380 {lab=VSS}
N 1550 350 1550 380 {lab=VSS}
N 1700 350 1700 380 {lab=VSS}
N 1850 350 1850 380 {lab=VSS}
N 2000 350 2000 380 {lab=VSS}
N 2150 350 2150 380 {lab=VSS}
N 2300 350 2300 380 {lab=VSS}
N 2450 350 2450 380 {lab=VSS}
N 1100 500 1100 530 {lab=VSS}
N 1250 500 1250 530 {lab=VSS}
N 1400 500 1400 530 {lab=VSS}
N 1550 500 1550 530 {lab=VSS}
N 1700 500 1700 530 {lab=VSS}
N 1850 500 1850 530 {lab=VSS}
N 2000 500 2000 530 {lab=VSS}
N 2150 500 2150 530 {lab=VSS}
N 2300 500 2300 530 {lab=VSS}
N 2700 -420 2700 -450 {lab=VDD}
N 2700 100 2700 130 {lab=VSS}
N 2960 -420 2960 -450 {lab=VDD}
N 3140 -420 3140 -450 {lab=VDD}
N 3320 -420 3320 -450 {lab=VDD}
N 3500 -420 3500 -450 {lab=VDD}
N 3680 -420 3680 -450 {lab=VDD}
N 3960 400 3960 380 {lab=S2}
N 3960 380 3960 370 {lab=S2}
N 3680 520 3680 550 {lab=VSS}
N 3960 520 3960 550 {lab=VSS}
N 4100 520 4100 550 {lab=VSS}
N 4100 -420 4100 -450 {lab=VDD}
N 4260 -420 4260 -450 {lab=VDD}
N 4500 -420 4500 -450 {lab=VDD}
N 4500 220 4500 250 {lab=VSS}
N 4680 120 4680 150 {lab=VSS}
T {reference ota} -100 -620 0 0 0.4 0.4 {}
T {pass device, reference
diode and resistor} 260 -620 0 0 0.4 0.4 {}
T {cascode
gate bias} 720 -620 0 0 0.4 0.4 {}
T {array gate biases} 920 -620 0 0 0.4 0.4 {}
T {reference outputs} 2880 -620 0 0 0.4 0.4 {}
T {constant-gm cell and its output} 3640 -620 0 0 0.4 0.4 {}
T {start-up} 4420 -620 0 0 0.4 0.4 {}
T {wire loads} 4840 -620 0 0 0.4 0.4 {}
T {sense line, opened by
the loop probe} 726 31 0 0 0.2 0.2 {}
T {one reference unit} 116 -329 0 0 0.2 0.2 {}
T {large for low offset} 26 -169 0 0 0.2 0.2 {}
T {large for low offset} 206 -169 0 0 0.2 0.2 {}
T {long load for offset} 26 131 0 0 0.2 0.2 {}
T {long load for offset} 206 131 0 0 0.2 0.2 {}
T {dominant pole} 256 161 0 0 0.2 0.2 {}
T {low vt for headroom at
ss} 426 -69 0 0 0.2 0.2 {}
T {matches the output vsd} 426 -269 0 0 0.2 0.2 {}
T {four units, 0.5% match} 426 -389 0 0 0.2 0.2 {}
T {mirror vsd 0.35 to 0.45
V} 806 -389 0 0 0.2 0.2 {}
T {about 2 uA} 806 131 0 0 0.2 0.2 {}
T {two units, low vbn
impedance} 1006 -389 0 0 0.2 0.2 {}
T {copy of the array
cascode, 29 units for
lsb = vref / (58 r_ref)} 1006 31 0 0 0.2 0.2 {}
T {array unit} 1106 231 0 0 0.2 0.2 {}
T {one unit} 2706 -389 0 0 0.2 0.2 {}
T {unit vds about 0.2 V} 2706 131 0 0 0.2 0.2 {}
T {two units} 2966 -389 0 0 0.2 0.2 {}
T {two units} 3146 -389 0 0 0.2 0.2 {}
T {one unit} 3326 -389 0 0 0.2 0.2 {}
T {twelve units} 3886 -409 0 0 0.2 0.2 {}
T {density and length of
the gm pair} 3686 -389 0 0 0.2 0.2 {}
T {four times the diode} 3966 431 0 0 0.2 0.2 {}
T {gate line, opened by the
loop probe} 3886 491 0 0 0.2 0.2 {}
T {long for 1:1 match} 3686 551 0 0 0.2 0.2 {}
T {long for 1:1 match} 3966 551 0 0 0.2 0.2 {}
T {ICGM 1.875 times the
cell current, 17 uA at
tt} 4106 551 0 0 0.2 0.2 {}
T {two reference units} 4106 -389 0 0 0.2 0.2 {}
T {four units, twice the
diode} 4266 -389 0 0 0.2 0.2 {}
T {4.8 reference units, so
the mirror's sink
follows the fold current} 3506 -389 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA} 4506 -389 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA} 4506 -269 0 0 0.2 0.2 {}
T {off once SU falls} 4686 -169 0 0 0.2 0.2 {}
C {ipin.sym} -100 -200 0 0 {name=p1 lab=VREF}
C {opin.sym} 920 -150 2 0 {name=p2 lab=VBN}
C {opin.sym} 2780 -150 0 0 {name=p3 lab=VBC}
C {opin.sym} 4260 -180 1 0 {name=p4 lab=ICGM}
C {opin.sym} 3500 -180 1 0 {name=p5 lab=IBMIR}
C {opin.sym} 2960 -180 1 0 {name=p6 lab=IBGM}
C {opin.sym} 3140 -180 1 0 {name=p7 lab=IBDISC}
C {opin.sym} 3320 -180 1 0 {name=p8 lab=IBCAL}
C {iopin.sym} -100 -500 2 0 {name=p9 lab=VDD}
C {iopin.sym} -100 620 2 0 {name=p10 lab=VSS}
C {lab_wire.sym} 150 -260 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 20 -60 0 0 {name=l2 sig_type=std_logic lab=OD}
C {lab_wire.sym} 200 -60 0 0 {name=l3 sig_type=std_logic lab=VG}
C {lab_wire.sym} 420 -360 0 0 {name=l4 sig_type=std_logic lab=PR}
C {lab_wire.sym} 420 -180 0 0 {name=l5 sig_type=std_logic lab=PD}
C {lab_wire.sym} 420 65 0 0 {name=l6 sig_type=std_logic lab=rr1}
C {lab_wire.sym} 420 135 0 0 {name=l7 sig_type=std_logic lab=rr2}
C {lab_wire.sym} 420 205 0 0 {name=l8 sig_type=std_logic lab=rr3}
C {lab_wire.sym} 420 275 0 0 {name=l9 sig_type=std_logic lab=rr4}
C {lab_wire.sym} 420 345 0 0 {name=l10 sig_type=std_logic lab=rr5}
C {lab_wire.sym} 420 415 0 0 {name=l11 sig_type=std_logic lab=rr6}
C {lab_wire.sym} 420 485 0 0 {name=l12 sig_type=std_logic lab=rr7}
C {lab_wire.sym} 420 -50 0 0 {name=l13 sig_type=std_logic lab=VR}
C {lab_wire.sym} 600 485 0 0 {name=l14 sig_type=std_logic lab=rr9}
C {lab_wire.sym} 600 415 0 0 {name=l15 sig_type=std_logic lab=rr10}
C {lab_wire.sym} 600 345 0 0 {name=l16 sig_type=std_logic lab=rr11}
C {lab_wire.sym} 600 275 0 0 {name=l17 sig_type=std_logic lab=rr12}
C {lab_wire.sym} 600 205 0 0 {name=l18 sig_type=std_logic lab=rr13}
C {lab_wire.sym} 600 135 0 0 {name=l19 sig_type=std_logic lab=rr14}
C {lab_wire.sym} 600 65 0 0 {name=l20 sig_type=std_logic lab=rr15}
C {lab_wire.sym} 510 570 0 0 {name=l21 sig_type=std_logic lab=rr8}
C {lab_pin.sym} 600 0 1 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 30 3 0 {name=l23 sig_type=std_logic lab=VS}
C {lab_wire.sym} 800 -150 0 0 {name=l24 sig_type=std_logic lab=VPC}
C {lab_wire.sym} 1000 -360 0 0 {name=l25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1100 230 3 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1250 230 3 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1210 200 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1400 230 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 200 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1550 230 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1510 200 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 230 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 200 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1850 230 3 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1810 200 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2000 230 3 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 200 0 0 {name=l39 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2150 230 3 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2110 200 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2300 230 3 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 200 0 0 {name=l43 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2450 230 3 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2410 200 0 0 {name=l45 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1100 380 3 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 350 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1250 380 3 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1210 350 0 0 {name=l49 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1400 380 3 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 350 0 0 {name=l51 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1550 380 3 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1510 350 0 0 {name=l53 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 380 3 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 350 0 0 {name=l55 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1850 380 3 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1810 350 0 0 {name=l57 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2000 380 3 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 350 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2150 380 3 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2110 350 0 0 {name=l61 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2300 380 3 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 350 0 0 {name=l63 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2450 380 3 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2410 350 0 0 {name=l65 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1100 530 3 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 500 0 0 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1250 530 3 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1210 500 0 0 {name=l69 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1400 530 3 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 500 0 0 {name=l71 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1550 530 3 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1510 500 0 0 {name=l73 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 530 3 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 500 0 0 {name=l75 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1850 530 3 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1810 500 0 0 {name=l77 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2000 530 3 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 500 0 0 {name=l79 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2150 530 3 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2110 500 0 0 {name=l81 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2300 530 3 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 500 0 0 {name=l83 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 1050 150 0 0 {name=l84 sig_type=std_logic lab=NB}
C {lab_wire.sym} 2700 -360 0 0 {name=l85 sig_type=std_logic lab=PC}
C {lab_wire.sym} 2960 -360 0 0 {name=l86 sig_type=std_logic lab=POG}
C {lab_wire.sym} 3140 -360 0 0 {name=l87 sig_type=std_logic lab=POD}
C {lab_wire.sym} 3320 -360 0 0 {name=l88 sig_type=std_logic lab=POK}
C {lab_wire.sym} 3500 -360 0 0 {name=l89 sig_type=std_logic lab=PGM}
C {lab_wire.sym} 3880 -405 0 0 {name=l90 sig_type=std_logic lab=rg1}
C {lab_wire.sym} 3880 -335 0 0 {name=l91 sig_type=std_logic lab=rg2}
C {lab_wire.sym} 3880 -265 0 0 {name=l92 sig_type=std_logic lab=rg3}
C {lab_wire.sym} 3880 -195 0 0 {name=l93 sig_type=std_logic lab=rg4}
C {lab_wire.sym} 3880 -125 0 0 {name=l94 sig_type=std_logic lab=rg5}
C {lab_wire.sym} 3920 -40 0 0 {name=l95 sig_type=std_logic lab=rg6}
C {lab_wire.sym} 3960 25 0 0 {name=l96 sig_type=std_logic lab=rg7}
C {lab_wire.sym} 3960 95 0 0 {name=l97 sig_type=std_logic lab=rg8}
C {lab_wire.sym} 3960 165 0 0 {name=l98 sig_type=std_logic lab=rg9}
C {lab_wire.sym} 3960 235 0 0 {name=l99 sig_type=std_logic lab=rg10}
C {lab_wire.sym} 3960 305 0 0 {name=l100 sig_type=std_logic lab=rg11}
C {lab_wire.sym} 3960 380 0 0 {name=l101 sig_type=std_logic lab=S2}
C {lab_wire.sym} 3680 100 0 0 {name=l102 sig_type=std_logic lab=G1}
C {lab_wire.sym} 3960 440 0 0 {name=l103 sig_type=std_logic lab=D2}
C {lab_wire.sym} 3740 490 0 0 {name=l104 sig_type=std_logic lab=D2S}
C {lab_wire.sym} 4100 -360 0 0 {name=l105 sig_type=std_logic lab=GQ}
C {lab_wire.sym} 4100 100 0 0 {name=l106 sig_type=std_logic lab=GP}
C {lab_wire.sym} 4260 -360 0 0 {name=l107 sig_type=std_logic lab=PGC}
C {lab_wire.sym} 4500 -360 0 0 {name=l108 sig_type=std_logic lab=SP}
C {lab_wire.sym} 4500 160 0 0 {name=l109 sig_type=std_logic lab=SM}
C {lab_wire.sym} 4550 -100 0 0 {name=l110 sig_type=std_logic lab=SU}
C {lab_pin.sym} 4680 -230 0 1 {name=l111 sig_type=std_logic lab=PD}
C {lab_pin.sym} 4680 -170 0 1 {name=l112 sig_type=std_logic lab=VG}
C {lab_pin.sym} 4680 -70 0 1 {name=l113 sig_type=std_logic lab=G1}
C {lab_pin.sym} 4680 -10 0 1 {name=l114 sig_type=std_logic lab=D2}
C {lab_pin.sym} 4680 90 0 1 {name=l115 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 4680 150 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4880 -30 1 0 {name=l117 sig_type=std_logic lab=VR}
C {lab_pin.sym} 4880 30 3 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4970 -30 1 0 {name=l119 sig_type=std_logic lab=VS}
C {lab_pin.sym} 4970 30 3 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5060 -30 1 0 {name=l121 sig_type=std_logic lab=VG}
C {lab_pin.sym} 5060 30 3 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5150 -30 1 0 {name=l123 sig_type=std_logic lab=PD}
C {lab_pin.sym} 5150 30 3 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5240 -30 1 0 {name=l125 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 5240 30 3 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5330 -30 1 0 {name=l127 sig_type=std_logic lab=G1}
C {lab_pin.sym} 5330 30 3 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4880 170 1 0 {name=l129 sig_type=std_logic lab=GP}
C {lab_pin.sym} 4880 230 3 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4970 170 1 0 {name=l131 sig_type=std_logic lab=D2}
C {lab_pin.sym} 4970 230 3 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5060 170 1 0 {name=l133 sig_type=std_logic lab=S2}
C {lab_pin.sym} 5060 230 3 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5150 170 1 0 {name=l135 sig_type=std_logic lab=SU}
C {lab_pin.sym} 5150 230 3 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5240 170 1 0 {name=l137 sig_type=std_logic lab=OD}
C {lab_pin.sym} 5240 230 3 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5330 170 1 0 {name=l139 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 5330 230 3 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5380 -500 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5380 620 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 370 1 0 {name=l143 sig_type=std_logic lab=S2}
C {lab_pin.sym} 240 -200 0 1 {name=l144 sig_type=std_logic lab=VS}
C {lab_pin.sym} 70 -360 0 0 {name=l145 sig_type=std_logic lab=PD}
C {lab_pin.sym} 250 160 3 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l148 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 420 -300 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 30 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 100 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 170 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 240 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 310 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 380 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 450 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 520 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 450 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 380 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 310 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 240 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 170 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 30 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 100 0 0 {name=l167 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 960 -420 0 0 {name=l168 sig_type=std_logic lab=PD}
C {lab_pin.sym} 960 -300 0 0 {name=l169 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1000 -300 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 0 0 0 {name=l171 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1000 0 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 -420 0 0 {name=l173 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2660 -300 0 0 {name=l174 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2700 -300 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -420 0 0 {name=l176 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2920 -300 0 0 {name=l177 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2960 -300 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3100 -420 0 0 {name=l179 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3100 -300 0 0 {name=l180 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 3140 -300 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 -420 0 0 {name=l182 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3280 -300 0 0 {name=l183 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 3320 -300 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3460 -420 0 0 {name=l185 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3460 -300 0 0 {name=l186 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 3500 -300 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3900 -440 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 -370 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 -300 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 -230 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 -160 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 -90 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 -10 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 60 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 130 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 200 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 270 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 340 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 480 3 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4060 -300 0 0 {name=l201 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 4100 -300 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 -300 0 0 {name=l203 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 4260 -300 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4460 -420 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4460 -300 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4500 -300 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4460 100 0 0 {name=l208 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4500 100 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4460 220 0 0 {name=l210 sig_type=std_logic lab=D2}
C {lab_pin.sym} 4680 -200 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4680 -40 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 30 2 0 {name=RR1 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 100 2 0 {name=RR2 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 170 2 0 {name=RR3 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 240 2 0 {name=RR4 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 310 2 0 {name=RR5 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 380 2 0 {name=RR6 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 450 2 0 {name=RR7 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 420 520 2 0 {name=RR8 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 520 0 0 {name=RR9 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=RR10 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 380 0 0 {name=RR11 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 310 0 0 {name=RR12 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 240 0 0 {name=RR13 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 170 0 0 {name=RR14 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=RR15 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 30 0 0 {name=RR16 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 0 2 0 {name=RS W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 90 -360 0 0 {name=MT L=8 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MIP L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 -200 0 1 {name=MIN L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 100 0 1 {name=MLD L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 100 0 0 {name=MLO L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 130 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MPS L=0.5 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MRC L=0.5 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -420 0 0 {name=MR L=8 W=64 nf=1 mult=1 ad=18.56 pd=128.6 as=18.56 ps=128.6 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -420 0 0 {name=MVP L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=MVN L=16 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -420 0 0 {name=MB L=8 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -300 0 0 {name=MBC L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MNC L=0.5 W=29 nf=1 mult=1 ad=8.41 pd=58.58 as=8.41 ps=58.58 nrd=0.01 nrs=0.01 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MN1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1230 200 0 0 {name=MN2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 200 0 0 {name=MN3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1530 200 0 0 {name=MN4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MN5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1830 200 0 0 {name=MN6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 200 0 0 {name=MN7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2130 200 0 0 {name=MN8 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 200 0 0 {name=MN9 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2430 200 0 0 {name=MN10 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 350 0 0 {name=MN11 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1230 350 0 0 {name=MN12 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 350 0 0 {name=MN13 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1530 350 0 0 {name=MN14 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 350 0 0 {name=MN15 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1830 350 0 0 {name=MN16 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 350 0 0 {name=MN17 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2130 350 0 0 {name=MN18 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 350 0 0 {name=MN19 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2430 350 0 0 {name=MN20 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 500 0 0 {name=MN21 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1230 500 0 0 {name=MN22 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 500 0 0 {name=MN23 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1530 500 0 0 {name=MN24 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 500 0 0 {name=MN25 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1830 500 0 0 {name=MN26 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 500 0 0 {name=MN27 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2130 500 0 0 {name=MN28 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 500 0 0 {name=MN29 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 -420 0 0 {name=MCB L=8 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 -300 0 0 {name=MCC L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2680 100 0 0 {name=MCD L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 -420 0 0 {name=MOG L=8 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 -300 0 0 {name=MOGC L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -420 0 0 {name=MOD L=8 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -300 0 0 {name=MODC L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -420 0 0 {name=MOK L=8 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -300 0 0 {name=MOKC L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3880 -440 2 0 {name=RG1 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3880 -370 2 0 {name=RG2 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3880 -300 2 0 {name=RG3 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3880 -230 2 0 {name=RG4 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3880 -160 2 0 {name=RG5 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3880 -90 2 0 {name=RG6 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3960 -10 2 0 {name=RG7 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3960 60 2 0 {name=RG8 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3960 130 2 0 {name=RG9 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3960 200 2 0 {name=RG10 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3960 270 2 0 {name=RG11 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3960 340 2 0 {name=RG12 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3660 -420 0 0 {name=MG1 L=0.35 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3940 400 0 0 {name=MG2 L=0.35 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3880 460 3 0 {name=RGS W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3700 520 0 1 {name=MGN1 L=8 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3980 520 0 1 {name=MGN2 L=8 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4080 520 0 0 {name=MGN3 L=8 W=7.5 nf=1 mult=1 ad=2.175 pd=15.58 as=2.175 ps=15.58 nrd=0.03867 nrs=0.03867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 -300 0 0 {name=MGPC L=0.5 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4120 -420 0 1 {name=MGP L=8 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4240 -420 0 0 {name=MOC L=8 W=64 nf=1 mult=1 ad=18.56 pd=128.6 as=18.56 ps=128.6 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4240 -300 0 0 {name=MOCC L=0.5 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 -420 0 0 {name=MOM L=8 W=76.8 nf=1 mult=1 ad=22.27 pd=154.2 as=22.27 ps=154.2 nrd=0.003776 nrs=0.003776 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 -300 0 0 {name=MOMC L=0.5 W=38.4 nf=1 mult=1 ad=11.14 pd=77.38 as=11.14 ps=77.38 nrd=0.007552 nrs=0.007552 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4480 -420 0 0 {name=MSU1 L=15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4480 -300 0 0 {name=MSU2 L=15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4480 100 0 0 {name=MSA L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4480 220 0 0 {name=MSB L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4660 -200 0 0 {name=MKR L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4660 -40 0 0 {name=MKG L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4660 120 0 0 {name=MKC L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 4880 0 0 0 {name=Cw_vr m=1 value=10f}
C {capa.sym} 4970 0 0 0 {name=Cw_vs m=1 value=5f}
C {capa.sym} 5060 0 0 0 {name=Cw_vg m=1 value=5f}
C {capa.sym} 5150 0 0 0 {name=Cw_pd m=1 value=20f}
C {capa.sym} 5240 0 0 0 {name=Cw_vpc m=1 value=20f}
C {capa.sym} 5330 0 0 0 {name=Cw_g1 m=1 value=10f}
C {capa.sym} 4880 200 0 0 {name=Cw_gp m=1 value=10f}
C {capa.sym} 4970 200 0 0 {name=Cw_d2 m=1 value=5f}
C {capa.sym} 5060 200 0 0 {name=Cw_s2 m=1 value=5f}
C {capa.sym} 5150 200 0 0 {name=Cw_su m=1 value=2f}
C {capa.sym} 5240 200 0 0 {name=Cw_od m=1 value=2f}
C {capa.sym} 5330 200 0 0 {name=Cw_tail m=1 value=3f}
