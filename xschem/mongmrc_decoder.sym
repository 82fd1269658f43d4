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
P 4 5 -80 -190 80 -190 80 10 -80 10 -80 -190 {}
B 5 97.5 -172.5 102.5 -167.5 {name=vdd dir=inout}
L 4 80 -170 100 -170 {}
T {vdd} 75 -176 0 1 0.2 0.2 {}
B 5 97.5 -152.5 102.5 -147.5 {name=vss dir=inout}
L 4 80 -150 100 -150 {}
T {vss} 75 -156 0 1 0.2 0.2 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=tcc_2 dir=in}
L 4 -100 -170 -80 -170 {}
T {tcc_2} -75 -176 0 0 0.2 0.2 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=tcc_1 dir=in}
L 4 -100 -150 -80 -150 {}
T {tcc_1} -75 -156 0 0 0.2 0.2 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=tcc_0 dir=in}
L 4 -100 -130 -80 -130 {}
T {tcc_0} -75 -136 0 0 0.2 0.2 {}
B 5 97.5 -132.5 102.5 -127.5 {name=th1 dir=out}
L 4 80 -130 100 -130 {}
T {th1} 75 -136 0 1 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=th2 dir=out}
L 4 80 -110 100 -110 {}
T {th2} 75 -116 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=th3 dir=out}
L 4 80 -90 100 -90 {}
T {th3} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=th4 dir=out}
L 4 80 -70 100 -70 {}
T {th4} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=th5 dir=out}
L 4 80 -50 100 -50 {}
T {th5} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=th6 dir=out}
L 4 80 -30 100 -30 {}
T {th6} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=th7 dir=out}
L 4 80 -10 100 -10 {}
T {th7} 75 -16 0 1 0.2 0.2 {}
T {@symname} -60 -220 0 0 0.3 0.3 {}
T {@name} 60 -220 0 0 0.2 0.2 {}
