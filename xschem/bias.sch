v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1600 -760 0 0 {name=p1 lab=iref}
C {iopin.sym} -1600 -730 0 0 {name=p2 lab=idac}
C {iopin.sym} -1600 -700 0 0 {name=p3 lab=vdd}
C {iopin.sym} -1600 -670 0 0 {name=p4 lab=vss}
T {start-up} -1380 -820 0 0 0.4 0.4 {}
T {constant-gm core} -700 -820 0 0 0.4 0.4 {}
T {cascode gate of M2} 100 -820 0 0 0.4 0.4 {}
T {pmos cascode bias} 500 -820 0 0 0.4 0.4 {}
T {outputs} 940 -820 0 0 0.4 0.4 {}
T {voltages and currents at tt, 27 C, 1.2 V} -700 -780 0 0 0.25 0.25 {}

N -1400 -650 -1300 -650 {lab=vdd}
N -1300 -650 -600 -650 {lab=vdd}
N -600 -650 -200 -650 {lab=vdd}
N -200 -650 200 -650 {lab=vdd}
N 200 -650 600 -650 {lab=vdd}
N 600 -650 1000 -650 {lab=vdd}
N 1000 -650 1300 -650 {lab=vdd}
C {lab_pin.sym} -1400 -650 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -1300 -630 -1300 -650 {lab=vdd}
N -600 -630 -600 -650 {lab=vdd}
N -200 -630 -200 -650 {lab=vdd}
N 200 -630 200 -650 {lab=vdd}
N 600 -630 600 -650 {lab=vdd}
N 1000 -630 1000 -650 {lab=vdd}
N 1300 -630 1300 -650 {lab=vdd}

