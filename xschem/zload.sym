v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 77.5 -2.5 82.5 2.5 {name=z dir=inout}
L 4 60 0 80 0 {}
T {z} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vref dir=in}
L 4 -80 -20 -60 -20 {}
T {vref} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcp dir=in}
L 4 -80 0 -60 0 {}
T {vcp} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=in}
L 4 -80 20 -60 20 {}
T {ibias} -55 14 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 0 43 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -80 0 0 0.25 0.25 {}
