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
L 4 -60 320 60 320 {}
L 4 -60 -20 -60 320 {}
L 4 60 -20 60 320 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=inout}
L 4 -80 0 -60 0 {}
T {iref} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=itrim dir=inout}
L 4 -80 20 -60 20 {}
T {itrim} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbcg dir=inout}
L 4 -80 40 -60 40 {}
T {vbcg} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vref dir=inout}
L 4 -80 60 -60 60 {}
T {vref} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ibcg1 dir=inout}
L 4 -80 80 -60 80 {}
T {ibcg1} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ibcg2 dir=inout}
L 4 -80 100 -60 100 {}
T {ibcg2} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ibcg3 dir=inout}
L 4 -80 120 -60 120 {}
T {ibcg3} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ibcg4 dir=inout}
L 4 -80 140 -60 140 {}
T {ibcg4} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=ibgm1 dir=inout}
L 4 -80 160 -60 160 {}
T {ibgm1} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=ibgm2 dir=inout}
L 4 -80 180 -60 180 {}
T {ibgm2} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=ibgm3 dir=inout}
L 4 -80 200 -60 200 {}
T {ibgm3} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=ibgm4 dir=inout}
L 4 -80 220 -60 220 {}
T {ibgm4} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=ibz1 dir=inout}
L 4 -80 240 -60 240 {}
T {ibz1} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=ibz3 dir=inout}
L 4 -80 260 -60 260 {}
T {ibz3} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=vdd dir=inout}
L 4 -80 280 -60 280 {}
T {vdd} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=vss dir=inout}
L 4 -80 300 -60 300 {}
T {vss} -55 294 0 0 0.2 0.2 {}
T {@symname} 0 325 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
