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
P 4 5 -80 -70 80 -70 80 50 -80 50 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=m dir=inout}
L 4 -100 -50 -80 -50 {}
T {m} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=o dir=inout}
L 4 -100 -30 -80 -30 {}
T {o} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vdd dir=inout}
L 4 80 -50 100 -50 {}
T {vdd} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vss dir=inout}
L 4 80 -30 100 -30 {}
T {vss} 75 -36 0 1 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=tcc_2 dir=in}
L 4 -100 -10 -80 -10 {}
T {tcc_2} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=tcc_1 dir=in}
L 4 -100 10 -80 10 {}
T {tcc_1} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=tcc_0 dir=in}
L 4 -100 30 -80 30 {}
T {tcc_0} -75 24 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} 60 -100 0 0 0.2 0.2 {}