N -1400 140 -1300 140 {lab=vss}
N -1300 140 -1140 140 {lab=vss}
N -1140 140 -980 140 {lab=vss}
N -980 140 -600 140 {lab=vss}
N -600 140 -400 140 {lab=vss}
N -400 140 -200 140 {lab=vss}
N -200 140 600 140 {lab=vss}
C {lab_pin.sym} -1400 140 0 0 {name=l2 sig_type=std_logic lab=vss}
N -1300 -90 -1300 140 {lab=vss}
N -1140 -90 -1140 140 {lab=vss}
N -980 -90 -980 140 {lab=vss}
N -600 90 -600 140 {lab=vss}
N -400 130 -400 140 {lab=vss}
N -200 -90 -200 140 {lab=vss}
N 600 -90 600 140 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} -1320 -600 0 0 {name=MS3 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1300 -600 -1300 -630 {lab=vdd}
N -1340 -600 -1360 -600 {lab=ngate}
C {lab_pin.sym} -1360 -600 0 0 {name=l3 sig_type=std_logic lab=ngate}
T {weak pull-up, 40u long, 62 nA} -1500 -540 0 0 0.2 0.2 {}
N -1300 -570 -1300 -360 {lab=start}
N -1300 -360 -1300 -150 {lab=start}
N -1300 -360 -1260 -360 {lab=start}
C {lab_pin.sym} -1260 -360 0 1 {name=l4 sig_type=std_logic lab=start}
T {0.9 mV} -1290 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 -120 0 0 {name=MS2 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1300 -120 -1300 -90 {lab=vss}
N -1340 -120 -1360 -120 {lab=ngate}
C {lab_pin.sym} -1360 -120 0 0 {name=l5 sig_type=std_logic lab=ngate}
T {one unit at the core's Vgs} -1520 -40 0 0 0.2 0.2 {}
T {holds start low once running} -1520 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 -120 0 0 {name=MS1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1140 -120 -1140 -90 {lab=vss}
N -1140 -150 -1140 -190 {lab=pgate}
C {lab_pin.sym} -1140 -190 0 1 {name=l6 sig_type=std_logic lab=pgate}
N -1180 -120 -1200 -120 {lab=start}
C {lab_pin.sym} -1200 -120 0 0 {name=l7 sig_type=std_logic lab=start}
T {pulls pgate low; leaks 7.5 nA} -1200 20 0 0 0.2 0.2 {}
T {at ff 125 C (0.1% of iref)} -1200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -120 0 0 {name=MS4 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -980 -120 -980 -90 {lab=vss}
N -980 -150 -980 -190 {lab=pcasc}
C {lab_pin.sym} -980 -190 0 1 {name=l8 sig_type=std_logic lab=pcasc}
N -1020 -120 -1040 -120 {lab=start}
C {lab_pin.sym} -1040 -120 0 0 {name=l9 sig_type=std_logic lab=start}
T {pulls pcasc low: with no current} -1040 70 0 0 0.2 0.2 {}
T {the pmos cascodes sit off} -1040 90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -580 -600 0 1 {name=M3 l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N -600 -600 -600 -630 {lab=vdd}
T {2 units of 80u/2u} -800 -560 0 0 0.2 0.2 {}
T {W/L 40: Vsg 0.35 V} -800 -540 0 0 0.2 0.2 {}
N -560 -600 -540 -600 {lab=pgate}
N -540 -600 -400 -600 {lab=pgate}
N -400 -600 -240 -600 {lab=pgate}
C {lab_pin.sym} -400 -600 3 0 {name=l10 sig_type=std_logic lab=pgate}
N -600 -570 -600 -540 {lab=pgate}
N -600 -540 -540 -540 {lab=pgate}
N -540 -540 -540 -600 {lab=pgate}
N -600 -540 -600 -330 {lab=pgate}
T {0.847 V} -590 -510 0 0 0.2 0.2 {}
T {8.1 uA} -590 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -300 0 0 {name=MC2 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -600 -300 -540 -300 {lab=vss}
C {lab_pin.sym} -540 -300 0 1 {name=l11 sig_type=std_logic lab=vss}
N -640 -300 -660 -300 {lab=casc}
C {lab_pin.sym} -660 -300 0 0 {name=l12 sig_type=std_logic lab=casc}
T {holds the M2 drain: a unit} -860 -270 0 0 0.2 0.2 {}
T {gains 5% per 100 mV of Vds} -860 -250 0 0 0.2 0.2 {}
N -600 -270 -600 -200 {lab=m2drain}
N -600 -200 -600 -150 {lab=m2drain}
N -600 -200 -560 -200 {lab=m2drain}
C {lab_pin.sym} -560 -200 0 1 {name=l13 sig_type=std_logic lab=m2drain}
T {0.399 V} -550 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -120 0 0 {name=M2 l=3u w=124.8u ng=104 m=1 model=sg13_lv_nmos spiceprefix=X}
N -600 -120 -540 -120 {lab=vss}
C {lab_pin.sym} -540 -120 0 1 {name=l14 sig_type=std_logic lab=vss}
N -640 -120 -660 -120 {lab=ngate}
C {lab_pin.sym} -660 -120 0 0 {name=l15 sig_type=std_logic lab=ngate}
T {K = 8: 104 units} -860 -90 0 0 0.2 0.2 {}
T {common-centroid with M1} -860 -70 0 0 0.2 0.2 {}
N -600 -90 -600 0 {lab=deg}
N -600 0 -600 30 {lab=deg}
N -600 0 -400 0 {lab=deg}
N -400 0 -400 70 {lab=deg}
N -400 0 -340 0 {lab=deg}
C {lab_pin.sym} -340 0 0 1 {name=l16 sig_type=std_logic lab=deg}
T {88 mV, 12.1 uA} -590 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 60 0 0 {name=RB1 w=1u l=36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -400 100 0 0 {name=RB2 w=1u l=22u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {Rb: rppd 9.4k parallel rhigh 32.6k. The rhigh} -860 170 0 0 0.2 0.2 {}
T {share cancels the core's own drift; in parallel} -860 190 0 0 0.2 0.2 {}
T {its curvature cancels too (gm within 0.25% at tt)} -860 210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -220 -600 0 0 {name=M4 l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -600 -200 -630 {lab=vdd}
T {mirror half of M3, same size} -160 -640 0 0 0.2 0.2 {}
N -200 -570 -200 -530 {lab=m4d}
N -200 -530 -200 -490 {lab=m4d}
N -200 -530 -160 -530 {lab=m4d}
C {lab_pin.sym} -160 -530 0 1 {name=l17 sig_type=std_logic lab=m4d}
T {0.859 V} -150 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -460 0 0 {name=M4C l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -460 -140 -460 {lab=vdd}
C {lab_pin.sym} -140 -460 0 1 {name=l18 sig_type=std_logic lab=vdd}
N -240 -460 -260 -460 {lab=pcasc}
C {lab_pin.sym} -260 -460 0 0 {name=l19 sig_type=std_logic lab=pcasc}
T {holds M4 at the Vds of M3:} -420 -420 0 0 0.2 0.2 {}
T {no supply term in the copy} -420 -400 0 0 0.2 0.2 {}
N -200 -430 -200 -170 {lab=ngate}
N -200 -170 -200 -150 {lab=ngate}
N -200 -170 -160 -170 {lab=ngate}
N -160 -170 -160 -120 {lab=ngate}
N -160 -120 -140 -120 {lab=ngate}
C {lab_pin.sym} -140 -120 0 1 {name=l20 sig_type=std_logic lab=ngate}
T {0.301 V} -190 -330 0 0 0.2 0.2 {}
T {8.1 uA} -190 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -120 0 1 {name=M1 l=3u w=15.6u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -120 -200 -90 {lab=vss}
T {13 pair units (1.2u/3u) at 0.62 uA} -160 -60 0 0 0.2 0.2 {}
T {46.8 um2 for matching to M2} -160 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 180 -600 0 0 {name=M7 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 200 -600 200 -630 {lab=vdd}
N 160 -600 140 -600 {lab=pgate}
C {lab_pin.sym} 140 -600 0 0 {name=l21 sig_type=std_logic lab=pgate}
T {one unit, 4.1 uA} 40 -550 0 0 0.2 0.2 {}
N 200 -570 200 -360 {lab=casc}
N 200 -360 200 -330 {lab=casc}
N 200 -360 240 -360 {lab=casc}
N 240 -360 240 -300 {lab=casc}
N 240 -360 280 -360 {lab=casc}
C {lab_pin.sym} 280 -360 0 1 {name=l22 sig_type=std_logic lab=casc}
T {0.738 V} 210 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -300 0 1 {name=MVA l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 -300 140 -300 {lab=vss}
C {lab_pin.sym} 140 -300 0 0 {name=l23 sig_type=std_logic lab=vss}
T {unit at the MC2 density:} 260 -270 0 0 0.2 0.2 {}
T {Vgs of MC2} 260 -250 0 0 0.2 0.2 {}
N 200 -270 200 -200 {lab=cmid}
N 200 -200 200 -150 {lab=cmid}
N 200 -200 240 -200 {lab=cmid}
N 240 -200 240 -120 {lab=cmid}
N 240 -200 280 -200 {lab=cmid}
C {lab_pin.sym} 280 -200 0 1 {name=l24 sig_type=std_logic lab=cmid}
T {0.396 V} 290 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -120 0 1 {name=MVB l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 -120 140 -120 {lab=vss}
C {lab_pin.sym} 140 -120 0 0 {name=l25 sig_type=std_logic lab=vss}
T {unit diode on deg: M2 gets} 260 -90 0 0 0.2 0.2 {}
T {the Vds of M1 (about one Vgs)} 260 -70 0 0 0.2 0.2 {}
N 200 -90 200 -40 {lab=deg}
C {lab_pin.sym} 200 -40 0 1 {name=l26 sig_type=std_logic lab=deg}

C {sg13g2_pr/sg13_lv_pmos.sym} 620 -600 0 1 {name=MD1 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 600 -600 600 -630 {lab=vdd}
T {M3 density:} 680 -620 0 0 0.2 0.2 {}
T {pmid = pgate} 680 -600 0 0 0.2 0.2 {}
N 640 -600 660 -600 {lab=pmid}
N 660 -600 660 -530 {lab=pmid}
N 600 -570 600 -530 {lab=pmid}
N 600 -530 660 -530 {lab=pmid}
N 600 -530 600 -490 {lab=pmid}
N 660 -530 700 -530 {lab=pmid}
C {lab_pin.sym} 700 -530 0 1 {name=l27 sig_type=std_logic lab=pmid}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -460 0 1 {name=MD2 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 600 -460 540 -460 {lab=vdd}
C {lab_pin.sym} 540 -460 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {2 cascode units: pcasc 20 mV} 680 -470 0 0 0.2 0.2 {}
T {up, for the sink at ss -40 C} 680 -450 0 0 0.2 0.2 {}
N 640 -460 660 -460 {lab=pcasc}
N 660 -460 660 -400 {lab=pcasc}
N 600 -430 600 -400 {lab=pcasc}
N 600 -400 660 -400 {lab=pcasc}
N 600 -400 600 -150 {lab=pcasc}
N 660 -400 700 -400 {lab=pcasc}
C {lab_pin.sym} 700 -400 0 1 {name=l29 sig_type=std_logic lab=pcasc}
T {0.442 V, 4.7 uA} 610 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -120 0 0 {name=MPSINK l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 -120 600 -90 {lab=vss}
N 560 -120 540 -120 {lab=ngate}
C {lab_pin.sym} 540 -120 0 0 {name=l30 sig_type=std_logic lab=ngate}
T {one unit} 620 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 980 -600 0 0 {name=M5 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 -600 1000 -630 {lab=vdd}
N 960 -600 940 -600 {lab=pgate}
C {lab_pin.sym} 940 -600 0 0 {name=l31 sig_type=std_logic lab=pgate}
N 1000 -570 1000 -530 {lab=m5d}
N 1000 -530 1000 -490 {lab=m5d}
N 1000 -530 1040 -530 {lab=m5d}
C {lab_pin.sym} 1040 -530 0 1 {name=l32 sig_type=std_logic lab=m5d}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -460 0 0 {name=M5C l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 -460 1060 -460 {lab=vdd}
C {lab_pin.sym} 1060 -460 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 960 -460 940 -460 {lab=pcasc}
C {lab_pin.sym} 940 -460 0 0 {name=l34 sig_type=std_logic lab=pcasc}
N 1000 -430 1000 -380 {lab=iref}
C {lab_pin.sym} 1000 -380 0 1 {name=l35 sig_type=std_logic lab=iref}
T {4.03 uA} 1010 -410 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -600 0 0 {name=M6 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 -600 1300 -630 {lab=vdd}
N 1260 -600 1240 -600 {lab=pgate}
C {lab_pin.sym} 1240 -600 0 0 {name=l36 sig_type=std_logic lab=pgate}
N 1300 -570 1300 -530 {lab=m6d}
N 1300 -530 1300 -490 {lab=m6d}
N 1300 -530 1340 -530 {lab=m6d}
C {lab_pin.sym} 1340 -530 0 1 {name=l37 sig_type=std_logic lab=m6d}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -460 0 0 {name=M6C l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 -460 1360 -460 {lab=vdd}
C {lab_pin.sym} 1360 -460 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 1260 -460 1240 -460 {lab=pcasc}
C {lab_pin.sym} 1240 -460 0 0 {name=l39 sig_type=std_logic lab=pcasc}
N 1300 -430 1300 -380 {lab=idac}
C {lab_pin.sym} 1300 -380 0 1 {name=l40 sig_type=std_logic lab=idac}
T {4.03 uA} 1310 -410 0 0 0.2 0.2 {}
T {one unit each, cascoded like M4:} 940 -320 0 0 0.2 0.2 {}
T {the next diode may sit at 0.25 to 0.55 V} 940 -300 0 0 0.2 0.2 {}

C {capa.sym} 1000 40 0 0 {name=cwpgate m=1 value=5f}
N 1000 10 1000 -10 {lab=pgate}
C {lab_pin.sym} 1000 -10 0 1 {name=l41 sig_type=std_logic lab=pgate}
N 1000 70 1000 90 {lab=vss}
C {lab_pin.sym} 1000 90 0 1 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 1160 40 0 0 {name=cwngate m=1 value=2f}
N 1160 10 1160 -10 {lab=ngate}
C {lab_pin.sym} 1160 -10 0 1 {name=l43 sig_type=std_logic lab=ngate}
N 1160 70 1160 90 {lab=vss}
C {lab_pin.sym} 1160 90 0 1 {name=l44 sig_type=std_logic lab=vss}
T {estimated wire loads} 980 120 0 0 0.2 0.2 {}
