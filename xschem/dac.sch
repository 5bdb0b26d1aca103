v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=iin}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=iout}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=code6}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=code5}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=code4}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=code3}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=code2}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=code1}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=code0}
C {iopin.sym} -600 -240 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vss}
T {input, 106 units} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=MCI l=2u w=848u ng=106 m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 -330 -360 -330 {lab=iin}
C {lab_pin.sym} -360 -330 0 1 {name=l12 sig_type=std_logic lab=iin}
N -420 -300 -440 -300 {lab=iin}
C {lab_pin.sym} -440 -300 0 0 {name=l13 sig_type=std_logic lab=iin}
N -380 -270 -360 -270 {lab=inmid}
C {lab_pin.sym} -360 -270 0 1 {name=l14 sig_type=std_logic lab=inmid}
N -380 -300 -360 -300 {lab=vss}
C {lab_pin.sym} -360 -300 0 1 {name=l15 sig_type=std_logic lab=vss}
T {8u/2u per unit, 64 times the mirror W/L, mirror Vds 0.15 V} -460 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=MI l=8u w=53u ng=106 m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 -130 -360 -130 {lab=inmid}
C {lab_pin.sym} -360 -130 0 1 {name=l16 sig_type=std_logic lab=inmid}
N -420 -100 -440 -100 {lab=iin}
C {lab_pin.sym} -440 -100 0 0 {name=l17 sig_type=std_logic lab=iin}
N -380 -70 -360 -70 {lab=vss}
C {lab_pin.sym} -360 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
N -380 -100 -360 -100 {lab=vss}
C {lab_pin.sym} -360 -100 0 1 {name=l19 sig_type=std_logic lab=vss}
T {0.5u/8u per unit, 4 um2, gm/Id 16 at 94 nA} -460 -55 0 0 0.2 0.2 {}
T {fixed 52 units} 0 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MSF l=0.13u w=15.6u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -530 40 -530 {lab=iout}
C {lab_pin.sym} 40 -530 0 1 {name=l20 sig_type=std_logic lab=iout}
N -20 -500 -40 -500 {lab=vdd}
C {lab_pin.sym} -40 -500 0 0 {name=l21 sig_type=std_logic lab=vdd}
N 20 -470 40 -470 {lab=topf}
C {lab_pin.sym} 40 -470 0 1 {name=l22 sig_type=std_logic lab=topf}
N 20 -500 40 -500 {lab=vss}
C {lab_pin.sym} 40 -500 0 1 {name=l23 sig_type=std_logic lab=vss}
T {switch, 52 x 0.3u/0.13u, same drop in every bit} -60 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MCF l=2u w=416u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -330 40 -330 {lab=topf}
C {lab_pin.sym} 40 -330 0 1 {name=l24 sig_type=std_logic lab=topf}
N -20 -300 -40 -300 {lab=iin}
C {lab_pin.sym} -40 -300 0 0 {name=l25 sig_type=std_logic lab=iin}
N 20 -270 40 -270 {lab=midf}
C {lab_pin.sym} 40 -270 0 1 {name=l26 sig_type=std_logic lab=midf}
N 20 -300 40 -300 {lab=vss}
C {lab_pin.sym} 40 -300 0 1 {name=l27 sig_type=std_logic lab=vss}
T {cascode, 52 x 8u/2u} -60 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MBF l=8u w=26u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -130 40 -130 {lab=midf}
C {lab_pin.sym} 40 -130 0 1 {name=l28 sig_type=std_logic lab=midf}
N -20 -100 -40 -100 {lab=iin}
C {lab_pin.sym} -40 -100 0 0 {name=l29 sig_type=std_logic lab=iin}
N 20 -70 40 -70 {lab=vss}
C {lab_pin.sym} 40 -70 0 1 {name=l30 sig_type=std_logic lab=vss}
N 20 -100 40 -100 {lab=vss}
C {lab_pin.sym} 40 -100 0 1 {name=l31 sig_type=std_logic lab=vss}
T {mirror, 52 x 0.5u/8u} -60 -55 0 0 0.2 0.2 {}
T {bit 0} 400 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -530 440 -530 {lab=iout}
C {lab_pin.sym} 440 -530 0 1 {name=l32 sig_type=std_logic lab=iout}
N 380 -500 360 -500 {lab=code0}
C {lab_pin.sym} 360 -500 0 0 {name=l33 sig_type=std_logic lab=code0}
N 420 -470 440 -470 {lab=top0}
C {lab_pin.sym} 440 -470 0 1 {name=l34 sig_type=std_logic lab=top0}
N 420 -500 440 -500 {lab=vss}
C {lab_pin.sym} 440 -500 0 1 {name=l35 sig_type=std_logic lab=vss}
T {switch, 1 x 0.3u/0.13u, same drop in every bit} 340 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MC0 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -330 440 -330 {lab=top0}
C {lab_pin.sym} 440 -330 0 1 {name=l36 sig_type=std_logic lab=top0}
N 380 -300 360 -300 {lab=iin}
C {lab_pin.sym} 360 -300 0 0 {name=l37 sig_type=std_logic lab=iin}
N 420 -270 440 -270 {lab=mid0}
C {lab_pin.sym} 440 -270 0 1 {name=l38 sig_type=std_logic lab=mid0}
N 420 -300 440 -300 {lab=vss}
C {lab_pin.sym} 440 -300 0 1 {name=l39 sig_type=std_logic lab=vss}
T {cascode, 1 x 8u/2u} 340 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MB0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -130 440 -130 {lab=mid0}
C {lab_pin.sym} 440 -130 0 1 {name=l40 sig_type=std_logic lab=mid0}
N 380 -100 360 -100 {lab=iin}
C {lab_pin.sym} 360 -100 0 0 {name=l41 sig_type=std_logic lab=iin}
N 420 -70 440 -70 {lab=vss}
C {lab_pin.sym} 440 -70 0 1 {name=l42 sig_type=std_logic lab=vss}
N 420 -100 440 -100 {lab=vss}
C {lab_pin.sym} 440 -100 0 1 {name=l43 sig_type=std_logic lab=vss}
T {mirror, 1 x 0.5u/8u} 340 -55 0 0 0.2 0.2 {}
T {bit 1} 800 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=MS1 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -530 840 -530 {lab=iout}
C {lab_pin.sym} 840 -530 0 1 {name=l44 sig_type=std_logic lab=iout}
N 780 -500 760 -500 {lab=code1}
C {lab_pin.sym} 760 -500 0 0 {name=l45 sig_type=std_logic lab=code1}
N 820 -470 840 -470 {lab=top1}
C {lab_pin.sym} 840 -470 0 1 {name=l46 sig_type=std_logic lab=top1}
N 820 -500 840 -500 {lab=vss}
C {lab_pin.sym} 840 -500 0 1 {name=l47 sig_type=std_logic lab=vss}
T {switch, 2 x 0.3u/0.13u, same drop in every bit} 740 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MC1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -330 840 -330 {lab=top1}
C {lab_pin.sym} 840 -330 0 1 {name=l48 sig_type=std_logic lab=top1}
N 780 -300 760 -300 {lab=iin}
C {lab_pin.sym} 760 -300 0 0 {name=l49 sig_type=std_logic lab=iin}
N 820 -270 840 -270 {lab=mid1}
C {lab_pin.sym} 840 -270 0 1 {name=l50 sig_type=std_logic lab=mid1}
N 820 -300 840 -300 {lab=vss}
C {lab_pin.sym} 840 -300 0 1 {name=l51 sig_type=std_logic lab=vss}
T {cascode, 2 x 8u/2u} 740 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MB1 l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -130 840 -130 {lab=mid1}
C {lab_pin.sym} 840 -130 0 1 {name=l52 sig_type=std_logic lab=mid1}
N 780 -100 760 -100 {lab=iin}
C {lab_pin.sym} 760 -100 0 0 {name=l53 sig_type=std_logic lab=iin}
N 820 -70 840 -70 {lab=vss}
C {lab_pin.sym} 840 -70 0 1 {name=l54 sig_type=std_logic lab=vss}
N 820 -100 840 -100 {lab=vss}
C {lab_pin.sym} 840 -100 0 1 {name=l55 sig_type=std_logic lab=vss}
T {mirror, 2 x 0.5u/8u} 740 -55 0 0 0.2 0.2 {}
T {bit 2} 1200 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=MS2 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -530 1240 -530 {lab=iout}
C {lab_pin.sym} 1240 -530 0 1 {name=l56 sig_type=std_logic lab=iout}
N 1180 -500 1160 -500 {lab=code2}
C {lab_pin.sym} 1160 -500 0 0 {name=l57 sig_type=std_logic lab=code2}
N 1220 -470 1240 -470 {lab=top2}
C {lab_pin.sym} 1240 -470 0 1 {name=l58 sig_type=std_logic lab=top2}
N 1220 -500 1240 -500 {lab=vss}
C {lab_pin.sym} 1240 -500 0 1 {name=l59 sig_type=std_logic lab=vss}
T {switch, 4 x 0.3u/0.13u, same drop in every bit} 1140 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MC2 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -330 1240 -330 {lab=top2}
C {lab_pin.sym} 1240 -330 0 1 {name=l60 sig_type=std_logic lab=top2}
N 1180 -300 1160 -300 {lab=iin}
C {lab_pin.sym} 1160 -300 0 0 {name=l61 sig_type=std_logic lab=iin}
N 1220 -270 1240 -270 {lab=mid2}
C {lab_pin.sym} 1240 -270 0 1 {name=l62 sig_type=std_logic lab=mid2}
N 1220 -300 1240 -300 {lab=vss}
C {lab_pin.sym} 1240 -300 0 1 {name=l63 sig_type=std_logic lab=vss}
T {cascode, 4 x 8u/2u} 1140 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MB2 l=8u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -130 1240 -130 {lab=mid2}
C {lab_pin.sym} 1240 -130 0 1 {name=l64 sig_type=std_logic lab=mid2}
N 1180 -100 1160 -100 {lab=iin}
C {lab_pin.sym} 1160 -100 0 0 {name=l65 sig_type=std_logic lab=iin}
N 1220 -70 1240 -70 {lab=vss}
C {lab_pin.sym} 1240 -70 0 1 {name=l66 sig_type=std_logic lab=vss}
N 1220 -100 1240 -100 {lab=vss}
C {lab_pin.sym} 1240 -100 0 1 {name=l67 sig_type=std_logic lab=vss}
T {mirror, 4 x 0.5u/8u} 1140 -55 0 0 0.2 0.2 {}
T {bit 3} 1600 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=MS3 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -530 1640 -530 {lab=iout}
C {lab_pin.sym} 1640 -530 0 1 {name=l68 sig_type=std_logic lab=iout}
N 1580 -500 1560 -500 {lab=code3}
C {lab_pin.sym} 1560 -500 0 0 {name=l69 sig_type=std_logic lab=code3}
N 1620 -470 1640 -470 {lab=top3}
C {lab_pin.sym} 1640 -470 0 1 {name=l70 sig_type=std_logic lab=top3}
N 1620 -500 1640 -500 {lab=vss}
C {lab_pin.sym} 1640 -500 0 1 {name=l71 sig_type=std_logic lab=vss}
T {switch, 8 x 0.3u/0.13u, same drop in every bit} 1540 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MC3 l=2u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -330 1640 -330 {lab=top3}
C {lab_pin.sym} 1640 -330 0 1 {name=l72 sig_type=std_logic lab=top3}
N 1580 -300 1560 -300 {lab=iin}
C {lab_pin.sym} 1560 -300 0 0 {name=l73 sig_type=std_logic lab=iin}
N 1620 -270 1640 -270 {lab=mid3}
C {lab_pin.sym} 1640 -270 0 1 {name=l74 sig_type=std_logic lab=mid3}
N 1620 -300 1640 -300 {lab=vss}
C {lab_pin.sym} 1640 -300 0 1 {name=l75 sig_type=std_logic lab=vss}
T {cascode, 8 x 8u/2u} 1540 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MB3 l=8u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -130 1640 -130 {lab=mid3}
C {lab_pin.sym} 1640 -130 0 1 {name=l76 sig_type=std_logic lab=mid3}
N 1580 -100 1560 -100 {lab=iin}
C {lab_pin.sym} 1560 -100 0 0 {name=l77 sig_type=std_logic lab=iin}
N 1620 -70 1640 -70 {lab=vss}
C {lab_pin.sym} 1640 -70 0 1 {name=l78 sig_type=std_logic lab=vss}
N 1620 -100 1640 -100 {lab=vss}
C {lab_pin.sym} 1640 -100 0 1 {name=l79 sig_type=std_logic lab=vss}
T {mirror, 8 x 0.5u/8u} 1540 -55 0 0 0.2 0.2 {}
T {bit 4} 2000 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -500 0 0 {name=MS4 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -530 2040 -530 {lab=iout}
C {lab_pin.sym} 2040 -530 0 1 {name=l80 sig_type=std_logic lab=iout}
N 1980 -500 1960 -500 {lab=code4}
C {lab_pin.sym} 1960 -500 0 0 {name=l81 sig_type=std_logic lab=code4}
N 2020 -470 2040 -470 {lab=top4}
C {lab_pin.sym} 2040 -470 0 1 {name=l82 sig_type=std_logic lab=top4}
N 2020 -500 2040 -500 {lab=vss}
C {lab_pin.sym} 2040 -500 0 1 {name=l83 sig_type=std_logic lab=vss}
T {switch, 16 x 0.3u/0.13u, same drop in every bit} 1940 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MC4 l=2u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -330 2040 -330 {lab=top4}
C {lab_pin.sym} 2040 -330 0 1 {name=l84 sig_type=std_logic lab=top4}
N 1980 -300 1960 -300 {lab=iin}
C {lab_pin.sym} 1960 -300 0 0 {name=l85 sig_type=std_logic lab=iin}
N 2020 -270 2040 -270 {lab=mid4}
C {lab_pin.sym} 2040 -270 0 1 {name=l86 sig_type=std_logic lab=mid4}
N 2020 -300 2040 -300 {lab=vss}
C {lab_pin.sym} 2040 -300 0 1 {name=l87 sig_type=std_logic lab=vss}
T {cascode, 16 x 8u/2u} 1940 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MB4 l=8u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -130 2040 -130 {lab=mid4}
C {lab_pin.sym} 2040 -130 0 1 {name=l88 sig_type=std_logic lab=mid4}
N 1980 -100 1960 -100 {lab=iin}
C {lab_pin.sym} 1960 -100 0 0 {name=l89 sig_type=std_logic lab=iin}
N 2020 -70 2040 -70 {lab=vss}
C {lab_pin.sym} 2040 -70 0 1 {name=l90 sig_type=std_logic lab=vss}
N 2020 -100 2040 -100 {lab=vss}
C {lab_pin.sym} 2040 -100 0 1 {name=l91 sig_type=std_logic lab=vss}
T {mirror, 16 x 0.5u/8u} 1940 -55 0 0 0.2 0.2 {}
T {bit 5} 2400 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -500 0 0 {name=MS5 l=0.13u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 -530 2440 -530 {lab=iout}
C {lab_pin.sym} 2440 -530 0 1 {name=l92 sig_type=std_logic lab=iout}
N 2380 -500 2360 -500 {lab=code5}
C {lab_pin.sym} 2360 -500 0 0 {name=l93 sig_type=std_logic lab=code5}
N 2420 -470 2440 -470 {lab=top5}
C {lab_pin.sym} 2440 -470 0 1 {name=l94 sig_type=std_logic lab=top5}
N 2420 -500 2440 -500 {lab=vss}
C {lab_pin.sym} 2440 -500 0 1 {name=l95 sig_type=std_logic lab=vss}
T {switch, 32 x 0.3u/0.13u, same drop in every bit} 2340 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=MC5 l=2u w=256u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 -330 2440 -330 {lab=top5}
C {lab_pin.sym} 2440 -330 0 1 {name=l96 sig_type=std_logic lab=top5}
N 2380 -300 2360 -300 {lab=iin}
C {lab_pin.sym} 2360 -300 0 0 {name=l97 sig_type=std_logic lab=iin}
N 2420 -270 2440 -270 {lab=mid5}
C {lab_pin.sym} 2440 -270 0 1 {name=l98 sig_type=std_logic lab=mid5}
N 2420 -300 2440 -300 {lab=vss}
C {lab_pin.sym} 2440 -300 0 1 {name=l99 sig_type=std_logic lab=vss}
T {cascode, 32 x 8u/2u} 2340 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MB5 l=8u w=16u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 -130 2440 -130 {lab=mid5}
C {lab_pin.sym} 2440 -130 0 1 {name=l100 sig_type=std_logic lab=mid5}
N 2380 -100 2360 -100 {lab=iin}
C {lab_pin.sym} 2360 -100 0 0 {name=l101 sig_type=std_logic lab=iin}
N 2420 -70 2440 -70 {lab=vss}
C {lab_pin.sym} 2440 -70 0 1 {name=l102 sig_type=std_logic lab=vss}
N 2420 -100 2440 -100 {lab=vss}
C {lab_pin.sym} 2440 -100 0 1 {name=l103 sig_type=std_logic lab=vss}
T {mirror, 32 x 0.5u/8u} 2340 -55 0 0 0.2 0.2 {}
T {bit 6} 2800 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -500 0 0 {name=MS6 l=0.13u w=19.2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 -530 2840 -530 {lab=iout}
C {lab_pin.sym} 2840 -530 0 1 {name=l104 sig_type=std_logic lab=iout}
N 2780 -500 2760 -500 {lab=code6}
C {lab_pin.sym} 2760 -500 0 0 {name=l105 sig_type=std_logic lab=code6}
N 2820 -470 2840 -470 {lab=top6}
C {lab_pin.sym} 2840 -470 0 1 {name=l106 sig_type=std_logic lab=top6}
N 2820 -500 2840 -500 {lab=vss}
C {lab_pin.sym} 2840 -500 0 1 {name=l107 sig_type=std_logic lab=vss}
T {switch, 64 x 0.3u/0.13u, same drop in every bit} 2740 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=MC6 l=2u w=512u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 -330 2840 -330 {lab=top6}
C {lab_pin.sym} 2840 -330 0 1 {name=l108 sig_type=std_logic lab=top6}
N 2780 -300 2760 -300 {lab=iin}
C {lab_pin.sym} 2760 -300 0 0 {name=l109 sig_type=std_logic lab=iin}
N 2820 -270 2840 -270 {lab=mid6}
C {lab_pin.sym} 2840 -270 0 1 {name=l110 sig_type=std_logic lab=mid6}
N 2820 -300 2840 -300 {lab=vss}
C {lab_pin.sym} 2840 -300 0 1 {name=l111 sig_type=std_logic lab=vss}
T {cascode, 64 x 8u/2u} 2740 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=MB6 l=8u w=32u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 -130 2840 -130 {lab=mid6}
C {lab_pin.sym} 2840 -130 0 1 {name=l112 sig_type=std_logic lab=mid6}
N 2780 -100 2760 -100 {lab=iin}
C {lab_pin.sym} 2760 -100 0 0 {name=l113 sig_type=std_logic lab=iin}
N 2820 -70 2840 -70 {lab=vss}
C {lab_pin.sym} 2840 -70 0 1 {name=l114 sig_type=std_logic lab=vss}
N 2820 -100 2840 -100 {lab=vss}
C {lab_pin.sym} 2840 -100 0 1 {name=l115 sig_type=std_logic lab=vss}
T {mirror, 64 x 0.5u/8u} 2740 -55 0 0 0.2 0.2 {}
T {generated by scripts/draw_bias_dac.py} -600 -760 0 0 0.25 0.25 {}
