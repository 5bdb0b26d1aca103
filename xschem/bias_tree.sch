v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tt, 27 C, 1.2 V, code 55, values of xtree} 0 -1200 0 0 0.3 0.3 {}
T {untrimmed reference and vlg} 100 -1100 0 0 0.3 0.3 {}
T {trimmed reference} 900 -1100 0 0 0.3 0.3 {}
T {tail currents} 1320 -1100 0 0 0.3 0.3 {}
T {vref replicas} 2820 -1100 0 0 0.3 0.3 {}
T {vcp} 4020 -1100 0 0 0.3 0.3 {}
T {input-stage bias} 4880 -1100 0 0 0.3 0.3 {}
T {z source line} 6720 -1100 0 0 0.3 0.3 {}

C {iopin.sym} 0 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 0 0 1 {name=p2 lab=vss}
N 0 -1000 320 -1000 {lab=vdd}
N 320 -1000 560 -1000 {lab=vdd}
N 560 -1000 1000 -1000 {lab=vdd}
N 1000 -1000 1400 -1000 {lab=vdd}
N 1400 -1000 1640 -1000 {lab=vdd}
N 1640 -1000 1880 -1000 {lab=vdd}
N 1880 -1000 2120 -1000 {lab=vdd}
N 2120 -1000 2360 -1000 {lab=vdd}
N 2360 -1000 2600 -1000 {lab=vdd}
N 2600 -1000 2900 -1000 {lab=vdd}
N 2900 -1000 3300 -1000 {lab=vdd}
N 3300 -1000 3700 -1000 {lab=vdd}
N 3700 -1000 4100 -1000 {lab=vdd}
N 4100 -1000 4280 -1000 {lab=vdd}
N 4280 -1000 4460 -1000 {lab=vdd}
N 4460 -1000 4960 -1000 {lab=vdd}
N 4960 -1000 5160 -1000 {lab=vdd}
N 5160 -1000 5420 -1000 {lab=vdd}
N 5420 -1000 5620 -1000 {lab=vdd}
N 5620 -1000 5880 -1000 {lab=vdd}
N 5880 -1000 6080 -1000 {lab=vdd}
N 6080 -1000 6340 -1000 {lab=vdd}
N 6340 -1000 6540 -1000 {lab=vdd}
N 6540 -1000 6800 -1000 {lab=vdd}
N 6800 -1000 7000 -1000 {lab=vdd}
N 7000 -1000 7260 -1000 {lab=vdd}
N 0 0 160 0 {lab=vss}
N 160 0 320 0 {lab=vss}
N 320 0 560 0 {lab=vss}
N 560 0 2900 0 {lab=vss}
N 2900 0 3300 0 {lab=vss}
N 3300 0 3700 0 {lab=vss}
N 3700 0 4100 0 {lab=vss}
N 4100 0 4460 0 {lab=vss}
N 4460 0 7000 0 {lab=vss}
N 7000 0 7260 0 {lab=vss}

