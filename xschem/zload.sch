v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tt, 27 C, 1.2 V, code 55, values of xload1} 0 -920 0 0 0.3 0.3 {}
T {the cdta's xn output path, device for device, so gL1 follows g1;
the load's own loop keeps 62 deg at ff, -40 C, 1.32 V} 600 -900 0 0 0.2 0.2 {}
T {0.349 V} 20 -192 0 0 0.2 0.2 {}
T {0.693 V} 20 -332 0 0 0.2 0.2 {}
T {0.399 V} 20 -492 0 0 0.2 0.2 {}
T {0.350 V} 620 -232 0 0 0.2 0.2 {}
T {0.819 V} 820 -612 0 0 0.2 0.2 {}
T {0.819 V} 1180 -612 0 0 0.2 0.2 {}
T {0.840 V} 610 -600 0 0 0.2 0.2 {}
T {0.367 V} 1240 -192 0 0 0.2 0.2 {}
T {0.693 V} 1520 -392 0 0 0.2 0.2 {}
T {4.24 uA
cdta tail unit
l 7u for matching} 270 -60 0 1 0.2 0.2 {}
T {16.9 uA
4:1 of MGM} 450 -60 0 0 0.2 0.2 {}
T {8.46 uA
cdta pair unit
13 x 1.2u/3u} 890 -300 0 0 0.2 0.2 {}
T {8.49 uA
cdta pair unit} 1150 -300 0 1 0.2 0.2 {}
T {8.43 uA
copies P1D 1:1} 590 -760 0 1 0.2 0.2 {}
T {8.46 uA
load diode, 10 x 6u/0.5u
as the cdta's P1D} 890 -780 0 0 0.2 0.2 {}
T {8.43 uA
cascode on vcp
as the cdta's C1B} 740 -530 0 0 0.2 0.2 {}
T {8.49 uA
as P1D} 1150 -760 0 1 0.2 0.2 {}
T {8.65 uA
copies P2D 1:1
into z} 1450 -620 0 0 0.2 0.2 {}
T {8.43 uA
2 x 2.5u/2u
as the cdta's N1D} 1290 -60 0 1 0.2 0.2 {}
T {9.31 uA
copies N1D 1:1
into z} 1450 -60 0 0 0.2 0.2 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=ibias}
C {ipin.sym} 0 -340 0 0 {name=p2 lab=vref}
C {ipin.sym} 0 -500 0 0 {name=p3 lab=vcp}
C {iopin.sym} 1640 -400 0 0 {name=p4 lab=z}
C {iopin.sym} 0 -800 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 0 0 1 {name=p6 lab=vss}
N 0 -800 600 -800 {lab=vdd}
N 600 -800 880 -800 {lab=vdd}
N 880 -800 1160 -800 {lab=vdd}
N 1160 -800 1440 -800 {lab=vdd}
N 0 0 280 0 {lab=vss}
N 280 0 440 0 {lab=vss}
N 440 0 1300 0 {lab=vss}
N 1300 0 1440 0 {lab=vss}

N 0 -200 280 -200 {lab=ibias}
N 280 -200 280 -150 {lab=ibias}
N 280 -200 360 -200 {lab=ibias}
N 360 -200 360 -120 {lab=ibias}
N 320 -120 360 -120 {lab=ibias}
N 360 -120 400 -120 {lab=ibias}
N 280 -90 280 0 {lab=vss}
N 440 -90 440 0 {lab=vss}
N 280 -120 200 -120 {lab=vss}
N 440 -120 520 -120 {lab=vss}
N 440 -150 440 -240 {lab=tail}
N 440 -240 880 -240 {lab=tail}
N 880 -240 1160 -240 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 1 {name=MGM
l=7u
w=7.8u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -120 0 0 {name=MT
l=7u
w=31.2u
ng=52
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -120 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -120 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 660 -240 0 0 {name=l3 sig_type=std_logic lab=tail}

N 880 -310 880 -240 {lab=tail}
N 1160 -310 1160 -240 {lab=tail}
N 840 -340 780 -340 {lab=z}
N 1200 -340 1260 -340 {lab=vref}
N 880 -340 960 -340 {lab=vss}
N 1160 -340 1080 -340 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -340 0 0 {name=M1
l=3u
w=15.6u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -340 0 1 {name=M2
l=3u
w=15.6u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -340 0 0 {name=l4 sig_type=std_logic lab=z}
C {lab_pin.sym} 1260 -340 0 1 {name=l5 sig_type=std_logic lab=vref}
C {lab_pin.sym} 960 -340 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -340 0 0 {name=l7 sig_type=std_logic lab=vss}

N 600 -710 600 -800 {lab=vdd}
N 880 -710 880 -800 {lab=vdd}
N 640 -680 800 -680 {lab=d1}
N 800 -680 840 -680 {lab=d1}
N 800 -680 800 -620 {lab=d1}
N 800 -620 880 -620 {lab=d1}
N 880 -650 880 -620 {lab=d1}
N 880 -620 880 -370 {lab=d1}
N 600 -680 520 -680 {lab=vdd}
N 880 -680 960 -680 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -680 0 1 {name=P1B
l=0.5u
w=60u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -680 0 0 {name=P1D
l=0.5u
w=60u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -680 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -680 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 840 -620 0 0 {name=l10 sig_type=std_logic lab=d1}

N 600 -650 600 -530 {lab=c1b}
N 0 -500 560 -500 {lab=vcp}
N 600 -500 680 -500 {lab=vdd}
N 600 -470 600 -420 {lab=g1}
N 600 -420 660 -420 {lab=g1}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -500 0 0 {name=C1B
l=0.5u
w=40u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_wire.sym} 600 -580 0 0 {name=l11 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 680 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -420 0 1 {name=l13 sig_type=std_logic lab=g1}

N 1160 -710 1160 -800 {lab=vdd}
N 1440 -710 1440 -800 {lab=vdd}
N 1200 -680 1240 -680 {lab=d2}
N 1240 -680 1400 -680 {lab=d2}
N 1240 -680 1240 -620 {lab=d2}
N 1160 -620 1240 -620 {lab=d2}
N 1160 -650 1160 -620 {lab=d2}
N 1160 -620 1160 -370 {lab=d2}
N 1160 -680 1080 -680 {lab=vdd}
N 1440 -680 1520 -680 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -680 0 1 {name=P2D
l=0.5u
w=60u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -680 0 0 {name=P2A
l=0.5u
w=60u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -680 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -680 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1200 -620 0 0 {name=l16 sig_type=std_logic lab=d2}

N 1440 -650 1440 -400 {lab=z}
N 1440 -400 1440 -150 {lab=z}
N 1440 -400 1640 -400 {lab=z}
N 1240 -200 1300 -200 {lab=g1}
N 1300 -200 1300 -150 {lab=g1}
N 1300 -200 1370 -200 {lab=g1}
N 1370 -200 1370 -120 {lab=g1}
N 1340 -120 1370 -120 {lab=g1}
N 1370 -120 1400 -120 {lab=g1}
N 1300 -90 1300 0 {lab=vss}
N 1440 -90 1440 0 {lab=vss}
N 1300 -120 1220 -120 {lab=vss}
N 1440 -120 1520 -120 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -120 0 1 {name=N1D
l=2u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -120 0 0 {name=N1O
l=2u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -200 0 0 {name=l17 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1220 -120 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -120 0 1 {name=l19 sig_type=std_logic lab=vss}
