v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=iref dir=in}
L 4 -100 -20 -80 -20 {}
T {iref} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=itrim dir=in}
L 4 -100 20 -80 20 {}
T {itrim} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -172.5 102.5 -167.5 {name=vlg dir=out}
L 4 80 -170 100 -170 {}
T {vlg} 75 -176 0 1 0.2 0.2 {}
B 5 97.5 -152.5 102.5 -147.5 {name=vcp dir=out}
L 4 80 -150 100 -150 {}
T {vcp} 75 -156 0 1 0.2 0.2 {}
B 5 97.5 -132.5 102.5 -127.5 {name=vzo dir=out}
L 4 80 -130 100 -130 {}
T {vzo} 75 -136 0 1 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=vref1 dir=out}
L 4 80 -110 100 -110 {}
T {vref1} 75 -116 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=vref3 dir=out}
L 4 80 -90 100 -90 {}
T {vref3} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=vref24 dir=out}
L 4 80 -70 100 -70 {}
T {vref24} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ibcg1 dir=out}
L 4 80 -40 100 -40 {}
T {ibcg1} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ibcg2 dir=out}
L 4 80 -20 100 -20 {}
T {ibcg2} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ibcg3 dir=out}
L 4 80 0 100 0 {}
T {ibcg3} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ibcg4 dir=out}
L 4 80 20 100 20 {}
T {ibcg4} 75 14 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=ibgm1 dir=out}
L 4 80 50 100 50 {}
T {ibgm1} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=ibgm2 dir=out}
L 4 80 70 100 70 {}
T {ibgm2} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=ibgm3 dir=out}
L 4 80 90 100 90 {}
T {ibgm3} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=ibgm4 dir=out}
L 4 80 110 100 110 {}
T {ibgm4} 75 104 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=ibz1 dir=out}
L 4 80 140 100 140 {}
T {ibz1} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=ibz3 dir=out}
L 4 80 160 100 160 {}
T {ibz3} 75 154 0 1 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vcd dir=inout}
L 4 -100 140 -80 140 {}
T {vcd} -75 134 0 0 0.2 0.2 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
L 4 0 -200 0 -180 {}
T {vdd} 0 -175 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 4 0 180 0 200 {}
T {vss} 0 163 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -60 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -200 0 0 0.25 0.25 {}