C {ipin.sym} 0 -260 0 0 {name=p3 lab=iref}
N 0 -260 160 -260 {lab=iref}
N 160 -260 160 -190 {lab=iref}
N 160 -260 240 -260 {lab=iref}
N 240 -260 240 -160 {lab=iref}
N 200 -160 240 -160 {lab=iref}
N 240 -160 280 -160 {lab=iref}
N 160 -130 160 0 {lab=vss}
N 160 -160 100 -160 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -160 0 1 {name=MR l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -160 0 0 {name=l1 sig_type=std_logic lab=vss}
T {4.03 uA
iref diode, 2 x 2u/4u
l 4u for matching} 150 -120 0 1 0.2 0.2 {}
T {0.361 V} 20 -252 0 0 0.2 0.2 {}

N 320 -130 320 0 {lab=vss}
N 320 -160 380 -160 {lab=vss}
N 320 -190 320 -800 {lab=rp}
N 320 -800 320 -850 {lab=rp}
N 280 -880 240 -880 {lab=rp}
N 240 -880 240 -800 {lab=rp}
N 240 -800 320 -800 {lab=rp}
N 320 -910 320 -1000 {lab=vdd}
N 320 -880 380 -880 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=MRN l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -880 0 0 {name=MRP l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -160 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -880 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 320 -500 0 0 {name=l4 sig_type=std_logic lab=rp}
T {4.38 uA
copies MR 1:1} 330 -120 0 0 0.2 0.2 {}
T {4.38 uA
untrimmed pmos
diode, 2 x 4u/2u} 330 -840 0 0 0.2 0.2 {}
T {0.703 V} 330 -492 0 0 0.2 0.2 {}

N 520 -160 480 -160 {lab=iref}
N 560 -130 560 0 {lab=vss}
N 560 -160 620 -160 {lab=vss}
N 560 -190 560 -500 {lab=vlg}
N 560 -500 560 -800 {lab=vlg}
N 560 -800 560 -850 {lab=vlg}
N 520 -880 480 -880 {lab=vlg}
N 480 -880 480 -800 {lab=vlg}
N 480 -800 560 -800 {lab=vlg}
N 560 -910 560 -1000 {lab=vdd}
N 560 -880 620 -880 {lab=vdd}
N 560 -500 660 -500 {lab=vlg}
N 660 -500 860 -500 {lab=vlg}
N 660 -500 660 -640 {lab=vlg}
N 660 -640 680 -640 {lab=vlg}
N 720 -700 720 -670 {lab=vdd}
N 720 -670 720 -640 {lab=vdd}
N 720 -640 720 -610 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -160 0 0 {name=ML0 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -880 0 0 {name=MLD l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -640 0 0 {name=CVLG l=10u w=75u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -160 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 -160 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -880 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {opin.sym} 860 -500 0 0 {name=p4 lab=vlg}
T {1.74 uA
0.4 of MR} 570 -120 0 0 0.2 0.2 {}
T {1.74 uA
cdta booster loads
copy it 1:1} 570 -840 0 0 0.2 0.2 {}
T {gate on vlg, 15 x 5u/10u
to vdd because vlg
sets the loads' vsg} 730 -590 0 0 0.2 0.2 {}
T {0.771 V} 760 -492 0 0 0.2 0.2 {}

C {ipin.sym} 900 -800 0 0 {name=p5 lab=itrim}
N 900 -800 1000 -800 {lab=itrim}
N 1000 -850 1000 -800 {lab=itrim}
N 1000 -800 1080 -800 {lab=itrim}
N 1080 -800 1080 -880 {lab=itrim}
N 1040 -880 1080 -880 {lab=itrim}
N 1080 -880 1120 -880 {lab=itrim}
N 1000 -910 1000 -1000 {lab=vdd}
N 1000 -880 940 -880 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -880 0 1 {name=MT0 l=2u w=28u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -880 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {4.15 uA
itrim diode
13 x 2.15u/2u, long
and uncascoded} 990 -760 0 1 0.2 0.2 {}
T {0.799 V} 910 -792 0 0 0.2 0.2 {}

N 1360 -880 1320 -880 {lab=itrim}
N 1400 -910 1400 -1000 {lab=vdd}
N 1400 -880 1460 -880 {lab=vdd}
N 1400 -850 1400 -760 {lab=ibgm1}
N 1400 -760 1440 -760 {lab=ibgm1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -880 0 0 {name=MG1 l=2u w=28u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -880 0 0 {name=l13 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 1460 -880 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {opin.sym} 1440 -760 0 0 {name=p6 lab=ibgm1}
N 1600 -880 1560 -880 {lab=itrim}
N 1640 -910 1640 -1000 {lab=vdd}
N 1640 -880 1700 -880 {lab=vdd}
N 1640 -850 1640 -760 {lab=ibgm2}
N 1640 -760 1680 -760 {lab=ibgm2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -880 0 0 {name=MG2 l=2u w=28u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -880 0 0 {name=l15 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 1700 -880 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {opin.sym} 1680 -760 0 0 {name=p7 lab=ibgm2}
N 1840 -880 1800 -880 {lab=itrim}
N 1880 -910 1880 -1000 {lab=vdd}
N 1880 -880 1940 -880 {lab=vdd}
N 1880 -850 1880 -760 {lab=ibgm3}
N 1880 -760 1920 -760 {lab=ibgm3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -880 0 0 {name=MG3 l=2u w=28u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -880 0 0 {name=l17 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 1940 -880 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {opin.sym} 1920 -760 0 0 {name=p8 lab=ibgm3}
N 2080 -880 2040 -880 {lab=itrim}
N 2120 -910 2120 -1000 {lab=vdd}
N 2120 -880 2180 -880 {lab=vdd}
N 2120 -850 2120 -760 {lab=ibgm4}
N 2120 -760 2160 -760 {lab=ibgm4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -880 0 0 {name=MG4 l=2u w=28u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -880 0 0 {name=l19 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 2180 -880 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {opin.sym} 2160 -760 0 0 {name=p9 lab=ibgm4}
N 2320 -880 2280 -880 {lab=itrim}
N 2360 -910 2360 -1000 {lab=vdd}
N 2360 -880 2420 -880 {lab=vdd}
N 2360 -850 2360 -760 {lab=ibz1}
N 2360 -760 2400 -760 {lab=ibz1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -880 0 0 {name=MZ1 l=2u w=28u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -880 0 0 {name=l21 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 2420 -880 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {opin.sym} 2400 -760 0 0 {name=p10 lab=ibz1}
N 2560 -880 2520 -880 {lab=itrim}
N 2600 -910 2600 -1000 {lab=vdd}
N 2600 -880 2660 -880 {lab=vdd}
N 2600 -850 2600 -760 {lab=ibz3}
N 2600 -760 2640 -760 {lab=ibz3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -880 0 0 {name=MZ3 l=2u w=19.38u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -880 0 0 {name=l23 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 2660 -880 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {opin.sym} 2640 -760 0 0 {name=p11 lab=ibz3}
T {4.24 uA each
MG1 to MG4 copy MT0 1:1
into the cdta MGM} 1380 -700 0 0 0.2 0.2 {}
T {4.24 uA
copies MT0 1:1
into the zload MGM} 2340 -700 0 0 0.2 0.2 {}
T {2.28 uA
9 of MT0's 13 fingers
for the zload_q tail} 2580 -660 0 0 0.2 0.2 {}
T {0.349 V on every output} 1380 -620 0 0 0.2 0.2 {}

N 2860 -880 2820 -880 {lab=itrim}
N 2900 -910 2900 -1000 {lab=vdd}
N 2900 -880 2960 -880 {lab=vdd}
N 2900 -850 2900 -600 {lab=vref1}
N 2900 -600 2900 -480 {lab=vref1}
N 2900 -480 2900 -430 {lab=vref1}
N 2840 -480 2900 -480 {lab=vref1}
N 2840 -480 2840 -400 {lab=vref1}
N 2840 -400 2860 -400 {lab=vref1}
N 2900 -400 2960 -400 {lab=vss}
N 2900 -370 2900 -240 {lab=vrt1}
N 2900 -240 2900 -190 {lab=vrt1}
N 2840 -240 2900 -240 {lab=vrt1}
N 2840 -240 2840 -160 {lab=vrt1}
N 2840 -160 2860 -160 {lab=vrt1}
N 2900 -130 2900 0 {lab=vss}
N 2900 -160 2960 -160 {lab=vss}
N 2900 -600 3000 -600 {lab=vref1}
N 3000 -600 3160 -600 {lab=vref1}
N 3000 -600 3000 -500 {lab=vref1}
N 3000 -500 3020 -500 {lab=vref1}
N 3060 -530 3060 -500 {lab=vss}
N 3060 -500 3060 -470 {lab=vss}
N 3060 -470 3060 -440 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -880 0 0 {name=MV1 l=2u w=56u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -400 0 0 {name=MVP1 l=3u w=15.6u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -160 0 0 {name=MVT1 l=7u w=15.6u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -500 0 0 {name=CREF1 l=10u w=75u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -880 0 0 {name=l25 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 2960 -880 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 -400 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2900 -300 0 0 {name=l28 sig_type=std_logic lab=vrt1}
C {lab_pin.sym} 2960 -160 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 -440 0 1 {name=l30 sig_type=std_logic lab=vss}
C {opin.sym} 3160 -600 0 0 {name=p12 lab=vref1}
T {8.35 uA
copies MT0 2:1
at the pair current} 2910 -840 0 0 0.2 0.2 {}
T {8.34 uA
pair unit
13 x 1.2u/3u} 2910 -360 0 0 0.2 0.2 {}
T {8.34 uA
26 tail fingers
0.6u/7u, half of
the cdta MT} 2910 -120 0 0 0.2 0.2 {}
T {gate on vref1
15 x 5u/10u} 3070 -430 0 0 0.2 0.2 {}
T {0.693 V} 3010 -592 0 0 0.2 0.2 {}
T {0.348 V} 2910 -292 0 0 0.2 0.2 {}

N 3260 -880 3220 -880 {lab=itrim}
N 3300 -910 3300 -1000 {lab=vdd}
N 3300 -880 3360 -880 {lab=vdd}
N 3300 -850 3300 -600 {lab=vref3}
N 3300 -600 3300 -480 {lab=vref3}
N 3300 -480 3300 -430 {lab=vref3}
N 3240 -480 3300 -480 {lab=vref3}
N 3240 -480 3240 -400 {lab=vref3}
N 3240 -400 3260 -400 {lab=vref3}
N 3300 -400 3360 -400 {lab=vss}
N 3300 -370 3300 -240 {lab=vrt3}
N 3300 -240 3300 -190 {lab=vrt3}
N 3240 -240 3300 -240 {lab=vrt3}
N 3240 -240 3240 -160 {lab=vrt3}
N 3240 -160 3260 -160 {lab=vrt3}
N 3300 -130 3300 0 {lab=vss}
N 3300 -160 3360 -160 {lab=vss}
N 3300 -600 3400 -600 {lab=vref3}
N 3400 -600 3560 -600 {lab=vref3}
N 3400 -600 3400 -500 {lab=vref3}
N 3400 -500 3420 -500 {lab=vref3}
N 3460 -530 3460 -500 {lab=vss}
N 3460 -500 3460 -470 {lab=vss}
N 3460 -470 3460 -440 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -880 0 0 {name=MV3 l=2u w=56u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -400 0 0 {name=MVP3 l=3u w=15.6u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -160 0 0 {name=MVT3 l=7u w=15.6u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 -500 0 0 {name=CREF3 l=10u w=75u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -880 0 0 {name=l31 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 3360 -880 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3360 -400 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3300 -300 0 0 {name=l34 sig_type=std_logic lab=vrt3}
C {lab_pin.sym} 3360 -160 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 -440 0 1 {name=l36 sig_type=std_logic lab=vss}
C {opin.sym} 3560 -600 0 0 {name=p13 lab=vref3}
T {8.35 uA
as MV1} 3310 -840 0 0 0.2 0.2 {}
T {8.34 uA
as MVP1} 3310 -360 0 0 0.2 0.2 {}
T {8.34 uA
as MVT1} 3310 -120 0 0 0.2 0.2 {}
T {gate on vref3} 3470 -430 0 0 0.2 0.2 {}
T {0.693 V} 3410 -592 0 0 0.2 0.2 {}
T {0.348 V} 3310 -292 0 0 0.2 0.2 {}

N 3660 -880 3620 -880 {lab=itrim}
N 3700 -910 3700 -1000 {lab=vdd}
N 3700 -880 3760 -880 {lab=vdd}
N 3700 -850 3700 -600 {lab=vref24}
N 3700 -600 3700 -480 {lab=vref24}
N 3700 -480 3700 -430 {lab=vref24}
N 3640 -480 3700 -480 {lab=vref24}
N 3640 -480 3640 -400 {lab=vref24}
N 3640 -400 3660 -400 {lab=vref24}
N 3700 -400 3760 -400 {lab=vss}
N 3700 -370 3700 -240 {lab=vrt24}
N 3700 -240 3700 -190 {lab=vrt24}
N 3640 -240 3700 -240 {lab=vrt24}
N 3640 -240 3640 -160 {lab=vrt24}
N 3640 -160 3660 -160 {lab=vrt24}
N 3700 -130 3700 0 {lab=vss}
N 3700 -160 3760 -160 {lab=vss}
N 3700 -600 3800 -600 {lab=vref24}
N 3800 -600 3960 -600 {lab=vref24}
N 3800 -600 3800 -500 {lab=vref24}
N 3800 -500 3820 -500 {lab=vref24}
N 3860 -530 3860 -500 {lab=vss}
N 3860 -500 3860 -470 {lab=vss}
N 3860 -470 3860 -440 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -880 0 0 {name=MV24 l=2u w=56u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 -400 0 0 {name=MVP24 l=3u w=15.6u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 -160 0 0 {name=MVT24 l=7u w=15.6u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 -500 0 0 {name=CREF24 l=10u w=75u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -880 0 0 {name=l37 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 3760 -880 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3760 -400 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3700 -300 0 0 {name=l40 sig_type=std_logic lab=vrt24}
C {lab_pin.sym} 3760 -160 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 -440 0 1 {name=l42 sig_type=std_logic lab=vss}
C {opin.sym} 3960 -600 0 0 {name=p14 lab=vref24}
T {8.35 uA
as MV1} 3710 -840 0 0 0.2 0.2 {}
T {8.34 uA
as MVP1} 3710 -360 0 0 0.2 0.2 {}
T {8.34 uA
as MVT1} 3710 -120 0 0 0.2 0.2 {}
T {gate on vref24} 3870 -430 0 0 0.2 0.2 {}
T {0.693 V} 3810 -592 0 0 0.2 0.2 {}
T {0.348 V} 3710 -292 0 0 0.2 0.2 {}

N 4060 -880 4020 -880 {lab=itrim}
N 4100 -910 4100 -1000 {lab=vdd}
N 4100 -880 4160 -880 {lab=vdd}
N 4100 -850 4100 -700 {lab=vcd}
N 4100 -700 4100 -480 {lab=vcd}
N 4040 -700 4100 -700 {lab=vcd}
N 4100 -480 4100 -190 {lab=vcd}
N 4100 -480 4240 -480 {lab=vcd}
N 4100 -130 4100 0 {lab=vss}
N 4100 -160 4040 -160 {lab=vss}
N 4280 -510 4280 -1000 {lab=vdd}
N 4280 -480 4340 -480 {lab=vss}
N 4280 -450 4280 -300 {lab=vcg}
N 4280 -300 4280 -160 {lab=vcg}
N 4140 -160 4280 -160 {lab=vcg}
N 4280 -160 4420 -160 {lab=vcg}
N 4280 -300 4360 -300 {lab=vcg}
N 4360 -240 4360 -220 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 -880 0 0 {name=MPS l=2u w=28u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -160 0 1 {name=MPD l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 -480 0 0 {name=MPF l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 4360 -270 0 0 {name=RPF w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4020 -880 0 0 {name=l43 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 4160 -880 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 4100 -600 0 0 {name=l45 sig_type=std_logic lab=vcd}
C {iopin.sym} 4040 -700 0 1 {name=p21 lab=vcd}
T {out to the top level's
capacitor, the vcp loop's
dominant pole} 3860 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 4040 -160 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 -480 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4280 -230 0 0 {name=l48 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 4360 -220 0 0 {name=l49 sig_type=std_logic lab=vss}
T {4.22 uA
copies MT0 1:1} 4110 -840 0 0 0.2 0.2 {}
T {4.22 uA
wide sink
4 x 8u/2u} 4090 -120 0 1 0.2 0.2 {}
T {1.47 uA
follower keeps MPD
off the triode edge} 4290 -420 0 0 0.2 0.2 {}
T {1.47 uA
follower load} 4380 -215 0 0 0.2 0.2 {}
T {0.482 V} 4110 -592 0 0 0.2 0.2 {}
T {0.191 V} 4170 -292 0 0 0.2 0.2 {}

N 4460 -130 4460 0 {lab=vss}
N 4460 -160 4520 -160 {lab=vss}
N 4460 -190 4460 -560 {lab=vcp}
N 4460 -560 4460 -640 {lab=vcp}
N 4460 -640 4460 -690 {lab=vcp}
N 4420 -720 4400 -720 {lab=vcp}
N 4400 -720 4400 -640 {lab=vcp}
N 4400 -640 4460 -640 {lab=vcp}
N 4460 -720 4520 -720 {lab=vdd}
N 4460 -750 4460 -800 {lab=pm}
N 4460 -800 4460 -850 {lab=pm}
N 4420 -880 4400 -880 {lab=pm}
N 4400 -880 4400 -800 {lab=pm}
N 4400 -800 4460 -800 {lab=pm}
N 4460 -910 4460 -1000 {lab=vdd}
N 4460 -880 4520 -880 {lab=vdd}
N 4460 -560 4560 -560 {lab=vcp}
N 4560 -560 4760 -560 {lab=vcp}
N 4560 -560 4560 -440 {lab=vcp}
N 4560 -440 4620 -440 {lab=vcp}
N 4660 -470 4660 -440 {lab=vdd}
N 4660 -440 4660 -410 {lab=vdd}
N 4660 -470 4660 -500 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4440 -160 0 0 {name=MP0 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 -720 0 0 {name=MPC l=0.5u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 -880 0 0 {name=MPL l=0.5u w=30u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -440 0 0 {name=CVCP l=10u w=75u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -160 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 -720 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 4460 -770 0 0 {name=l52 sig_type=std_logic lab=pm}
C {lab_pin.sym} 4520 -880 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4660 -500 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {opin.sym} 4760 -560 0 0 {name=p15 lab=vcp}
T {3.99 uA
copies MPD 1:1} 4470 -120 0 0 0.2 0.2 {}
T {3.98 uA
cascode replica, 5 x 4u/0.5u
the cdta cascode finger} 4470 -680 0 0 0.2 0.2 {}
T {3.98 uA
replica of the cdta
load, 5 x 6u/0.5u} 4470 -840 0 0 0.2 0.2 {}
T {gate on vcp
15 x 5u/10u} 4670 -400 0 0 0.2 0.2 {}
T {0.830 V} 4350 -792 0 0 0.2 0.2 {}
T {0.399 V} 4600 -552 0 0 0.2 0.2 {}

N 4920 -880 4880 -880 {lab=itrim}
N 4960 -910 4960 -1000 {lab=vdd}
N 4960 -880 5020 -880 {lab=vdd}
N 5200 -880 5240 -880 {lab=rp}
N 5160 -910 5160 -1000 {lab=vdd}
N 5160 -880 5160 -910 {lab=vdd}
N 4960 -850 4960 -760 {lab=ibcg1}
N 5160 -850 5160 -760 {lab=ibcg1}
N 4960 -760 5160 -760 {lab=ibcg1}
N 5160 -760 5220 -760 {lab=ibcg1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 -880 0 0 {name=MB1T l=2u w=6.46u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 -880 0 1 {name=MB1R l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 -880 0 0 {name=l55 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 5020 -880 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5240 -880 0 1 {name=l57 sig_type=std_logic lab=rp}
C {opin.sym} 5220 -760 0 0 {name=p16 lab=ibcg1}
N 5380 -880 5340 -880 {lab=itrim}
N 5420 -910 5420 -1000 {lab=vdd}
N 5420 -880 5480 -880 {lab=vdd}
N 5660 -880 5700 -880 {lab=rp}
N 5620 -910 5620 -1000 {lab=vdd}
N 5620 -880 5620 -910 {lab=vdd}
N 5420 -850 5420 -760 {lab=ibcg2}
N 5620 -850 5620 -760 {lab=ibcg2}
N 5420 -760 5620 -760 {lab=ibcg2}
N 5620 -760 5680 -760 {lab=ibcg2}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -880 0 0 {name=MB2T l=2u w=6.46u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5640 -880 0 1 {name=MB2R l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5340 -880 0 0 {name=l59 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 5480 -880 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5700 -880 0 1 {name=l61 sig_type=std_logic lab=rp}
C {opin.sym} 5680 -760 0 0 {name=p17 lab=ibcg2}
N 5840 -880 5800 -880 {lab=itrim}
N 5880 -910 5880 -1000 {lab=vdd}
N 5880 -880 5940 -880 {lab=vdd}
N 6120 -880 6160 -880 {lab=rp}
N 6080 -910 6080 -1000 {lab=vdd}
N 6080 -880 6080 -910 {lab=vdd}
N 5880 -850 5880 -760 {lab=ibcg3}
N 6080 -850 6080 -760 {lab=ibcg3}
N 5880 -760 6080 -760 {lab=ibcg3}
N 6080 -760 6140 -760 {lab=ibcg3}
C {sg13g2_pr/sg13_lv_pmos.sym} 5860 -880 0 0 {name=MB3T l=2u w=6.46u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 -880 0 1 {name=MB3R l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5800 -880 0 0 {name=l63 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 5940 -880 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6160 -880 0 1 {name=l65 sig_type=std_logic lab=rp}
C {opin.sym} 6140 -760 0 0 {name=p18 lab=ibcg3}
N 6300 -880 6260 -880 {lab=itrim}
N 6340 -910 6340 -1000 {lab=vdd}
N 6340 -880 6400 -880 {lab=vdd}
N 6580 -880 6620 -880 {lab=rp}
N 6540 -910 6540 -1000 {lab=vdd}
N 6540 -880 6540 -910 {lab=vdd}
N 6340 -850 6340 -760 {lab=ibcg4}
N 6540 -850 6540 -760 {lab=ibcg4}
N 6340 -760 6540 -760 {lab=ibcg4}
N 6540 -760 6600 -760 {lab=ibcg4}
C {sg13g2_pr/sg13_lv_pmos.sym} 6320 -880 0 0 {name=MB4T l=2u w=6.46u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6560 -880 0 1 {name=MB4R l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6260 -880 0 0 {name=l67 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 6400 -880 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6620 -880 0 1 {name=l69 sig_type=std_logic lab=rp}
C {opin.sym} 6600 -760 0 0 {name=p19 lab=ibcg4}
T {0.978 uA, trimmed half
3 of MT0's 13 fingers} 4880 -700 0 0 0.2 0.2 {}
T {1.17 uA, untrimmed half
a quarter of MRP's width} 4880 -660 0 0 0.2 0.2 {}
T {MB2T to MB4T and MB2R to MB4R
repeat MB1T and MB1R} 4880 -620 0 0 0.2 0.2 {}
T {0.315 V on every output} 4880 -580 0 0 0.2 0.2 {}

N 6760 -880 6720 -880 {lab=itrim}
N 6800 -910 6800 -1000 {lab=vdd}
N 6800 -880 6860 -880 {lab=vdd}
N 7040 -880 7080 -880 {lab=rp}
N 7000 -910 7000 -1000 {lab=vdd}
N 7000 -880 7000 -910 {lab=vdd}
N 6800 -850 6800 -760 {lab=ibzc}
N 6800 -760 7000 -760 {lab=ibzc}
N 7000 -850 7000 -760 {lab=ibzc}
N 7000 -760 7000 -460 {lab=ibzc}
N 7000 -460 7000 -430 {lab=ibzc}
N 7000 -460 7080 -460 {lab=ibzc}
N 7080 -460 7080 -400 {lab=ibzc}
N 7040 -400 7080 -400 {lab=ibzc}
N 7080 -400 7220 -400 {lab=ibzc}
N 7000 -400 6940 -400 {lab=vss}
N 7000 -370 7000 -220 {lab=ibz0}
N 7000 -220 7000 -190 {lab=ibz0}
N 7000 -220 7080 -220 {lab=ibz0}
N 7080 -220 7080 -160 {lab=ibz0}
N 7040 -160 7080 -160 {lab=ibz0}
N 7080 -160 7220 -160 {lab=ibz0}
N 7000 -130 7000 0 {lab=vss}
N 7000 -160 6940 -160 {lab=vss}
N 7260 -130 7260 0 {lab=vss}
N 7260 -160 7320 -160 {lab=vss}
N 7260 -400 7320 -400 {lab=vss}
N 7260 -370 7260 -190 {lab=zn}
N 7260 -430 7260 -560 {lab=vzo}
N 7260 -560 7260 -800 {lab=vzo}
N 7260 -800 7260 -850 {lab=vzo}
N 7220 -880 7200 -880 {lab=vzo}
N 7200 -880 7200 -800 {lab=vzo}
N 7200 -800 7260 -800 {lab=vzo}
N 7260 -910 7260 -1000 {lab=vdd}
N 7260 -880 7320 -880 {lab=vdd}
N 7260 -560 7400 -560 {lab=vzo}
C {sg13g2_pr/sg13_lv_pmos.sym} 6780 -880 0 0 {name=MB5T l=2u w=6.46u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7020 -880 0 1 {name=MB5R l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7020 -400 0 1 {name=MZS l=4u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7240 -400 0 0 {name=MZC l=4u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7020 -160 0 1 {name=MZB l=4u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7240 -160 0 0 {name=MZN l=4u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7240 -880 0 0 {name=MZD l=3u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 -880 0 0 {name=l71 sig_type=std_logic lab=itrim}
C {lab_pin.sym} 6860 -880 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7080 -880 0 1 {name=l73 sig_type=std_logic lab=rp}
C {lab_wire.sym} 7000 -600 0 0 {name=l75 sig_type=std_logic lab=ibzc}
C {lab_pin.sym} 6940 -400 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_wire.sym} 7000 -250 0 0 {name=l80 sig_type=std_logic lab=ibz0}
C {lab_pin.sym} 7320 -400 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_wire.sym} 7260 -250 0 0 {name=l82 sig_type=std_logic lab=zn}
C {lab_pin.sym} 6940 -160 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7320 -160 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7320 -880 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {opin.sym} 7400 -560 0 0 {name=p20 lab=vzo}
T {0.965 uA and 1.15 uA
as MB1T and MB1R} 6780 -700 0 0 0.2 0.2 {}
T {2.12 uA
cascode diode, 3.5u/4u as MZC
so MZN sits at MZB's vds
a 2:1 diode left MZN
6 mV of margin at ff, 125 C} 6990 -360 0 1 0.2 0.2 {}
T {2.12 uA
cascode holds MZN near MZB's vds
since an unmatched vds left the z
source 24% strong at ff, -40 C, 1.32 V} 7270 -360 0 0 0.2 0.2 {}
T {2.12 uA
as the cdta MB} 6990 -120 0 1 0.2 0.2 {}
T {2.12 uA
copies MZB 1:1} 7270 -120 0 0 0.2 0.2 {}
T {2.12 uA
3 x 6u/3u, a sixth of the cdta MZO
low vsg keeps MZC's margin
at ss, 125 C} 7270 -840 0 0 0.2 0.2 {}
T {0.665 V} 7010 -592 0 0 0.2 0.2 {}
T {0.314 V} 7010 -242 0 0 0.2 0.2 {}
T {0.317 V} 7270 -242 0 0 0.2 0.2 {}
T {0.787 V} 7300 -552 0 0 0.2 0.2 {}
