v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -900 0 0 {name=p1 lab=iin}
C {iopin.sym} -700 -870 0 0 {name=p2 lab=iout}
C {iopin.sym} -700 -840 0 0 {name=p3 lab=code6}
C {iopin.sym} -700 -810 0 0 {name=p4 lab=code5}
C {iopin.sym} -700 -780 0 0 {name=p5 lab=code4}
C {iopin.sym} -700 -750 0 0 {name=p6 lab=code3}
C {iopin.sym} -700 -720 0 0 {name=p7 lab=code2}
C {iopin.sym} -700 -690 0 0 {name=p8 lab=code1}
C {iopin.sym} -700 -660 0 0 {name=p9 lab=code0}
C {iopin.sym} -700 -630 0 0 {name=p10 lab=vdd}
C {iopin.sym} -700 -600 0 0 {name=p11 lab=vss}
T {tt, 27 C, 1.2 V, code 55, values of xdac} -560 -1060 0 0 0.3 0.3 {}
T {iout = iin (54 + code) / 106, 0.51 to 1.71 iin} -560 -1000 0 0 0.4 0.4 {}
T {mirror unit 0.3u/36u, 38.1 nA, 10.8 um2 at gm/id 10.7} -560 -960 0 0 0.25 0.25 {}
T {1.3% sigma keeps the first steps under 0.2 lsb of dnl} -560 -930 0 0 0.25 0.25 {}
T {cascode unit 0.3u/12u at the mirror's density, switch unit 0.3u/1u} -560 -900 0 0 0.25 0.25 {}
T {input} -580 -440 0 0 0.4 0.4 {}
T {cascode gate} -360 -700 0 0 0.4 0.4 {}
T {fixed 54} -80 -440 0 0 0.4 0.4 {}
T {code inverters} 200 -880 0 0 0.4 0.4 {}
T {small and static, they only drive the switch gates} 200 -850 0 0 0.2 0.2 {}

N -520 -60 -500 -60 {lab=vss}
N -500 -60 -300 -60 {lab=vss}
N -300 -60 -180 -60 {lab=vss}
N -180 -60 0 -60 {lab=vss}
N 0 -60 280 -60 {lab=vss}
N 280 -60 680 -60 {lab=vss}
N 680 -60 1080 -60 {lab=vss}
N 1080 -60 1480 -60 {lab=vss}
N 1480 -60 1880 -60 {lab=vss}
N 1880 -60 2280 -60 {lab=vss}
N 2280 -60 2680 -60 {lab=vss}
C {lab_pin.sym} -520 -60 0 0 {name=l1 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} -520 -140 0 0 {name=MBI l=36u w=31.8u ng=106 m=1 model=sg13_lv_nmos spiceprefix=X}
N -500 -140 -500 -110 {lab=vss}
N -500 -110 -500 -60 {lab=vss}
N -500 -170 -500 -200 {lab=iin}
N -500 -200 -560 -200 {lab=iin}
N -560 -200 -560 -140 {lab=iin}
N -560 -140 -540 -140 {lab=iin}
N -500 -200 -500 -240 {lab=iin}
C {lab_pin.sym} -500 -240 0 1 {name=l2 sig_type=std_logic lab=iin}
T {106 units, diode} -640 -30 0 0 0.2 0.2 {}
T {0.332 V, 4.03 uA} -490 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -280 -560 0 1 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -300 -590 -300 -610 {lab=vdd}
C {lab_pin.sym} -300 -610 0 0 {name=l3 sig_type=std_logic lab=vdd}
N -300 -560 -300 -590 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -560 0 0 {name=MP2 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -180 -590 -180 -610 {lab=vdd}
C {lab_pin.sym} -180 -610 0 1 {name=l4 sig_type=std_logic lab=vdd}
N -180 -560 -180 -590 {lab=vdd}
T {w/l 5 for a low vsg} -400 -660 0 0 0.2 0.2 {}
N -260 -560 -240 -560 {lab=pbias}
N -240 -560 -220 -560 {lab=pbias}
N -300 -530 -300 -500 {lab=pbias}
N -300 -500 -240 -500 {lab=pbias}
N -240 -500 -240 -560 {lab=pbias}
C {lab_pin.sym} -240 -500 0 1 {name=l5 sig_type=std_logic lab=pbias}
N -300 -500 -300 -170 {lab=pbias}
T {0.891 V} -230 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -140 0 0 {name=MBV l=36u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -300 -140 -300 -110 {lab=vss}
N -300 -110 -300 -60 {lab=vss}
N -340 -140 -360 -140 {lab=iin}
C {lab_pin.sym} -360 -140 0 0 {name=l6 sig_type=std_logic lab=iin}
T {4 units, 160 nA} -420 -30 0 0 0.2 0.2 {}
N -180 -530 -180 -340 {lab=vcasc}
N -180 -340 -180 -310 {lab=vcasc}
N -180 -340 -240 -340 {lab=vcasc}
N -240 -340 -240 -280 {lab=vcasc}
N -240 -280 -220 -280 {lab=vcasc}
N -180 -340 -140 -340 {lab=vcasc}
C {lab_pin.sym} -140 -340 0 1 {name=l7 sig_type=std_logic lab=vcasc}
T {0.649 V} -170 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -280 0 0 {name=MCV l=12u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -180 -280 -160 -280 {lab=vss}
C {lab_pin.sym} -160 -280 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4 cascode units
set every cascode's vgs} -400 -250 0 0 0.2 0.2 {}
N -180 -250 -180 -200 {lab=xrep}
N -180 -200 -180 -170 {lab=xrep}
N -180 -200 -240 -200 {lab=xrep}
N -240 -200 -240 -140 {lab=xrep}
N -240 -140 -220 -140 {lab=xrep}
N -180 -200 -140 -200 {lab=xrep}
C {lab_pin.sym} -140 -200 0 1 {name=l9 sig_type=std_logic lab=xrep}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -140 0 0 {name=MBX l=36u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -180 -140 -180 -110 {lab=vss}
N -180 -110 -180 -60 {lab=vss}
T {4 units, 161 nA, xrep near iin
so the mirrors sit near the input's vds} -300 10 0 0 0.2 0.2 {}
T {0.338 V} -130 -192 0 0 0.2 0.2 {}

N 0 -500 340 -500 {lab=iout}
N 340 -500 740 -500 {lab=iout}
N 740 -500 1140 -500 {lab=iout}
N 1140 -500 1540 -500 {lab=iout}
N 1540 -500 1940 -500 {lab=iout}
N 1940 -500 2340 -500 {lab=iout}
N 2340 -500 2740 -500 {lab=iout}
N 2740 -500 2800 -500 {lab=iout}
C {lab_pin.sym} 2800 -500 0 1 {name=l10 sig_type=std_logic lab=iout}
T {0.799 V} 2740 -540 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 -280 0 0 {name=MCF l=12u w=16.2u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -310 0 -500 {lab=iout}
N -40 -280 -60 -280 {lab=vcasc}
C {lab_pin.sym} -60 -280 0 0 {name=l11 sig_type=std_logic lab=vcasc}
N 0 -280 40 -280 {lab=vss}
C {lab_pin.sym} 40 -280 0 1 {name=l12 sig_type=std_logic lab=vss}
N 0 -250 0 -210 {lab=fmid}
N 0 -210 0 -170 {lab=fmid}
N 0 -210 40 -210 {lab=fmid}
C {lab_pin.sym} 40 -210 0 1 {name=l13 sig_type=std_logic lab=fmid}
T {0.342 V} 50 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -140 0 0 {name=MBF l=36u w=16.2u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N -40 -140 -60 -140 {lab=iin}
C {lab_pin.sym} -60 -140 0 0 {name=l14 sig_type=std_logic lab=iin}
N 0 -140 0 -110 {lab=vss}
N 0 -110 0 -60 {lab=vss}
T {54 units, 2.06 uA} -40 -30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 260 -760 0 0 {name=MSIP0 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -790 280 -810 {lab=vdd}
C {lab_pin.sym} 280 -810 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 280 -760 280 -790 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -660 0 0 {name=MSIN0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 -630 280 -610 {lab=vss}
C {lab_pin.sym} 280 -610 0 1 {name=l16 sig_type=std_logic lab=vss}
N 280 -660 280 -630 {lab=vss}
N 280 -730 280 -710 {lab=codeb0}
N 280 -710 280 -690 {lab=codeb0}
N 280 -710 320 -710 {lab=codeb0}
C {lab_pin.sym} 320 -710 0 1 {name=l17 sig_type=std_logic lab=codeb0}
N 240 -760 220 -760 {lab=code0}
N 220 -760 220 -710 {lab=code0}
N 220 -710 220 -660 {lab=code0}
N 220 -660 240 -660 {lab=code0}
N 220 -710 200 -710 {lab=code0}
C {lab_pin.sym} 200 -710 0 0 {name=l18 sig_type=std_logic lab=code0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -420 0 0 {name=MSD0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -450 220 -470 {lab=vdd}
C {lab_pin.sym} 220 -470 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 180 -420 160 -420 {lab=codeb0}
C {lab_pin.sym} 160 -420 0 0 {name=l20 sig_type=std_logic lab=codeb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -420 0 1 {name=MS0 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 -450 340 -500 {lab=iout}
N 380 -420 400 -420 {lab=code0}
C {lab_pin.sym} 400 -420 0 1 {name=l21 sig_type=std_logic lab=code0}
N 220 -420 280 -420 {lab=vss}
N 280 -420 340 -420 {lab=vss}
N 280 -420 280 -400 {lab=vss}
C {lab_pin.sym} 280 -400 0 1 {name=l22 sig_type=std_logic lab=vss}
N 220 -390 220 -360 {lab=top0}
N 220 -360 280 -360 {lab=top0}
N 340 -390 340 -360 {lab=top0}
N 340 -360 280 -360 {lab=top0}
N 280 -360 280 -340 {lab=top0}
N 280 -340 280 -310 {lab=top0}
N 280 -340 320 -340 {lab=top0}
C {lab_pin.sym} 320 -340 0 1 {name=l23 sig_type=std_logic lab=top0}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -280 0 0 {name=MC0 l=12u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 -280 220 -280 {lab=vcasc}
C {lab_pin.sym} 220 -280 0 0 {name=l24 sig_type=std_logic lab=vcasc}
N 280 -280 320 -280 {lab=vss}
C {lab_pin.sym} 320 -280 0 1 {name=l25 sig_type=std_logic lab=vss}
N 280 -250 280 -210 {lab=mid0}
N 280 -210 280 -170 {lab=mid0}
N 280 -210 320 -210 {lab=mid0}
C {lab_pin.sym} 320 -210 0 1 {name=l26 sig_type=std_logic lab=mid0}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -140 0 0 {name=MB0 l=36u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 -140 220 -140 {lab=iin}
C {lab_pin.sym} 220 -140 0 0 {name=l27 sig_type=std_logic lab=iin}
N 280 -140 280 -110 {lab=vss}
N 280 -110 280 -60 {lab=vss}
T {bit 0} 240 -30 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 660 -760 0 0 {name=MSIP1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 -790 680 -810 {lab=vdd}
C {lab_pin.sym} 680 -810 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 680 -760 680 -790 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -660 0 0 {name=MSIN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -630 680 -610 {lab=vss}
C {lab_pin.sym} 680 -610 0 1 {name=l29 sig_type=std_logic lab=vss}
N 680 -660 680 -630 {lab=vss}
N 680 -730 680 -710 {lab=codeb1}
N 680 -710 680 -690 {lab=codeb1}
N 680 -710 720 -710 {lab=codeb1}
C {lab_pin.sym} 720 -710 0 1 {name=l30 sig_type=std_logic lab=codeb1}
N 640 -760 620 -760 {lab=code1}
N 620 -760 620 -710 {lab=code1}
N 620 -710 620 -660 {lab=code1}
N 620 -660 640 -660 {lab=code1}
N 620 -710 600 -710 {lab=code1}
C {lab_pin.sym} 600 -710 0 0 {name=l31 sig_type=std_logic lab=code1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -420 0 0 {name=MSD1 l=1u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -450 620 -470 {lab=vdd}
C {lab_pin.sym} 620 -470 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 580 -420 560 -420 {lab=codeb1}
C {lab_pin.sym} 560 -420 0 0 {name=l33 sig_type=std_logic lab=codeb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -420 0 1 {name=MS1 l=1u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -450 740 -500 {lab=iout}
N 780 -420 800 -420 {lab=code1}
C {lab_pin.sym} 800 -420 0 1 {name=l34 sig_type=std_logic lab=code1}
N 620 -420 680 -420 {lab=vss}
N 680 -420 740 -420 {lab=vss}
N 680 -420 680 -400 {lab=vss}
C {lab_pin.sym} 680 -400 0 1 {name=l35 sig_type=std_logic lab=vss}
N 620 -390 620 -360 {lab=top1}
N 620 -360 680 -360 {lab=top1}
N 740 -390 740 -360 {lab=top1}
N 740 -360 680 -360 {lab=top1}
N 680 -360 680 -340 {lab=top1}
N 680 -340 680 -310 {lab=top1}
N 680 -340 720 -340 {lab=top1}
C {lab_pin.sym} 720 -340 0 1 {name=l36 sig_type=std_logic lab=top1}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -280 0 0 {name=MC1 l=12u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 -280 620 -280 {lab=vcasc}
C {lab_pin.sym} 620 -280 0 0 {name=l37 sig_type=std_logic lab=vcasc}
N 680 -280 720 -280 {lab=vss}
C {lab_pin.sym} 720 -280 0 1 {name=l38 sig_type=std_logic lab=vss}
N 680 -250 680 -210 {lab=mid1}
N 680 -210 680 -170 {lab=mid1}
N 680 -210 720 -210 {lab=mid1}
C {lab_pin.sym} 720 -210 0 1 {name=l39 sig_type=std_logic lab=mid1}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -140 0 0 {name=MB1 l=36u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 -140 620 -140 {lab=iin}
C {lab_pin.sym} 620 -140 0 0 {name=l40 sig_type=std_logic lab=iin}
N 680 -140 680 -110 {lab=vss}
N 680 -110 680 -60 {lab=vss}
T {bit 1} 640 -30 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -760 0 0 {name=MSIP2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1080 -790 1080 -810 {lab=vdd}
C {lab_pin.sym} 1080 -810 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1080 -760 1080 -790 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -660 0 0 {name=MSIN2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 -630 1080 -610 {lab=vss}
C {lab_pin.sym} 1080 -610 0 1 {name=l42 sig_type=std_logic lab=vss}
N 1080 -660 1080 -630 {lab=vss}
N 1080 -730 1080 -710 {lab=codeb2}
N 1080 -710 1080 -690 {lab=codeb2}
N 1080 -710 1120 -710 {lab=codeb2}
C {lab_pin.sym} 1120 -710 0 1 {name=l43 sig_type=std_logic lab=codeb2}
N 1040 -760 1020 -760 {lab=code2}
N 1020 -760 1020 -710 {lab=code2}
N 1020 -710 1020 -660 {lab=code2}
N 1020 -660 1040 -660 {lab=code2}
N 1020 -710 1000 -710 {lab=code2}
C {lab_pin.sym} 1000 -710 0 0 {name=l44 sig_type=std_logic lab=code2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -420 0 0 {name=MSD2 l=1u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -450 1020 -470 {lab=vdd}
C {lab_pin.sym} 1020 -470 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 980 -420 960 -420 {lab=codeb2}
C {lab_pin.sym} 960 -420 0 0 {name=l46 sig_type=std_logic lab=codeb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -420 0 1 {name=MS2 l=1u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 -450 1140 -500 {lab=iout}
N 1180 -420 1200 -420 {lab=code2}
C {lab_pin.sym} 1200 -420 0 1 {name=l47 sig_type=std_logic lab=code2}
N 1020 -420 1080 -420 {lab=vss}
N 1080 -420 1140 -420 {lab=vss}
N 1080 -420 1080 -400 {lab=vss}
C {lab_pin.sym} 1080 -400 0 1 {name=l48 sig_type=std_logic lab=vss}
N 1020 -390 1020 -360 {lab=top2}
N 1020 -360 1080 -360 {lab=top2}
N 1140 -390 1140 -360 {lab=top2}
N 1140 -360 1080 -360 {lab=top2}
N 1080 -360 1080 -340 {lab=top2}
N 1080 -340 1080 -310 {lab=top2}
N 1080 -340 1120 -340 {lab=top2}
C {lab_pin.sym} 1120 -340 0 1 {name=l49 sig_type=std_logic lab=top2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -280 0 0 {name=MC2 l=12u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1040 -280 1020 -280 {lab=vcasc}
C {lab_pin.sym} 1020 -280 0 0 {name=l50 sig_type=std_logic lab=vcasc}
N 1080 -280 1120 -280 {lab=vss}
C {lab_pin.sym} 1120 -280 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1080 -250 1080 -210 {lab=mid2}
N 1080 -210 1080 -170 {lab=mid2}
N 1080 -210 1120 -210 {lab=mid2}
C {lab_pin.sym} 1120 -210 0 1 {name=l52 sig_type=std_logic lab=mid2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -140 0 0 {name=MB2 l=36u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1040 -140 1020 -140 {lab=iin}
C {lab_pin.sym} 1020 -140 0 0 {name=l53 sig_type=std_logic lab=iin}
N 1080 -140 1080 -110 {lab=vss}
N 1080 -110 1080 -60 {lab=vss}
T {bit 2} 1040 -30 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -760 0 0 {name=MSIP3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1480 -790 1480 -810 {lab=vdd}
C {lab_pin.sym} 1480 -810 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 1480 -760 1480 -790 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -660 0 0 {name=MSIN3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 -630 1480 -610 {lab=vss}
C {lab_pin.sym} 1480 -610 0 1 {name=l55 sig_type=std_logic lab=vss}
N 1480 -660 1480 -630 {lab=vss}
N 1480 -730 1480 -710 {lab=codeb3}
N 1480 -710 1480 -690 {lab=codeb3}
N 1480 -710 1520 -710 {lab=codeb3}
C {lab_pin.sym} 1520 -710 0 1 {name=l56 sig_type=std_logic lab=codeb3}
N 1440 -760 1420 -760 {lab=code3}
N 1420 -760 1420 -710 {lab=code3}
N 1420 -710 1420 -660 {lab=code3}
N 1420 -660 1440 -660 {lab=code3}
N 1420 -710 1400 -710 {lab=code3}
C {lab_pin.sym} 1400 -710 0 0 {name=l57 sig_type=std_logic lab=code3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -420 0 0 {name=MSD3 l=1u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -450 1420 -470 {lab=vdd}
C {lab_pin.sym} 1420 -470 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 1380 -420 1360 -420 {lab=codeb3}
C {lab_pin.sym} 1360 -420 0 0 {name=l59 sig_type=std_logic lab=codeb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -420 0 1 {name=MS3 l=1u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1540 -450 1540 -500 {lab=iout}
N 1580 -420 1600 -420 {lab=code3}
C {lab_pin.sym} 1600 -420 0 1 {name=l60 sig_type=std_logic lab=code3}
N 1420 -420 1480 -420 {lab=vss}
N 1480 -420 1540 -420 {lab=vss}
N 1480 -420 1480 -400 {lab=vss}
C {lab_pin.sym} 1480 -400 0 1 {name=l61 sig_type=std_logic lab=vss}
N 1420 -390 1420 -360 {lab=top3}
N 1420 -360 1480 -360 {lab=top3}
N 1540 -390 1540 -360 {lab=top3}
N 1540 -360 1480 -360 {lab=top3}
N 1480 -360 1480 -340 {lab=top3}
N 1480 -340 1480 -310 {lab=top3}
N 1480 -340 1520 -340 {lab=top3}
C {lab_pin.sym} 1520 -340 0 1 {name=l62 sig_type=std_logic lab=top3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -280 0 0 {name=MC3 l=12u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1440 -280 1420 -280 {lab=vcasc}
C {lab_pin.sym} 1420 -280 0 0 {name=l63 sig_type=std_logic lab=vcasc}
N 1480 -280 1520 -280 {lab=vss}
C {lab_pin.sym} 1520 -280 0 1 {name=l64 sig_type=std_logic lab=vss}
N 1480 -250 1480 -210 {lab=mid3}
N 1480 -210 1480 -170 {lab=mid3}
N 1480 -210 1520 -210 {lab=mid3}
C {lab_pin.sym} 1520 -210 0 1 {name=l65 sig_type=std_logic lab=mid3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -140 0 0 {name=MB3 l=36u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1440 -140 1420 -140 {lab=iin}
C {lab_pin.sym} 1420 -140 0 0 {name=l66 sig_type=std_logic lab=iin}
N 1480 -140 1480 -110 {lab=vss}
N 1480 -110 1480 -60 {lab=vss}
T {bit 3} 1440 -30 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -760 0 0 {name=MSIP4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1880 -790 1880 -810 {lab=vdd}
C {lab_pin.sym} 1880 -810 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 1880 -760 1880 -790 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -660 0 0 {name=MSIN4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1880 -630 1880 -610 {lab=vss}
C {lab_pin.sym} 1880 -610 0 1 {name=l68 sig_type=std_logic lab=vss}
N 1880 -660 1880 -630 {lab=vss}
N 1880 -730 1880 -710 {lab=codeb4}
N 1880 -710 1880 -690 {lab=codeb4}
N 1880 -710 1920 -710 {lab=codeb4}
C {lab_pin.sym} 1920 -710 0 1 {name=l69 sig_type=std_logic lab=codeb4}
N 1840 -760 1820 -760 {lab=code4}
N 1820 -760 1820 -710 {lab=code4}
N 1820 -710 1820 -660 {lab=code4}
N 1820 -660 1840 -660 {lab=code4}
N 1820 -710 1800 -710 {lab=code4}
C {lab_pin.sym} 1800 -710 0 0 {name=l70 sig_type=std_logic lab=code4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -420 0 0 {name=MSD4 l=1u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 -450 1820 -470 {lab=vdd}
C {lab_pin.sym} 1820 -470 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 1780 -420 1760 -420 {lab=codeb4}
C {lab_pin.sym} 1760 -420 0 0 {name=l72 sig_type=std_logic lab=codeb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -420 0 1 {name=MS4 l=1u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 -450 1940 -500 {lab=iout}
N 1980 -420 2000 -420 {lab=code4}
C {lab_pin.sym} 2000 -420 0 1 {name=l73 sig_type=std_logic lab=code4}
N 1820 -420 1880 -420 {lab=vss}
N 1880 -420 1940 -420 {lab=vss}
N 1880 -420 1880 -400 {lab=vss}
C {lab_pin.sym} 1880 -400 0 1 {name=l74 sig_type=std_logic lab=vss}
N 1820 -390 1820 -360 {lab=top4}
N 1820 -360 1880 -360 {lab=top4}
N 1940 -390 1940 -360 {lab=top4}
N 1940 -360 1880 -360 {lab=top4}
N 1880 -360 1880 -340 {lab=top4}
N 1880 -340 1880 -310 {lab=top4}
N 1880 -340 1920 -340 {lab=top4}
C {lab_pin.sym} 1920 -340 0 1 {name=l75 sig_type=std_logic lab=top4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -280 0 0 {name=MC4 l=12u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840 -280 1820 -280 {lab=vcasc}
C {lab_pin.sym} 1820 -280 0 0 {name=l76 sig_type=std_logic lab=vcasc}
N 1880 -280 1920 -280 {lab=vss}
C {lab_pin.sym} 1920 -280 0 1 {name=l77 sig_type=std_logic lab=vss}
N 1880 -250 1880 -210 {lab=mid4}
N 1880 -210 1880 -170 {lab=mid4}
N 1880 -210 1920 -210 {lab=mid4}
C {lab_pin.sym} 1920 -210 0 1 {name=l78 sig_type=std_logic lab=mid4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -140 0 0 {name=MB4 l=36u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840 -140 1820 -140 {lab=iin}
C {lab_pin.sym} 1820 -140 0 0 {name=l79 sig_type=std_logic lab=iin}
N 1880 -140 1880 -110 {lab=vss}
N 1880 -110 1880 -60 {lab=vss}
T {bit 4} 1840 -30 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -760 0 0 {name=MSIP5 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2280 -790 2280 -810 {lab=vdd}
C {lab_pin.sym} 2280 -810 0 1 {name=l80 sig_type=std_logic lab=vdd}
N 2280 -760 2280 -790 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -660 0 0 {name=MSIN5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2280 -630 2280 -610 {lab=vss}
C {lab_pin.sym} 2280 -610 0 1 {name=l81 sig_type=std_logic lab=vss}
N 2280 -660 2280 -630 {lab=vss}
N 2280 -730 2280 -710 {lab=codeb5}
N 2280 -710 2280 -690 {lab=codeb5}
N 2280 -710 2320 -710 {lab=codeb5}
C {lab_pin.sym} 2320 -710 0 1 {name=l82 sig_type=std_logic lab=codeb5}
N 2240 -760 2220 -760 {lab=code5}
N 2220 -760 2220 -710 {lab=code5}
N 2220 -710 2220 -660 {lab=code5}
N 2220 -660 2240 -660 {lab=code5}
N 2220 -710 2200 -710 {lab=code5}
C {lab_pin.sym} 2200 -710 0 0 {name=l83 sig_type=std_logic lab=code5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -420 0 0 {name=MSD5 l=1u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 -450 2220 -470 {lab=vdd}
C {lab_pin.sym} 2220 -470 0 1 {name=l84 sig_type=std_logic lab=vdd}
N 2180 -420 2160 -420 {lab=codeb5}
C {lab_pin.sym} 2160 -420 0 0 {name=l85 sig_type=std_logic lab=codeb5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -420 0 1 {name=MS5 l=1u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2340 -450 2340 -500 {lab=iout}
N 2380 -420 2400 -420 {lab=code5}
C {lab_pin.sym} 2400 -420 0 1 {name=l86 sig_type=std_logic lab=code5}
N 2220 -420 2280 -420 {lab=vss}
N 2280 -420 2340 -420 {lab=vss}
N 2280 -420 2280 -400 {lab=vss}
C {lab_pin.sym} 2280 -400 0 1 {name=l87 sig_type=std_logic lab=vss}
N 2220 -390 2220 -360 {lab=top5}
N 2220 -360 2280 -360 {lab=top5}
N 2340 -390 2340 -360 {lab=top5}
N 2340 -360 2280 -360 {lab=top5}
N 2280 -360 2280 -340 {lab=top5}
N 2280 -340 2280 -310 {lab=top5}
N 2280 -340 2320 -340 {lab=top5}
C {lab_pin.sym} 2320 -340 0 1 {name=l88 sig_type=std_logic lab=top5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -280 0 0 {name=MC5 l=12u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2240 -280 2220 -280 {lab=vcasc}
C {lab_pin.sym} 2220 -280 0 0 {name=l89 sig_type=std_logic lab=vcasc}
N 2280 -280 2320 -280 {lab=vss}
C {lab_pin.sym} 2320 -280 0 1 {name=l90 sig_type=std_logic lab=vss}
N 2280 -250 2280 -210 {lab=mid5}
N 2280 -210 2280 -170 {lab=mid5}
N 2280 -210 2320 -210 {lab=mid5}
C {lab_pin.sym} 2320 -210 0 1 {name=l91 sig_type=std_logic lab=mid5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -140 0 0 {name=MB5 l=36u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2240 -140 2220 -140 {lab=iin}
C {lab_pin.sym} 2220 -140 0 0 {name=l92 sig_type=std_logic lab=iin}
N 2280 -140 2280 -110 {lab=vss}
N 2280 -110 2280 -60 {lab=vss}
T {bit 5} 2240 -30 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -760 0 0 {name=MSIP6 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2680 -790 2680 -810 {lab=vdd}
C {lab_pin.sym} 2680 -810 0 1 {name=l93 sig_type=std_logic lab=vdd}
N 2680 -760 2680 -790 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -660 0 0 {name=MSIN6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2680 -630 2680 -610 {lab=vss}
C {lab_pin.sym} 2680 -610 0 1 {name=l94 sig_type=std_logic lab=vss}
N 2680 -660 2680 -630 {lab=vss}
N 2680 -730 2680 -710 {lab=codeb6}
N 2680 -710 2680 -690 {lab=codeb6}
N 2680 -710 2720 -710 {lab=codeb6}
C {lab_pin.sym} 2720 -710 0 1 {name=l95 sig_type=std_logic lab=codeb6}
N 2640 -760 2620 -760 {lab=code6}
N 2620 -760 2620 -710 {lab=code6}
N 2620 -710 2620 -660 {lab=code6}
N 2620 -660 2640 -660 {lab=code6}
N 2620 -710 2600 -710 {lab=code6}
C {lab_pin.sym} 2600 -710 0 0 {name=l96 sig_type=std_logic lab=code6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -420 0 0 {name=MSD6 l=1u w=19.2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 -450 2620 -470 {lab=vdd}
C {lab_pin.sym} 2620 -470 0 1 {name=l97 sig_type=std_logic lab=vdd}
N 2580 -420 2560 -420 {lab=codeb6}
C {lab_pin.sym} 2560 -420 0 0 {name=l98 sig_type=std_logic lab=codeb6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -420 0 1 {name=MS6 l=1u w=19.2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2740 -450 2740 -500 {lab=iout}
N 2780 -420 2800 -420 {lab=code6}
C {lab_pin.sym} 2800 -420 0 1 {name=l99 sig_type=std_logic lab=code6}
N 2620 -420 2680 -420 {lab=vss}
N 2680 -420 2740 -420 {lab=vss}
N 2680 -420 2680 -400 {lab=vss}
C {lab_pin.sym} 2680 -400 0 1 {name=l100 sig_type=std_logic lab=vss}
N 2620 -390 2620 -360 {lab=top6}
N 2620 -360 2680 -360 {lab=top6}
N 2740 -390 2740 -360 {lab=top6}
N 2740 -360 2680 -360 {lab=top6}
N 2680 -360 2680 -340 {lab=top6}
N 2680 -340 2680 -310 {lab=top6}
N 2680 -340 2720 -340 {lab=top6}
C {lab_pin.sym} 2720 -340 0 1 {name=l101 sig_type=std_logic lab=top6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -280 0 0 {name=MC6 l=12u w=19.2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2640 -280 2620 -280 {lab=vcasc}
C {lab_pin.sym} 2620 -280 0 0 {name=l102 sig_type=std_logic lab=vcasc}
N 2680 -280 2720 -280 {lab=vss}
C {lab_pin.sym} 2720 -280 0 1 {name=l103 sig_type=std_logic lab=vss}
N 2680 -250 2680 -210 {lab=mid6}
N 2680 -210 2680 -170 {lab=mid6}
N 2680 -210 2720 -210 {lab=mid6}
C {lab_pin.sym} 2720 -210 0 1 {name=l104 sig_type=std_logic lab=mid6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -140 0 0 {name=MB6 l=36u w=19.2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2640 -140 2620 -140 {lab=iin}
C {lab_pin.sym} 2620 -140 0 0 {name=l105 sig_type=std_logic lab=iin}
N 2680 -140 2680 -110 {lab=vss}
N 2680 -110 2680 -60 {lab=vss}
T {bit 6} 2640 -30 0 0 0.3 0.3 {}

T {bit k is 2^k units of mirror, cascode and switch} 200 40 0 0 0.25 0.25 {}
T {an off bit steers into vdd through MSD, so its mirror stays saturated and MS sits at negative vgs} 200 70 0 0 0.25 0.25 {}
T {(a 0.3u/3u switch held off at vgs 0 leaked 6 nA at ff, 125 C)} 200 100 0 0 0.25 0.25 {}
T {top 0.793 V on and 0.888 V off, mid 0.342 V} 200 130 0 0 0.25 0.25 {}
