v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=iref}
C {iopin.sym} -600 -460 0 0 {name=p2 lab=idac}
C {iopin.sym} -600 -420 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p4 lab=vss}
T {beta-multiplier core} -600 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=M3 l=6u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N -380 -370 -360 -370 {lab=pgate}
C {lab_pin.sym} -360 -370 0 1 {name=l5 sig_type=std_logic lab=pgate}
N -420 -400 -440 -400 {lab=pgate}
C {lab_pin.sym} -440 -400 0 0 {name=l6 sig_type=std_logic lab=pgate}
N -380 -430 -360 -430 {lab=vdd}
C {lab_pin.sym} -360 -430 0 1 {name=l7 sig_type=std_logic lab=vdd}
N -380 -400 -360 -400 {lab=vdd}
C {lab_pin.sym} -360 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {10 fingers 10u/6u, gm/Id 12.6, Vsg 0.47 V, long for low lambda} -460 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M4 l=6u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -370 40 -370 {lab=ngate}
C {lab_pin.sym} 40 -370 0 1 {name=l9 sig_type=std_logic lab=ngate}
N -20 -400 -40 -400 {lab=pgate}
C {lab_pin.sym} -40 -400 0 0 {name=l10 sig_type=std_logic lab=pgate}
N 20 -430 40 -430 {lab=vdd}
C {lab_pin.sym} 40 -430 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 20 -400 40 -400 {lab=vdd}
C {lab_pin.sym} 40 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {matches M3, 12.6 uA into M1} -60 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MC2 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 -230 -360 -230 {lab=pgate}
C {lab_pin.sym} -360 -230 0 1 {name=l13 sig_type=std_logic lab=pgate}
N -420 -200 -440 -200 {lab=casc}
C {lab_pin.sym} -440 -200 0 0 {name=l14 sig_type=std_logic lab=casc}
N -380 -170 -360 -170 {lab=m2drain}
C {lab_pin.sym} -360 -170 0 1 {name=l15 sig_type=std_logic lab=m2drain}
N -380 -200 -360 -200 {lab=vss}
C {lab_pin.sym} -360 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cascode, M2 drain moves 8 mV over the supply range (DIBL)} -460 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M2 l=0.5u w=20.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 -30 -360 -30 {lab=m2drain}
C {lab_pin.sym} -360 -30 0 1 {name=l17 sig_type=std_logic lab=m2drain}
N -420 0 -440 0 {lab=ngate}
C {lab_pin.sym} -440 0 0 0 {name=l18 sig_type=std_logic lab=ngate}
N -380 30 -360 30 {lab=deg}
C {lab_pin.sym} -360 30 0 1 {name=l19 sig_type=std_logic lab=deg}
N -380 0 -360 0 {lab=vss}
C {lab_pin.sym} -360 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {K = 16 unit fingers, gm/Id 23} -460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 40 -30 {lab=ngate}
C {lab_pin.sym} 40 -30 0 1 {name=l21 sig_type=std_logic lab=ngate}
N -20 0 -40 0 {lab=ngate}
C {lab_pin.sym} -40 0 0 0 {name=l22 sig_type=std_logic lab=ngate}
N 20 30 40 30 {lab=vss}
C {lab_pin.sym} 40 30 0 1 {name=l23 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {pair unit device at the pair current, gm/Id 10} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 200 0 0 {name=RB1 w=1u l=36.8u model=rppd body=vss spiceprefix=X b=0 m=1}
N -400 170 -380 170 {lab=deg}
C {lab_pin.sym} -380 170 0 1 {name=l25 sig_type=std_logic lab=deg}
N -400 230 -380 230 {lab=degmid}
C {lab_pin.sym} -380 230 0 1 {name=l26 sig_type=std_logic lab=degmid}
T {9.6 kOhm of Rb, TC1 170 ppm/K} -460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 360 0 0 {name=RB2 w=2u l=1.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
N -400 330 -380 330 {lab=degmid}
C {lab_pin.sym} -380 330 0 1 {name=l27 sig_type=std_logic lab=degmid}
N -400 390 -380 390 {lab=vss}
C {lab_pin.sym} -380 390 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1 kOhm rhigh share, -2300 ppm/K, balances the gm drift at both ends} -460 405 0 0 0.2 0.2 {}
T {cascode bias} 400 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M7 l=6u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -370 440 -370 {lab=casc}
C {lab_pin.sym} 440 -370 0 1 {name=l29 sig_type=std_logic lab=casc}
N 380 -400 360 -400 {lab=pgate}
C {lab_pin.sym} 360 -400 0 0 {name=l30 sig_type=std_logic lab=pgate}
N 420 -430 440 -430 {lab=vdd}
C {lab_pin.sym} 440 -430 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 420 -400 440 -400 {lab=vdd}
C {lab_pin.sym} 440 -400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {one M3 finger, 1.26 uA} 340 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MVA l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -230 440 -230 {lab=casc}
C {lab_pin.sym} 440 -230 0 1 {name=l33 sig_type=std_logic lab=casc}
N 380 -200 360 -200 {lab=casc}
C {lab_pin.sym} 360 -200 0 0 {name=l34 sig_type=std_logic lab=casc}
N 420 -170 440 -170 {lab=cascsrc}
C {lab_pin.sym} 440 -170 0 1 {name=l35 sig_type=std_logic lab=cascsrc}
N 420 -200 440 -200 {lab=vss}
C {lab_pin.sym} 440 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {MC2 current density, copies its Vgs} 340 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MVB l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -30 440 -30 {lab=cascsrc}
C {lab_pin.sym} 440 -30 0 1 {name=l37 sig_type=std_logic lab=cascsrc}
N 380 0 360 0 {lab=casc}
C {lab_pin.sym} 360 0 0 0 {name=l38 sig_type=std_logic lab=casc}
N 420 30 440 30 {lab=deg}
C {lab_pin.sym} 440 30 0 1 {name=l39 sig_type=std_logic lab=deg}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {triode, 0.12 V over the M2 source, rises when hot} 340 45 0 0 0.2 0.2 {}
T {outputs} 800 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M5 l=6u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -370 840 -370 {lab=iref}
C {lab_pin.sym} 840 -370 0 1 {name=l41 sig_type=std_logic lab=iref}
N 780 -400 760 -400 {lab=pgate}
C {lab_pin.sym} 760 -400 0 0 {name=l42 sig_type=std_logic lab=pgate}
N 820 -430 840 -430 {lab=vdd}
C {lab_pin.sym} 840 -430 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 820 -400 840 -400 {lab=vdd}
C {lab_pin.sym} 840 -400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {8 M3 fingers, 10 uA} 740 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M6 l=6u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -370 1240 -370 {lab=idac}
C {lab_pin.sym} 1240 -370 0 1 {name=l45 sig_type=std_logic lab=idac}
N 1180 -400 1160 -400 {lab=pgate}
C {lab_pin.sym} 1160 -400 0 0 {name=l46 sig_type=std_logic lab=pgate}
N 1220 -430 1240 -430 {lab=vdd}
C {lab_pin.sym} 1240 -430 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 1220 -400 1240 -400 {lab=vdd}
C {lab_pin.sym} 1240 -400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {8 M3 fingers, 10 uA} 1140 -355 0 0 0.2 0.2 {}
T {start-up} 800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MS1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -30 840 -30 {lab=pgate}
C {lab_pin.sym} 840 -30 0 1 {name=l49 sig_type=std_logic lab=pgate}
N 780 0 760 0 {lab=start}
C {lab_pin.sym} 760 0 0 0 {name=l50 sig_type=std_logic lab=start}
N 820 30 840 30 {lab=vss}
C {lab_pin.sym} 840 30 0 1 {name=l51 sig_type=std_logic lab=vss}
N 820 0 840 0 {lab=vss}
C {lab_pin.sym} 840 0 0 1 {name=l52 sig_type=std_logic lab=vss}
T {pulls pgate down until the core runs, 26 nA leak at ff 125 C} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=MS3 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -130 1240 -130 {lab=start}
C {lab_pin.sym} 1240 -130 0 1 {name=l53 sig_type=std_logic lab=start}
N 1180 -160 1160 -160 {lab=ngate}
C {lab_pin.sym} 1160 -160 0 0 {name=l54 sig_type=std_logic lab=ngate}
N 1220 -190 1240 -190 {lab=vdd}
C {lab_pin.sym} 1240 -190 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 1220 -160 1240 -160 {lab=vdd}
C {lab_pin.sym} 1240 -160 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {40u long, at most 0.1 uA once running} 1140 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=MS2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 10 1240 10 {lab=start}
C {lab_pin.sym} 1240 10 0 1 {name=l57 sig_type=std_logic lab=start}
N 1180 40 1160 40 {lab=ngate}
C {lab_pin.sym} 1160 40 0 0 {name=l58 sig_type=std_logic lab=ngate}
N 1220 70 1240 70 {lab=vss}
C {lab_pin.sym} 1240 70 0 1 {name=l59 sig_type=std_logic lab=vss}
N 1220 40 1240 40 {lab=vss}
C {lab_pin.sym} 1240 40 0 1 {name=l60 sig_type=std_logic lab=vss}
T {overrides MS3 once ngate passes 0.35 V} 1140 85 0 0 0.2 0.2 {}
C {capa.sym} 0 250 0 0 {name=cwpgate m=1 value=5f}
N 0 220 20 220 {lab=pgate}
C {lab_pin.sym} 20 220 0 1 {name=l61 sig_type=std_logic lab=pgate}
N 0 280 20 280 {lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l62 sig_type=std_logic lab=vss}
T {estimated wire load} -60 295 0 0 0.2 0.2 {}
C {capa.sym} 200 250 0 0 {name=cwngate m=1 value=2f}
N 200 220 220 220 {lab=ngate}
C {lab_pin.sym} 220 220 0 1 {name=l63 sig_type=std_logic lab=ngate}
N 200 280 220 280 {lab=vss}
C {lab_pin.sym} 220 280 0 1 {name=l64 sig_type=std_logic lab=vss}
T {estimated wire load} 140 295 0 0 0.2 0.2 {}
T {generated by scripts/draw_bias_dac.py} -600 -760 0 0 0.25 0.25 {}
