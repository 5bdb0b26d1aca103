v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=p dir=inout}
L 4 -80 0 -60 0 {}
T {p} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=n dir=inout}
L 4 -80 20 -60 20 {}
T {n} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=z dir=inout}
L 4 -80 40 -60 40 {}
T {z} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=xp dir=inout}
L 4 -80 60 -60 60 {}
T {xp} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=xn dir=inout}
L 4 -80 80 -60 80 {}
T {xn} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vbcg dir=inout}
L 4 -80 100 -60 100 {}
T {vbcg} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ibcg dir=inout}
L 4 -80 120 -60 120 {}
T {ibcg} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ibgm dir=inout}
L 4 -80 140 -60 140 {}
T {ibgm} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vref dir=inout}
L 4 -80 160 -60 160 {}
T {vref} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=vdd dir=inout}
L 4 -80 180 -60 180 {}
T {vdd} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=vss dir=inout}
L 4 -80 200 -60 200 {}
T {vss} -55 194 0 0 0.2 0.2 {}
T {@symname} 0 225 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
