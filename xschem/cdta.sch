v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tt, 27 C, 1.2 V, code 55, values of xsummer (vref1)} 0 -1160 0 0 0.3 0.3 {}
T {input stage} 200 -1100 0 0 0.3 0.3 {}
T {transconductor} 1540 -1100 0 0 0.3 0.3 {}

T {0.771 V} 20 -912 0 0 0.2 0.2 {}
T {0.399 V} 20 -772 0 0 0.2 0.2 {}
T {0.787 V} 20 -712 0 0 0.2 0.2 {}
T {0.693 V} 20 -652 0 0 0.2 0.2 {}
T {0.349 V} 20 -592 0 0 0.2 0.2 {}
T {0.317 V} 20 -392 0 0 0.2 0.2 {}
T {0.317 V} 20 -312 0 0 0.2 0.2 {}
T {0.315 V} 20 -212 0 0 0.2 0.2 {}
T {0.580 V} 300 -592 0 0 0.2 0.2 {}
T {0.806 V} 510 -852 0 0 0.2 0.2 {}
T {0.773 V} 810 -812 0 0 0.2 0.2 {}
T {0.693 V} 1070 -700 0 0 0.2 0.2 {}
T {0.580 V} 1150 -592 0 0 0.2 0.2 {}
T {0.317 V} 880 -312 0 0 0.2 0.2 {}
T {0.350 V} 1900 -352 0 0 0.2 0.2 {}
T {0.827 V} 2210 -852 0 0 0.2 0.2 {}
T {0.827 V} 2330 -852 0 0 0.2 0.2 {}
T {0.832 V} 1790 -820 0 0 0.2 0.2 {}
T {0.832 V} 2010 -820 0 0 0.2 0.2 {}
T {0.832 V} 2610 -820 0 0 0.2 0.2 {}
T {0.832 V} 2830 -820 0 0 0.2 0.2 {}
T {0.351 V} 3010 -252 0 0 0.2 0.2 {}
T {0.351 V} 2630 -252 0 0 0.2 0.2 {}
T {0.317 V} 3380 -552 0 0 0.2 0.2 {}
T {0.317 V} 3380 -472 0 0 0.2 0.2 {}

C {iopin.sym} 0 -1040 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 0 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -920 0 0 {name=p3 lab=vlg}
C {ipin.sym} 0 -760 0 0 {name=p4 lab=vcp}
C {ipin.sym} 0 -700 0 0 {name=p5 lab=vzo}
C {ipin.sym} 0 -640 0 0 {name=p6 lab=vref}
C {ipin.sym} 0 -580 0 0 {name=p7 lab=ibgm}
C {ipin.sym} 0 -400 0 0 {name=p8 lab=p}
C {ipin.sym} 0 -320 0 0 {name=p9 lab=n}
C {ipin.sym} 0 -220 0 0 {name=p10 lab=ibcg}
C {iopin.sym} 3460 -660 0 0 {name=p11 lab=z}
C {opin.sym} 3460 -560 0 0 {name=p12 lab=xp}
C {opin.sym} 3460 -480 0 0 {name=p13 lab=xn}

N 0 -1040 220 -1040 {lab=vdd}
N 220 -1040 500 -1040 {lab=vdd}
N 500 -1040 740 -1040 {lab=vdd}
N 740 -1040 1060 -1040 {lab=vdd}
N 1060 -1040 1280 -1040 {lab=vdd}
N 1280 -1040 1780 -1040 {lab=vdd}
N 1780 -1040 2000 -1040 {lab=vdd}
N 2000 -1040 2200 -1040 {lab=vdd}
N 2200 -1040 2400 -1040 {lab=vdd}
N 2400 -1040 2600 -1040 {lab=vdd}
N 2600 -1040 2820 -1040 {lab=vdd}
N 0 0 280 0 {lab=vss}
N 280 0 500 0 {lab=vss}
N 500 0 1060 0 {lab=vss}
N 1060 0 1540 0 {lab=vss}
N 1540 0 1700 0 {lab=vss}
N 1700 0 2740 0 {lab=vss}
N 2740 0 2900 0 {lab=vss}
N 2900 0 3120 0 {lab=vss}
N 3120 0 3280 0 {lab=vss}

