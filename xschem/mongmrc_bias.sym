v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -120 100 -120 100 120 -100 120 -100 -120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout}
L 4 -120 -80 -100 -80 {}
T {vdd} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vss dir=inout}
L 4 -120 -40 -100 -40 {}
T {vss} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ibias dir=in}
L 4 -120 0 -100 0 {}
T {ibias} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=pd dir=in}
L 4 -120 40 -100 40 {}
T {pd} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=ib1_1 dir=out}
L 4 100 -80 120 -80 {}
T {ib1_1} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=ib2_1 dir=out}
L 4 100 -40 120 -40 {}
T {ib2_1} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ib1_2 dir=out}
L 4 100 0 120 0 {}
T {ib1_2} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ib2_2 dir=out}
L 4 100 40 120 40 {}
T {ib2_2} 95 34 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=clamp dir=out}
L 4 100 80 120 80 {}
T {clamp} 95 74 0 1 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} 60 -150 0 0 0.2 0.2 {}
