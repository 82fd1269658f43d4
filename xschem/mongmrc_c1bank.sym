v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 cf=27.76 cu=19.19 w0=4.4 w1=8.8 w2=17.6 w3=35.2 nf0=1 nf1=1 nf2=4 nf3=8"
}
V {}
S {}
E {}
P 4 5 -80 -130 80 -130 80 10 -80 10 -80 -130 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=a dir=inout}
L 4 -100 -110 -80 -110 {}
T {a} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=b dir=inout}
L 4 -100 -90 -80 -90 {}
T {b} -75 -96 0 0 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=vdd dir=inout}
L 4 80 -110 100 -110 {}
T {vdd} 75 -116 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=vss dir=inout}
L 4 80 -90 100 -90 {}
T {vss} 75 -96 0 1 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=tc1_3 dir=in}
L 4 -100 -70 -80 -70 {}
T {tc1_3} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=tc1_2 dir=in}
L 4 -100 -50 -80 -50 {}
T {tc1_2} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=tc1_1 dir=in}
L 4 -100 -30 -80 -30 {}
T {tc1_1} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=tc1_0 dir=in}
L 4 -100 -10 -80 -10 {}
T {tc1_0} -75 -16 0 0 0.2 0.2 {}
T {@symname} -60 -160 0 0 0.3 0.3 {}
T {@name} 60 -160 0 0 0.2 0.2 {}