N 0 -220 280 -220 {lab=ibcg}
N 280 -220 280 -190 {lab=ibcg}
N 280 -220 380 -220 {lab=ibcg}
N 380 -220 380 -160 {lab=ibcg}
N 320 -160 380 -160 {lab=ibcg}
N 380 -160 460 -160 {lab=ibcg}
N 280 -130 280 0 {lab=vss}
N 500 -130 500 0 {lab=vss}
N 280 -160 200 -160 {lab=vss}
N 500 -160 580 -160 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 1 {name=MB
l=4u
w=3.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -160 0 0 {name=MSN
l=4u
w=21u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -160 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -160 0 1 {name=l2 sig_type=std_logic lab=vss}
T {2.15 uA
one sink finger
3.5u/4u} 270 -120 0 1 0.2 0.2 {}
T {12.9 uA
copies MB 6:1} 510 -120 0 0 0.2 0.2 {}

N 0 -320 140 -320 {lab=n}
N 140 -320 500 -320 {lab=n}
N 140 -320 140 -440 {lab=n}
N 140 -440 180 -440 {lab=n}
N 500 -570 500 -320 {lab=n}
N 500 -320 500 -190 {lab=n}
N 220 -410 220 -380 {lab=vss}
N 220 -440 300 -440 {lab=vss}
N 220 -470 220 -600 {lab=gn}
N 220 -600 220 -890 {lab=gn}
N 220 -600 460 -600 {lab=gn}
N 500 -600 580 -600 {lab=vss}
N 0 -920 180 -920 {lab=vlg}
N 220 -950 220 -1040 {lab=vdd}
N 220 -920 280 -920 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -440 0 0 {name=MRN
l=4u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -600 0 0 {name=MCN
l=0.5u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -920 0 0 {name=MLN
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -380 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -440 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -600 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -920 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 340 -600 0 0 {name=l7 sig_type=std_logic lab=gn}
T {1.77 uA
booster, 3 x 1u/4u
at MB's density, so n
sits at the sink's vgs} 230 -570 0 0 0.2 0.2 {}
T {13.8 uA
common gate
8 x 6u/0.5u, wide
and short for low vdsat} 510 -560 0 0 0.2 0.2 {}
T {1.77 uA
booster load, copies
the tree's XMLD 1:1} 230 -880 0 0 0.2 0.2 {}

N 500 -630 500 -860 {lab=ng}
N 500 -860 500 -890 {lab=ng}
N 500 -860 580 -860 {lab=ng}
N 580 -860 580 -920 {lab=ng}
N 540 -920 580 -920 {lab=ng}
N 580 -920 700 -920 {lab=ng}
N 500 -950 500 -1040 {lab=vdd}
N 740 -950 740 -1040 {lab=vdd}
N 500 -920 420 -920 {lab=vdd}
N 740 -920 800 -920 {lab=vdd}
N 740 -890 740 -820 {lab=qo}
N 740 -820 740 -790 {lab=qo}
N 740 -820 800 -820 {lab=qo}
N 800 -820 800 -760 {lab=qo}
N 740 -760 800 -760 {lab=qo}
N 640 -760 700 -760 {lab=vcp}
N 740 -730 740 -320 {lab=p}
N 740 -320 1060 -320 {lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -920 0 1 {name=MQD
l=0.5u
w=42u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -920 0 0 {name=MQO
l=0.5u
w=42u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -760 0 0 {name=MQC
l=0.5u
w=60u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -920 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -920 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -760 0 0 {name=l10 sig_type=std_logic lab=vcp}
C {lab_wire.sym} 540 -860 0 0 {name=l11 sig_type=std_logic lab=ng}
C {lab_wire.sym} 770 -820 0 0 {name=l64 sig_type=std_logic lab=qo}
C {lab_wire.sym} 900 -320 0 0 {name=l12 sig_type=std_logic lab=p}
T {13.8 uA
n-input mirror
15 x 2.8u/0.5u, short and narrow
so that its pole leaves the
summer's gain figure at 1} 490 -880 0 1 0.2 0.2 {}
T {13.8 uA
copies MQD 1:1} 750 -880 0 0 0.2 0.2 {}
T {13.8 uA
cascode on vcp, 15 x 4u/0.5u
own n-well, bulk on qo
so no body effect} 810 -720 0 0 0.2 0.2 {}

N 960 -920 1020 -920 {lab=vzo}
N 1060 -950 1060 -1040 {lab=vdd}
N 1060 -920 1120 -920 {lab=vdd}
N 1060 -890 1060 -760 {lab=z}
N 1060 -760 1060 -630 {lab=z}
N 1060 -600 980 -600 {lab=vss}
N 1060 -570 1060 -440 {lab=p}
N 1060 -440 1060 -320 {lab=p}
N 1060 -320 1060 -190 {lab=p}
N 1060 -440 1240 -440 {lab=p}
N 1100 -600 1280 -600 {lab=gp}
N 1280 -470 1280 -600 {lab=gp}
N 1280 -600 1280 -890 {lab=gp}
N 1280 -410 1280 -380 {lab=vss}
N 1280 -440 1360 -440 {lab=vss}
N 1200 -920 1240 -920 {lab=vlg}
N 1280 -950 1280 -1040 {lab=vdd}
N 1280 -920 1360 -920 {lab=vdd}
N 960 -160 1020 -160 {lab=ibcg}
N 1060 -130 1060 0 {lab=vss}
N 1060 -160 1140 -160 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -920 0 0 {name=MZO
l=3u
w=108u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -600 0 1 {name=MCP
l=0.5u
w=48u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -440 0 0 {name=MRP
l=4u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -920 0 0 {name=MLP
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -160 0 0 {name=MSP
l=4u
w=42u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 -920 0 0 {name=l13 sig_type=std_logic lab=vzo}
C {lab_pin.sym} 1120 -920 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1060 -760 0 0 {name=l15 sig_type=std_logic lab=z}
C {lab_pin.sym} 980 -600 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1190 -600 0 0 {name=l17 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1280 -380 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -440 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -920 0 0 {name=l20 sig_type=std_logic lab=vlg}
C {lab_pin.sym} 1360 -920 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -160 0 0 {name=l22 sig_type=std_logic lab=ibcg}
C {lab_pin.sym} 1140 -160 0 1 {name=l23 sig_type=std_logic lab=vss}
T {12.8 uA
z source, copies the
tree's XMZD 6:1
18 x 6u/3u, low vsg for
margin at ss, 125 C, 1.08 V
l 3u for rout at z} 1070 -880 0 0 0.2 0.2 {}
T {12.1 uA
common gate
as MCN} 1050 -560 0 1 0.2 0.2 {}
T {1.77 uA
booster as MRN} 1290 -570 0 0 0.2 0.2 {}
T {1.77 uA
booster load as MLN} 1290 -880 0 0 0.2 0.2 {}
T {25.8 uA
copies MB 12:1
twice MSN} 1070 -120 0 0 0.2 0.2 {}

N 1480 -220 1540 -220 {lab=ibgm}
N 1540 -220 1540 -190 {lab=ibgm}
N 1540 -220 1620 -220 {lab=ibgm}
N 1620 -220 1620 -160 {lab=ibgm}
N 1580 -160 1620 -160 {lab=ibgm}
N 1620 -160 1660 -160 {lab=ibgm}
N 1540 -130 1540 0 {lab=vss}
N 1700 -130 1700 0 {lab=vss}
N 1540 -160 1460 -160 {lab=vss}
N 1700 -160 1780 -160 {lab=vss}
N 1700 -190 1700 -360 {lab=tail}
N 1700 -360 2200 -360 {lab=tail}
N 2200 -360 2400 -360 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -160 0 1 {name=MGM
l=7u
w=7.8u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -160 0 0 {name=MT
l=7u
w=31.2u
ng=52
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -220 0 0 {name=l24 sig_type=std_logic lab=ibgm}
C {lab_pin.sym} 1460 -160 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -160 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1960 -360 0 0 {name=l27 sig_type=std_logic lab=tail}
T {4.24 uA
tail unit, 13 x 0.6u/7u
l 7u for matching} 1530 -120 0 1 0.2 0.2 {}
T {16.9 uA
copies MGM 4:1} 1710 -120 0 0 0.2 0.2 {}

N 2200 -410 2200 -360 {lab=tail}
N 2400 -410 2400 -360 {lab=tail}
N 2100 -440 2160 -440 {lab=z}
N 2440 -440 2500 -440 {lab=vref}
N 2200 -440 2260 -440 {lab=vss}
N 2400 -440 2340 -440 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -440 0 0 {name=M1
l=3u
w=15.6u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -440 0 1 {name=M2
l=3u
w=15.6u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -440 0 0 {name=l28 sig_type=std_logic lab=z}
C {lab_pin.sym} 2500 -440 0 1 {name=l29 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2260 -440 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 -440 0 0 {name=l31 sig_type=std_logic lab=vss}
T {8.46 uA
pair, 13 x 1.2u/3u
unit of the tree's
vref replica} 2210 -400 0 0 0.2 0.2 {}
T {8.49 uA
pair as M1} 2390 -400 0 1 0.2 0.2 {}

N 1720 -920 1760 -920 {lab=d1}
N 1780 -950 1780 -1040 {lab=vdd}
N 1780 -920 1840 -920 {lab=vdd}
N 1780 -890 1780 -790 {lab=c1a}
N 1700 -760 1740 -760 {lab=vcp}
N 1780 -760 1840 -760 {lab=vdd}
N 1780 -730 1780 -680 {lab=xp}
N 2000 -950 2000 -1040 {lab=vdd}
N 2000 -920 1940 -920 {lab=vdd}
N 2040 -920 2100 -920 {lab=d1}
N 2100 -920 2160 -920 {lab=d1}
N 2100 -920 2100 -860 {lab=d1}
N 2100 -860 2200 -860 {lab=d1}
N 2000 -890 2000 -790 {lab=c1b}
N 2040 -760 2100 -760 {lab=vcp}
N 2000 -760 1940 -760 {lab=vdd}
N 2000 -730 2000 -680 {lab=g1}
N 2200 -950 2200 -1040 {lab=vdd}
N 2200 -920 2260 -920 {lab=vdd}
N 2200 -890 2200 -860 {lab=d1}
N 2200 -860 2200 -470 {lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -920 0 0 {name=P1A
l=0.5u
w=60u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -760 0 0 {name=C1A
l=0.5u
w=40u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -920 0 1 {name=P1B
l=0.5u
w=60u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -760 0 1 {name=C1B
l=0.5u
w=40u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -920 0 0 {name=P1D
l=0.5u
w=60u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -920 0 0 {name=l32 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1840 -920 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1780 -830 0 0 {name=l34 sig_type=std_logic lab=c1a}
C {lab_pin.sym} 1700 -760 0 0 {name=l35 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1840 -760 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -680 0 1 {name=l37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1940 -920 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2000 -830 0 0 {name=l39 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 2100 -760 0 1 {name=l40 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1940 -760 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -680 0 1 {name=l42 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2260 -920 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2160 -860 0 0 {name=l44 sig_type=std_logic lab=d1}
T {8.46 uA
copies P1D 1:1} 1790 -880 0 0 0.2 0.2 {}
T {8.46 uA
cascode on vcp
10 x 4u/0.5u} 1790 -720 0 0 0.2 0.2 {}
T {8.46 uA
copies P1D 1:1} 1990 -880 0 1 0.2 0.2 {}
T {8.46 uA
as C1A} 1990 -720 0 1 0.2 0.2 {}
T {8.46 uA
load diode
10 x 6u/0.5u, short
for a fast d1} 2210 -1000 0 0 0.2 0.2 {}

N 2400 -950 2400 -1040 {lab=vdd}
N 2400 -920 2340 -920 {lab=vdd}
N 2400 -890 2400 -860 {lab=d2}
N 2400 -860 2400 -470 {lab=d2}
N 2440 -920 2500 -920 {lab=d2}
N 2500 -920 2560 -920 {lab=d2}
N 2500 -920 2500 -860 {lab=d2}
N 2400 -860 2500 -860 {lab=d2}
N 2600 -950 2600 -1040 {lab=vdd}
N 2600 -920 2660 -920 {lab=vdd}
N 2600 -890 2600 -790 {lab=c2b}
N 2500 -760 2560 -760 {lab=vcp}
N 2600 -760 2660 -760 {lab=vdd}
N 2600 -730 2600 -680 {lab=g2}
N 2860 -920 2920 -920 {lab=d2}
N 2820 -950 2820 -1040 {lab=vdd}
N 2820 -920 2760 -920 {lab=vdd}
N 2820 -890 2820 -790 {lab=c2a}
N 2860 -760 2920 -760 {lab=vcp}
N 2820 -760 2760 -760 {lab=vdd}
N 2820 -730 2820 -680 {lab=xn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -920 0 1 {name=P2D
l=0.5u
w=60u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -920 0 0 {name=P2B
l=0.5u
w=60u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -760 0 0 {name=C2B
l=0.5u
w=40u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -920 0 1 {name=P2A
l=0.5u
w=60u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -760 0 1 {name=C2A
l=0.5u
w=40u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2340 -920 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2440 -860 0 0 {name=l46 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2660 -920 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2600 -830 0 0 {name=l48 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 2500 -760 0 0 {name=l49 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2660 -760 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 -680 0 1 {name=l51 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2920 -920 0 1 {name=l52 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2760 -920 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2820 -830 0 0 {name=l54 sig_type=std_logic lab=c2a}
C {lab_pin.sym} 2920 -760 0 1 {name=l55 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2760 -760 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -680 0 1 {name=l57 sig_type=std_logic lab=xn}
T {8.49 uA
load diode
as P1D} 2390 -1000 0 1 0.2 0.2 {}
T {8.48 uA
copies P2D 1:1} 2610 -880 0 0 0.2 0.2 {}
T {8.48 uA
as C1A} 2610 -720 0 0 0.2 0.2 {}
T {8.48 uA
copies P2D 1:1} 2810 -880 0 1 0.2 0.2 {}
T {8.48 uA
as C1A} 2810 -720 0 1 0.2 0.2 {}

N 2680 -220 2740 -220 {lab=g2}
N 2740 -220 2740 -190 {lab=g2}
N 2740 -220 2820 -220 {lab=g2}
N 2820 -220 2820 -160 {lab=g2}
N 2780 -160 2820 -160 {lab=g2}
N 2820 -160 2860 -160 {lab=g2}
N 2740 -130 2740 0 {lab=vss}
N 2900 -130 2900 0 {lab=vss}
N 2740 -160 2680 -160 {lab=vss}
N 2900 -160 2960 -160 {lab=vss}
N 2900 -190 2900 -560 {lab=xp}
N 2900 -560 3460 -560 {lab=xp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -160 0 1 {name=N2D
l=2u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -160 0 0 {name=N2O
l=2u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 -220 0 0 {name=l58 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2680 -160 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 -160 0 1 {name=l60 sig_type=std_logic lab=vss}
T {8.48 uA
2 x 2.5u/2u
short for a fast g2} 2730 -120 0 1 0.2 0.2 {}
T {8.39 uA
copies N2D 1:1} 2910 -120 0 0 0.2 0.2 {}

N 3060 -220 3120 -220 {lab=g1}
N 3120 -220 3120 -190 {lab=g1}
N 3120 -220 3200 -220 {lab=g1}
N 3200 -220 3200 -160 {lab=g1}
N 3160 -160 3200 -160 {lab=g1}
N 3200 -160 3240 -160 {lab=g1}
N 3120 -130 3120 0 {lab=vss}
N 3280 -130 3280 0 {lab=vss}
N 3120 -160 3060 -160 {lab=vss}
N 3280 -160 3340 -160 {lab=vss}
N 3280 -190 3280 -480 {lab=xn}
N 3280 -480 3460 -480 {lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -160 0 1 {name=N1D
l=2u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 -160 0 0 {name=N1O
l=2u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3060 -220 0 0 {name=l61 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3060 -160 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 -160 0 1 {name=l63 sig_type=std_logic lab=vss}
T {8.46 uA
as N2D} 3110 -120 0 1 0.2 0.2 {}
T {8.37 uA
copies N1D 1:1} 3290 -120 0 0 0.2 0.2 {}
