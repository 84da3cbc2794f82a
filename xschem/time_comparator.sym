v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=t_d dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=t_a_lo dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=t_a_hi dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=q_lo dir=out}
B 5 97.5 17.5 102.5 22.5 {name=q_hi dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {t_d} -75 -47 0 0 0.2 0.2 {}
T {t_a_lo} -75 -7 0 0 0.2 0.2 {}
T {t_a_hi} -75 33 0 0 0.2 0.2 {}
T {q_lo} 75 -27 0 1 0.2 0.2 {}
T {q_hi} 75 13 0 1 0.2 0.2 {}
T {vdd} 5 -67 0 0 0.15 0.15 {}
T {vss} 5 53 0 0 0.15 0.15 {}
T {@symname} -50 -25 0 0 0.2 0.2 {}
T {@name} 85 50 0 0 0.2 0.2 {}
