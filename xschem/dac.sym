v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 220 80 220 {}
L 4 -80 -20 -80 220 {}
L 4 80 -20 80 220 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=iin dir=inout}
L 4 -100 0 -80 0 {}
T {iin} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=iout dir=inout}
L 4 -100 20 -80 20 {}
T {iout} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=code6 dir=inout}
L 4 -100 40 -80 40 {}
T {code6} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=code5 dir=inout}
L 4 -100 60 -80 60 {}
T {code5} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=code4 dir=inout}
L 4 -100 80 -80 80 {}
T {code4} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=code3 dir=inout}
L 4 -100 100 -80 100 {}
T {code3} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=code2 dir=inout}
L 4 -100 120 -80 120 {}
T {code2} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=code1 dir=inout}
L 4 -100 140 -80 140 {}
T {code1} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=code0 dir=inout}
L 4 -100 160 -80 160 {}
T {code0} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vdd dir=inout}
L 4 -100 180 -80 180 {}
T {vdd} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vss dir=inout}
L 4 -100 200 -80 200 {}
T {vss} -75 194 0 0 0.2 0.2 {}
T {@symname} -30 225 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
