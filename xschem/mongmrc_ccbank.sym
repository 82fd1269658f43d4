v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 cf=18.51 u1=16.07 u2=16.65 u3=17.24 u4=17.86 u5=18.5 u6=17.12 u7=17.73 w1=11.2 w2=12 w3=12.8 w4=13.8 w5=14.8 w6=15.8 w7=17 nf1=2 nf2=2 nf3=2 nf4=2 nf5=2 nf6=2 nf7=2"
}
V {}
S {}
E {}
P 4 5 -80 -190 80 -190 80 10 -80 10 -80 -190 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=m dir=inout}
L 4 -100 -170 -80 -170 {}
T {m} -75 -176 0 0 0.2 0.2 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=o dir=inout}
L 4 -100 -150 -80 -150 {}
T {o} -75 -156 0 0 0.2 0.2 {}
B 5 97.5 -172.5 102.5 -167.5 {name=vdd dir=inout}
L 4 80 -170 100 -170 {}
T {vdd} 75 -176 0 1 0.2 0.2 {}
B 5 97.5 -152.5 102.5 -147.5 {name=vss dir=inout}
L 4 80 -150 100 -150 {}
T {vss} 75 -156 0 1 0.2 0.2 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=th1 dir=in}
L 4 -100 -130 -80 -130 {}
T {th1} -75 -136 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=th2 dir=in}
L 4 -100 -110 -80 -110 {}
T {th2} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=th3 dir=in}
L 4 -100 -90 -80 -90 {}
T {th3} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=th4 dir=in}
L 4 -100 -70 -80 -70 {}
T {th4} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=th5 dir=in}
L 4 -100 -50 -80 -50 {}
T {th5} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=th6 dir=in}
L 4 -100 -30 -80 -30 {}
T {th6} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=th7 dir=in}
L 4 -100 -10 -80 -10 {}
T {th7} -75 -16 0 0 0.2 0.2 {}
T {@symname} -60 -220 0 0 0.3 0.3 {}
T {@name} 60 -220 0 0 0.2 0.2 {}
