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
P 4 5 -80 -80 80 -80 80 60 -80 60 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=a dir=inout}
L 4 -100 -60 -80 -60 {}
T {a} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=b dir=inout}
L 4 -100 -40 -80 -40 {}
T {b} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout}
L 4 80 -60 100 -60 {}
T {vdd} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vss dir=inout}
L 4 80 -40 100 -40 {}
T {vss} 75 -46 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=tc1_3 dir=in}
L 4 -100 -20 -80 -20 {}
T {tc1_3} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=tc1_2 dir=in}
L 4 -100 0 -80 0 {}
T {tc1_2} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=tc1_1 dir=in}
L 4 -100 20 -80 20 {}
T {tc1_1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=tc1_0 dir=in}
L 4 -100 40 -80 40 {}
T {tc1_0} -75 34 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} 60 -110 0 0 0.2 0.2 {}
