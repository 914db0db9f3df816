v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 -230 60 -300 {lab=IDAC}
N 60 -170 60 -140 {lab=sb0}
N 60 -140 60 -110 {lab=sb0}
N 20 -200 -20 -200 {lab=B0}
N 60 -50 60 -15 {lab=nb0}
N 60 -15 60 20 {lab=nb0}
N 60 20 60 50 {lab=nb0}
N 60 110 60 220 {lab=VSS}
N 310 -230 310 -300 {lab=IDAC}
N 310 -170 310 -140 {lab=sb1}
N 310 -140 310 -110 {lab=sb1}
N 270 -200 230 -200 {lab=B1}
N 310 -50 310 -15 {lab=nb1}
N 310 -15 310 20 {lab=nb1}
N 310 20 310 50 {lab=nb1}
N 310 110 310 220 {lab=VSS}
N 460 20 460 50 {lab=nb1}
N 460 110 460 220 {lab=VSS}
N 310 20 460 20 {lab=nb1}
N 710 -230 710 -300 {lab=IDAC}
N 710 -170 710 -140 {lab=sb2}
N 710 -140 710 -110 {lab=sb2}
N 670 -200 630 -200 {lab=B2}
N 710 -50 710 -15 {lab=nb2}
N 710 -15 710 20 {lab=nb2}
N 710 20 710 50 {lab=nb2}
N 710 110 710 220 {lab=VSS}
N 860 20 860 50 {lab=nb2}
N 860 110 860 220 {lab=VSS}
N 710 20 860 20 {lab=nb2}
N 1010 20 1010 50 {lab=nb2}
N 1010 110 1010 220 {lab=VSS}
N 860 20 1010 20 {lab=nb2}
N 1160 20 1160 50 {lab=nb2}
N 1160 110 1160 220 {lab=VSS}
N 1010 20 1160 20 {lab=nb2}
N 1410 -230 1410 -300 {lab=IDAC}
N 1410 -170 1410 -140 {lab=st0}
N 1410 -140 1410 -110 {lab=st0}
N 1370 -200 1330 -200 {lab=T0}
N 1410 -50 1410 -15 {lab=nt0}
N 1410 -15 1410 20 {lab=nt0}
N 1410 20 1410 50 {lab=nt0}
N 1410 110 1410 220 {lab=VSS}
N 1560 20 1560 50 {lab=nt0}
N 1560 110 1560 220 {lab=VSS}
N 1410 20 1560 20 {lab=nt0}
N 1710 20 1710 50 {lab=nt0}
N 1710 110 1710 220 {lab=VSS}
N 1560 20 1710 20 {lab=nt0}
N 1860 20 1860 50 {lab=nt0}
N 1860 110 1860 220 {lab=VSS}
N 1710 20 1860 20 {lab=nt0}
N 2010 20 2010 50 {lab=nt0}
N 2010 110 2010 220 {lab=VSS}
N 1860 20 2010 20 {lab=nt0}
N 2160 20 2160 50 {lab=nt0}
N 2160 110 2160 220 {lab=VSS}
N 2010 20 2160 20 {lab=nt0}
N 2310 20 2310 50 {lab=nt0}
N 2310 110 2310 220 {lab=VSS}
N 2160 20 2310 20 {lab=nt0}
N 2460 20 2460 50 {lab=nt0}
N 2460 110 2460 220 {lab=VSS}
N 2310 20 2460 20 {lab=nt0}
N 2710 -230 2710 -300 {lab=IDAC}
N 2710 -170 2710 -140 {lab=st1}
N 2710 -140 2710 -110 {lab=st1}
N 2670 -200 2630 -200 {lab=T1}
N 2710 -50 2710 -15 {lab=nt1}
N 2710 -15 2710 20 {lab=nt1}
N 2710 20 2710 50 {lab=nt1}
N 2710 110 2710 220 {lab=VSS}
N 2860 20 2860 50 {lab=nt1}
N 2860 110 2860 220 {lab=VSS}
N 2710 20 2860 20 {lab=nt1}
N 3010 20 3010 50 {lab=nt1}
N 3010 110 3010 220 {lab=VSS}
N 2860 20 3010 20 {lab=nt1}
N 3160 20 3160 50 {lab=nt1}
N 3160 110 3160 220 {lab=VSS}
N 3010 20 3160 20 {lab=nt1}
N 3310 20 3310 50 {lab=nt1}
N 3310 110 3310 220 {lab=VSS}
N 3160 20 3310 20 {lab=nt1}
N 3460 20 3460 50 {lab=nt1}
N 3460 110 3460 220 {lab=VSS}
N 3310 20 3460 20 {lab=nt1}
N 3610 20 3610 50 {lab=nt1}
N 3610 110 3610 220 {lab=VSS}
N 3460 20 3610 20 {lab=nt1}
N 3760 20 3760 50 {lab=nt1}
N 3760 110 3760 220 {lab=VSS}
N 3610 20 3760 20 {lab=nt1}
N 4010 -230 4010 -300 {lab=IDAC}
N 4010 -170 4010 -140 {lab=st2}
N 4010 -140 4010 -110 {lab=st2}
N 3970 -200 3930 -200 {lab=T2}
N 4010 -50 4010 -15 {lab=nt2}
N 4010 -15 4010 20 {lab=nt2}
N 4010 20 4010 50 {lab=nt2}
N 4010 110 4010 220 {lab=VSS}
N 4160 20 4160 50 {lab=nt2}
N 4160 110 4160 220 {lab=VSS}
N 4010 20 4160 20 {lab=nt2}
N 4310 20 4310 50 {lab=nt2}
N 4310 110 4310 220 {lab=VSS}
N 4160 20 4310 20 {lab=nt2}
N 4460 20 4460 50 {lab=nt2}
N 4460 110 4460 220 {lab=VSS}
N 4310 20 4460 20 {lab=nt2}
N 4610 20 4610 50 {lab=nt2}
N 4610 110 4610 220 {lab=VSS}
N 4460 20 4610 20 {lab=nt2}
N 4760 20 4760 50 {lab=nt2}
N 4760 110 4760 220 {lab=VSS}
N 4610 20 4760 20 {lab=nt2}
N 4910 20 4910 50 {lab=nt2}
N 4910 110 4910 220 {lab=VSS}
N 4760 20 4910 20 {lab=nt2}
N 5060 20 5060 50 {lab=nt2}
N 5060 110 5060 220 {lab=VSS}
N 4910 20 5060 20 {lab=nt2}
N 5310 -230 5310 -300 {lab=IDAC}
N 5310 -170 5310 -140 {lab=st3}
N 5310 -140 5310 -110 {lab=st3}
N 5270 -200 5230 -200 {lab=T3}
N 5310 -50 5310 -15 {lab=nt3}
N 5310 -15 5310 20 {lab=nt3}
N 5310 20 5310 50 {lab=nt3}
N 5310 110 5310 220 {lab=VSS}
N 5460 20 5460 50 {lab=nt3}
N 5460 110 5460 220 {lab=VSS}
N 5310 20 5460 20 {lab=nt3}
N 5610 20 5610 50 {lab=nt3}
N 5610 110 5610 220 {lab=VSS}
N 5460 20 5610 20 {lab=nt3}
N 5760 20 5760 50 {lab=nt3}
N 5760 110 5760 220 {lab=VSS}
N 5610 20 5760 20 {lab=nt3}
N 5910 20 5910 50 {lab=nt3}
N 5910 110 5910 220 {lab=VSS}
N 5760 20 5910 20 {lab=nt3}
N 6060 20 6060 50 {lab=nt3}
N 6060 110 6060 220 {lab=VSS}
N 5910 20 6060 20 {lab=nt3}
N 6210 20 6210 50 {lab=nt3}
N 6210 110 6210 220 {lab=VSS}
N 6060 20 6210 20 {lab=nt3}
N 6360 20 6360 50 {lab=nt3}
N 6360 110 6360 220 {lab=VSS}
N 6210 20 6360 20 {lab=nt3}
N 6610 -230 6610 -300 {lab=IDAC}
N 6610 -170 6610 -140 {lab=st4}
N 6610 -140 6610 -110 {lab=st4}
N 6570 -200 6530 -200 {lab=T4}
N 6610 -50 6610 -15 {lab=nt4}
N 6610 -15 6610 20 {lab=nt4}
N 6610 20 6610 50 {lab=nt4}
N 6610 110 6610 220 {lab=VSS}
N 6760 20 6760 50 {lab=nt4}
N 6760 110 6760 220 {lab=VSS}
N 6610 20 6760 20 {lab=nt4}
N 6910 20 6910 50 {lab=nt4}
N 6910 110 6910 220 {lab=VSS}
N 6760 20 6910 20 {lab=nt4}
N 7060 20 7060 50 {lab=nt4}
N 7060 110 7060 220 {lab=VSS}
N 6910 20 7060 20 {lab=nt4}
N 7210 20 7210 50 {lab=nt4}
N 7210 110 7210 220 {lab=VSS}
N 7060 20 7210 20 {lab=nt4}
N 7360 20 7360 50 {lab=nt4}
N 7360 110 7360 220 {lab=VSS}
N 7210 20 7360 20 {lab=nt4}
N 7510 20 7510 50 {lab=nt4}
N 7510 110 7510 220 {lab=VSS}
N 7360 20 7510 20 {lab=nt4}
N 7660 20 7660 50 {lab=nt4}
N 7660 110 7660 220 {lab=VSS}
N 7510 20 7660 20 {lab=nt4}
N 7910 -230 7910 -300 {lab=IDAC}
N 7910 -170 7910 -140 {lab=st5}
N 7910 -140 7910 -110 {lab=st5}
N 7870 -200 7830 -200 {lab=T5}
N 7910 -50 7910 -15 {lab=nt5}
N 7910 -15 7910 20 {lab=nt5}
N 7910 20 7910 50 {lab=nt5}
N 7910 110 7910 220 {lab=VSS}
N 8060 20 8060 50 {lab=nt5}
N 8060 110 8060 220 {lab=VSS}
N 7910 20 8060 20 {lab=nt5}
N 8210 20 8210 50 {lab=nt5}
N 8210 110 8210 220 {lab=VSS}
N 8060 20 8210 20 {lab=nt5}
N 8360 20 8360 50 {lab=nt5}
N 8360 110 8360 220 {lab=VSS}
N 8210 20 8360 20 {lab=nt5}
N 8510 20 8510 50 {lab=nt5}
N 8510 110 8510 220 {lab=VSS}
N 8360 20 8510 20 {lab=nt5}
N 8660 20 8660 50 {lab=nt5}
N 8660 110 8660 220 {lab=VSS}
N 8510 20 8660 20 {lab=nt5}
N 8810 20 8810 50 {lab=nt5}
N 8810 110 8810 220 {lab=VSS}
N 8660 20 8810 20 {lab=nt5}
N 8960 20 8960 50 {lab=nt5}
N 8960 110 8960 220 {lab=VSS}
N 8810 20 8960 20 {lab=nt5}
N 9210 -230 9210 -300 {lab=IDAC}
N 9210 -170 9210 -140 {lab=st6}
N 9210 -140 9210 -110 {lab=st6}
N 9170 -200 9130 -200 {lab=T6}
N 9210 -50 9210 -15 {lab=nt6}
N 9210 -15 9210 20 {lab=nt6}
N 9210 20 9210 50 {lab=nt6}
N 9210 110 9210 220 {lab=VSS}
N 9360 20 9360 50 {lab=nt6}
N 9360 110 9360 220 {lab=VSS}
N 9210 20 9360 20 {lab=nt6}
N 9510 20 9510 50 {lab=nt6}
N 9510 110 9510 220 {lab=VSS}
N 9360 20 9510 20 {lab=nt6}
N 9660 20 9660 50 {lab=nt6}
N 9660 110 9660 220 {lab=VSS}
N 9510 20 9660 20 {lab=nt6}
N 9810 20 9810 50 {lab=nt6}
N 9810 110 9810 220 {lab=VSS}
N 9660 20 9810 20 {lab=nt6}
N 9960 20 9960 50 {lab=nt6}
N 9960 110 9960 220 {lab=VSS}
N 9810 20 9960 20 {lab=nt6}
N 10110 20 10110 50 {lab=nt6}
N 10110 110 10110 220 {lab=VSS}
N 9960 20 10110 20 {lab=nt6}
N 10260 20 10260 50 {lab=nt6}
N 10260 110 10260 220 {lab=VSS}
N 10110 20 10260 20 {lab=nt6}
N 60 -300 310 -300 {lab=IDAC}
N 310 -300 710 -300 {lab=IDAC}
N 710 -300 1410 -300 {lab=IDAC}
N 1410 -300 2710 -300 {lab=IDAC}
N 2710 -300 4010 -300 {lab=IDAC}
N 4010 -300 5310 -300 {lab=IDAC}
N 5310 -300 6610 -300 {lab=IDAC}
N 6610 -300 7910 -300 {lab=IDAC}
N 7910 -300 9210 -300 {lab=IDAC}
N 9210 -300 10450 -300 {lab=IDAC}
N -200 -80 -140 -80 {lab=VBC}
N -200 80 -140 80 {lab=VBN}
N -100 220 60 220 {lab=VSS}
N 60 220 310 220 {lab=VSS}
N 310 220 460 220 {lab=VSS}
N 460 220 710 220 {lab=VSS}
N 710 220 860 220 {lab=VSS}
N 860 220 1010 220 {lab=VSS}
N 1010 220 1160 220 {lab=VSS}
N 1160 220 1410 220 {lab=VSS}
N 1410 220 1560 220 {lab=VSS}
N 1560 220 1710 220 {lab=VSS}
N 1710 220 1860 220 {lab=VSS}
N 1860 220 2010 220 {lab=VSS}
N 2010 220 2160 220 {lab=VSS}
N 2160 220 2310 220 {lab=VSS}
N 2310 220 2460 220 {lab=VSS}
N 2460 220 2710 220 {lab=VSS}
N 2710 220 2860 220 {lab=VSS}
N 2860 220 3010 220 {lab=VSS}
N 3010 220 3160 220 {lab=VSS}
N 3160 220 3310 220 {lab=VSS}
N 3310 220 3460 220 {lab=VSS}
N 3460 220 3610 220 {lab=VSS}
N 3610 220 3760 220 {lab=VSS}
N 3760 220 4010 220 {lab=VSS}
N 4010 220 4160 220 {lab=VSS}
N 4160 220 4310 220 {lab=VSS}
N 4310 220 4460 220 {lab=VSS}
N 4460 220 4610 220 {lab=VSS}
N 4610 220 4760 220 {lab=VSS}
N 4760 220 4910 220 {lab=VSS}
N 4910 220 5060 220 {lab=VSS}
N 5060 220 5310 220 {lab=VSS}
N 5310 220 5460 220 {lab=VSS}
N 5460 220 5610 220 {lab=VSS}
N 5610 220 5760 220 {lab=VSS}
N 5760 220 5910 220 {lab=VSS}
N 5910 220 6060 220 {lab=VSS}
N 6060 220 6210 220 {lab=VSS}
N 6210 220 6360 220 {lab=VSS}
N 6360 220 6610 220 {lab=VSS}
N 6610 220 6760 220 {lab=VSS}
N 6760 220 6910 220 {lab=VSS}
N 6910 220 7060 220 {lab=VSS}
N 7060 220 7210 220 {lab=VSS}
N 7210 220 7360 220 {lab=VSS}
N 7360 220 7510 220 {lab=VSS}
N 7510 220 7660 220 {lab=VSS}
N 7660 220 7910 220 {lab=VSS}
N 7910 220 8060 220 {lab=VSS}
N 8060 220 8210 220 {lab=VSS}
N 8210 220 8360 220 {lab=VSS}
N 8360 220 8510 220 {lab=VSS}
N 8510 220 8660 220 {lab=VSS}
N 8660 220 8810 220 {lab=VSS}
N 8810 220 8960 220 {lab=VSS}
N 8960 220 9210 220 {lab=VSS}
N 9210 220 9360 220 {lab=VSS}
N 9360 220 9510 220 {lab=VSS}
N 9510 220 9660 220 {lab=VSS}
N 9660 220 9810 220 {lab=VSS}
N 9810 220 9960 220 {lab=VSS}
N 9960 220 10110 220 {lab=VSS}
N 10110 220 10260 220 {lab=VSS}
N 10260 220 10450 220 {lab=VSS}
N 60 80 60 110 {lab=VSS}
N 310 80 310 110 {lab=VSS}
N 460 80 460 110 {lab=VSS}
N 710 80 710 110 {lab=VSS}
N 860 80 860 110 {lab=VSS}
N 1010 80 1010 110 {lab=VSS}
N 1160 80 1160 110 {lab=VSS}
N 1410 80 1410 110 {lab=VSS}
N 1560 80 1560 110 {lab=VSS}
N 1710 80 1710 110 {lab=VSS}
N 1860 80 1860 110 {lab=VSS}
N 2010 80 2010 110 {lab=VSS}
N 2160 80 2160 110 {lab=VSS}
N 2310 80 2310 110 {lab=VSS}
N 2460 80 2460 110 {lab=VSS}
N 2710 80 2710 110 {lab=VSS}
N 2860 80 2860 110 {lab=VSS}
N 3010 80 3010 110 {lab=VSS}
N 3160 80 3160 110 {lab=VSS}
N 3310 80 3310 110 {lab=VSS}
N 3460 80 3460 110 {lab=VSS}
N 3610 80 3610 110 {lab=VSS}
N 3760 80 3760 110 {lab=VSS}
N 4010 80 4010 110 {lab=VSS}
N 4160 80 4160 110 {lab=VSS}
N 4310 80 4310 110 {lab=VSS}
N 4460 80 4460 110 {lab=VSS}
N 4610 80 4610 110 {lab=VSS}
N 4760 80 4760 110 {lab=VSS}
N 4910 80 4910 110 {lab=VSS}
N 5060 80 5060 110 {lab=VSS}
N 5310 80 5310 110 {lab=VSS}
N 5460 80 5460 110 {lab=VSS}
N 5610 80 5610 110 {lab=VSS}
N 5760 80 5760 110 {lab=VSS}
N 5910 80 5910 110 {lab=VSS}
N 6060 80 6060 110 {lab=VSS}
N 6210 80 6210 110 {lab=VSS}
N 6360 80 6360 110 {lab=VSS}
N 6610 80 6610 110 {lab=VSS}
N 6760 80 6760 110 {lab=VSS}
N 6910 80 6910 110 {lab=VSS}
N 7060 80 7060 110 {lab=VSS}
N 7210 80 7210 110 {lab=VSS}
N 7360 80 7360 110 {lab=VSS}
N 7510 80 7510 110 {lab=VSS}
N 7660 80 7660 110 {lab=VSS}
N 7910 80 7910 110 {lab=VSS}
N 8060 80 8060 110 {lab=VSS}
N 8210 80 8210 110 {lab=VSS}
N 8360 80 8360 110 {lab=VSS}
N 8510 80 8510 110 {lab=VSS}
N 8660 80 8660 110 {lab=VSS}
N 8810 80 8810 110 {lab=VSS}
N 8960 80 8960 110 {lab=VSS}
N 9210 80 9210 110 {lab=VSS}
N 9360 80 9360 110 {lab=VSS}
N 9510 80 9510 110 {lab=VSS}
N 9660 80 9660 110 {lab=VSS}
N 9810 80 9810 110 {lab=VSS}
N 9960 80 9960 110 {lab=VSS}
N 10110 80 10110 110 {lab=VSS}
N 10260 80 10260 110 {lab=VSS}
T {binary cell 0,
1 unit} -40 -420 0 0 0.4 0.4 {}
T {binary cell 1,
2 units} 210 -420 0 0 0.4 0.4 {}
T {binary cell 2,
4 units} 610 -420 0 0 0.4 0.4 {}
T {thermometer cell 0,
8 units} 1310 -420 0 0 0.4 0.4 {}
T {thermometer cell 1,
8 units} 2610 -420 0 0 0.4 0.4 {}
T {thermometer cell 2,
8 units} 3910 -420 0 0 0.4 0.4 {}
T {thermometer cell 3,
8 units} 5210 -420 0 0 0.4 0.4 {}
T {thermometer cell 4,
8 units} 6510 -420 0 0 0.4 0.4 {}
T {thermometer cell 5,
8 units} 7810 -420 0 0 0.4 0.4 {}
T {thermometer cell 6,
8 units} 9110 -420 0 0 0.4 0.4 {}
T {16 um2 for 1% match} 66 111 0 0 0.2 0.2 {}
T {saturated down to 0.4 V} 66 -49 0 0 0.2 0.2 {}
T {millivolt drop at 2.2 uA} 66 -169 0 0 0.2 0.2 {}
T {16 um2 for 1% match} 316 111 0 0 0.2 0.2 {}
T {saturated down to 0.4 V} 316 -49 0 0 0.2 0.2 {}
T {millivolt drop at 2.2 uA} 316 -169 0 0 0.2 0.2 {}
T {16 um2 for 1% match} 716 111 0 0 0.2 0.2 {}
T {saturated down to 0.4 V} 716 -49 0 0 0.2 0.2 {}
T {millivolt drop at 2.2 uA} 716 -169 0 0 0.2 0.2 {}
T {16 um2 for 1% match} 1416 111 0 0 0.2 0.2 {}
T {saturated down to 0.4 V} 1416 -49 0 0 0.2 0.2 {}
T {millivolt drop at 2.2 uA} 1416 -169 0 0 0.2 0.2 {}
T {16 um2 for 1% match} 2716 111 0 0 0.2 0.2 {}
T {saturated down to 0.4 V} 2716 -49 0 0 0.2 0.2 {}
T {millivolt drop at 2.2 uA} 2716 -169 0 0 0.2 0.2 {}
T {16 um2 for 1% match} 4016 111 0 0 0.2 0.2 {}
T {saturated down to 0.4 V} 4016 -49 0 0 0.2 0.2 {}
T {millivolt drop at 2.2 uA} 4016 -169 0 0 0.2 0.2 {}
T {16 um2 for 1% match} 5316 111 0 0 0.2 0.2 {}
T {saturated down to 0.4 V} 5316 -49 0 0 0.2 0.2 {}
T {millivolt drop at 2.2 uA} 5316 -169 0 0 0.2 0.2 {}
T {16 um2 for 1% match} 6616 111 0 0 0.2 0.2 {}
T {saturated down to 0.4 V} 6616 -49 0 0 0.2 0.2 {}
T {millivolt drop at 2.2 uA} 6616 -169 0 0 0.2 0.2 {}
T {16 um2 for 1% match} 7916 111 0 0 0.2 0.2 {}
T {saturated down to 0.4 V} 7916 -49 0 0 0.2 0.2 {}
T {millivolt drop at 2.2 uA} 7916 -169 0 0 0.2 0.2 {}
T {16 um2 for 1% match} 9216 111 0 0 0.2 0.2 {}
T {saturated down to 0.4 V} 9216 -49 0 0 0.2 0.2 {}
T {millivolt drop at 2.2 uA} 9216 -169 0 0 0.2 0.2 {}
C {ipin.sym} -20 -200 0 0 {name=p1 lab=B0}
C {ipin.sym} 230 -200 0 0 {name=p2 lab=B1}
C {ipin.sym} 630 -200 0 0 {name=p3 lab=B2}
C {ipin.sym} 1330 -200 0 0 {name=p4 lab=T0}
C {ipin.sym} 2630 -200 0 0 {name=p5 lab=T1}
C {ipin.sym} 3930 -200 0 0 {name=p6 lab=T2}
C {ipin.sym} 5230 -200 0 0 {name=p7 lab=T3}
C {ipin.sym} 6530 -200 0 0 {name=p8 lab=T4}
C {ipin.sym} 7830 -200 0 0 {name=p9 lab=T5}
C {ipin.sym} 9130 -200 0 0 {name=p10 lab=T6}
C {opin.sym} 10450 -300 0 0 {name=p11 lab=IDAC}
C {ipin.sym} -200 80 0 0 {name=p12 lab=VBN}
C {ipin.sym} -200 -80 0 0 {name=p13 lab=VBC}
C {iopin.sym} -100 220 2 0 {name=p14 lab=VSS}
C {lab_wire.sym} 60 -140 0 0 {name=l1 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 20 -80 0 0 {name=l2 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 20 80 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 60 -15 0 0 {name=l4 sig_type=std_logic lab=nb0}
C {lab_wire.sym} 310 -140 0 0 {name=l5 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 270 -80 0 0 {name=l6 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 270 80 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 80 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 310 -15 0 0 {name=l9 sig_type=std_logic lab=nb1}
C {lab_wire.sym} 710 -140 0 0 {name=l10 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 670 -80 0 0 {name=l11 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 670 80 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 80 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 970 80 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1120 80 0 0 {name=l15 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 710 -15 0 0 {name=l16 sig_type=std_logic lab=nb2}
C {lab_wire.sym} 1410 -140 0 0 {name=l17 sig_type=std_logic lab=st0}
C {lab_pin.sym} 1370 -80 0 0 {name=l18 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1370 80 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 80 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1670 80 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 80 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1970 80 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 80 0 0 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2270 80 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 80 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 1410 -15 0 0 {name=l27 sig_type=std_logic lab=nt0}
C {lab_wire.sym} 2710 -140 0 0 {name=l28 sig_type=std_logic lab=st1}
C {lab_pin.sym} 2670 -80 0 0 {name=l29 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2670 80 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2820 80 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2970 80 0 0 {name=l32 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3120 80 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3270 80 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3420 80 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3570 80 0 0 {name=l36 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3720 80 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 2710 -15 0 0 {name=l38 sig_type=std_logic lab=nt1}
C {lab_wire.sym} 4010 -140 0 0 {name=l39 sig_type=std_logic lab=st2}
C {lab_pin.sym} 3970 -80 0 0 {name=l40 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 3970 80 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4120 80 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4270 80 0 0 {name=l43 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4420 80 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4570 80 0 0 {name=l45 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4720 80 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4870 80 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5020 80 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 4010 -15 0 0 {name=l49 sig_type=std_logic lab=nt2}
C {lab_wire.sym} 5310 -140 0 0 {name=l50 sig_type=std_logic lab=st3}
C {lab_pin.sym} 5270 -80 0 0 {name=l51 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 5270 80 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5420 80 0 0 {name=l53 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5570 80 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5720 80 0 0 {name=l55 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5870 80 0 0 {name=l56 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6020 80 0 0 {name=l57 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6170 80 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6320 80 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 5310 -15 0 0 {name=l60 sig_type=std_logic lab=nt3}
C {lab_wire.sym} 6610 -140 0 0 {name=l61 sig_type=std_logic lab=st4}
C {lab_pin.sym} 6570 -80 0 0 {name=l62 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 6570 80 0 0 {name=l63 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6720 80 0 0 {name=l64 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6870 80 0 0 {name=l65 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 7020 80 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 7170 80 0 0 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 7320 80 0 0 {name=l68 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 7470 80 0 0 {name=l69 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 7620 80 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 6610 -15 0 0 {name=l71 sig_type=std_logic lab=nt4}
C {lab_wire.sym} 7910 -140 0 0 {name=l72 sig_type=std_logic lab=st5}
C {lab_pin.sym} 7870 -80 0 0 {name=l73 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 7870 80 0 0 {name=l74 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 8020 80 0 0 {name=l75 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 8170 80 0 0 {name=l76 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 8320 80 0 0 {name=l77 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 8470 80 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 8620 80 0 0 {name=l79 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 8770 80 0 0 {name=l80 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 8920 80 0 0 {name=l81 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 7910 -15 0 0 {name=l82 sig_type=std_logic lab=nt5}
C {lab_wire.sym} 9210 -140 0 0 {name=l83 sig_type=std_logic lab=st6}
C {lab_pin.sym} 9170 -80 0 0 {name=l84 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 9170 80 0 0 {name=l85 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 9320 80 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 9470 80 0 0 {name=l87 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 9620 80 0 0 {name=l88 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 9770 80 0 0 {name=l89 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 9920 80 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 10070 80 0 0 {name=l91 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 10220 80 0 0 {name=l92 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 9210 -15 0 0 {name=l93 sig_type=std_logic lab=nt6}
C {lab_pin.sym} -140 -80 0 1 {name=l94 sig_type=std_logic lab=VBC}
C {lab_pin.sym} -140 80 0 1 {name=l95 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 10450 220 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -200 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -80 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 310 -200 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 310 -80 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 710 -200 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 710 -80 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 -200 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 -80 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2710 -200 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2710 -80 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4010 -200 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4010 -80 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5310 -200 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5310 -80 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6610 -200 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6610 -80 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7910 -200 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7910 -80 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9210 -200 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9210 -80 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 80 0 0 {name=MUb0_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 -80 0 0 {name=MCb0 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 -200 0 0 {name=MSb0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 290 80 0 0 {name=MUb1_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 80 0 0 {name=MUb1_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 290 -80 0 0 {name=MCb1 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 290 -200 0 0 {name=MSb1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 690 80 0 0 {name=MUb2_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 80 0 0 {name=MUb2_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 990 80 0 0 {name=MUb2_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 80 0 0 {name=MUb2_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 690 -80 0 0 {name=MCb2 L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 690 -200 0 0 {name=MSb2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1390 80 0 0 {name=MUt0_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 80 0 0 {name=MUt0_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1690 80 0 0 {name=MUt0_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 80 0 0 {name=MUt0_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1990 80 0 0 {name=MUt0_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 80 0 0 {name=MUt0_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2290 80 0 0 {name=MUt0_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 80 0 0 {name=MUt0_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1390 -80 0 0 {name=MCt0 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1390 -200 0 0 {name=MSt0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2690 80 0 0 {name=MUt1_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 80 0 0 {name=MUt1_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2990 80 0 0 {name=MUt1_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3140 80 0 0 {name=MUt1_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3290 80 0 0 {name=MUt1_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3440 80 0 0 {name=MUt1_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3590 80 0 0 {name=MUt1_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3740 80 0 0 {name=MUt1_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2690 -80 0 0 {name=MCt1 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2690 -200 0 0 {name=MSt1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3990 80 0 0 {name=MUt2_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4140 80 0 0 {name=MUt2_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4290 80 0 0 {name=MUt2_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4440 80 0 0 {name=MUt2_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4590 80 0 0 {name=MUt2_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4740 80 0 0 {name=MUt2_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4890 80 0 0 {name=MUt2_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5040 80 0 0 {name=MUt2_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3990 -80 0 0 {name=MCt2 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3990 -200 0 0 {name=MSt2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5290 80 0 0 {name=MUt3_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5440 80 0 0 {name=MUt3_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5590 80 0 0 {name=MUt3_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5740 80 0 0 {name=MUt3_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5890 80 0 0 {name=MUt3_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6040 80 0 0 {name=MUt3_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6190 80 0 0 {name=MUt3_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6340 80 0 0 {name=MUt3_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5290 -80 0 0 {name=MCt3 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5290 -200 0 0 {name=MSt3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6590 80 0 0 {name=MUt4_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6740 80 0 0 {name=MUt4_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6890 80 0 0 {name=MUt4_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7040 80 0 0 {name=MUt4_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7190 80 0 0 {name=MUt4_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7340 80 0 0 {name=MUt4_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7490 80 0 0 {name=MUt4_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7640 80 0 0 {name=MUt4_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6590 -80 0 0 {name=MCt4 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6590 -200 0 0 {name=MSt4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7890 80 0 0 {name=MUt5_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8040 80 0 0 {name=MUt5_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8190 80 0 0 {name=MUt5_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8340 80 0 0 {name=MUt5_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8490 80 0 0 {name=MUt5_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8640 80 0 0 {name=MUt5_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8790 80 0 0 {name=MUt5_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8940 80 0 0 {name=MUt5_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7890 -80 0 0 {name=MCt5 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7890 -200 0 0 {name=MSt5 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9190 80 0 0 {name=MUt6_0 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9340 80 0 0 {name=MUt6_1 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9490 80 0 0 {name=MUt6_2 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9640 80 0 0 {name=MUt6_3 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9790 80 0 0 {name=MUt6_4 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9940 80 0 0 {name=MUt6_5 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 10090 80 0 0 {name=MUt6_6 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 10240 80 0 0 {name=MUt6_7 L=16 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9190 -80 0 0 {name=MCt6 L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9190 -200 0 0 {name=MSt6 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
