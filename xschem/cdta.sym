v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=p dir=in}
L 4 -100 -80 -80 -80 {}
T {p} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=n dir=in}
L 4 -100 -60 -80 -60 {}
T {n} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=z dir=inout}
L 4 80 -60 100 -60 {}
T {z} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=xp dir=out}
L 4 80 0 100 0 {}
T {xp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=xn dir=out}
L 4 80 20 100 20 {}
T {xn} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vlg dir=in}
L 4 -100 20 -80 20 {}
T {vlg} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcp dir=in}
L 4 -100 40 -80 40 {}
T {vcp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vzo dir=in}
L 4 -100 60 -80 60 {}
T {vzo} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ibcg dir=in}
L 4 -100 80 -80 80 {}
T {ibcg} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=ibgm dir=in}
L 4 -100 100 -80 100 {}
T {ibgm} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vref dir=in}
L 4 -100 -20 -80 -20 {}
T {vref} -75 -26 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 -140 0 -120 {}
T {vdd} 0 -115 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {vss} 0 103 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -140 0 0 0.25 0.25 {}
