v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
spice_primitive=true
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -60 10 -50 20 {}
L 4 -50 20 -60 30 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {d} -55 -27 0 0 0.2 0.2 {}
T {clk} -45 13 0 0 0.2 0.2 {}
T {q} 55 -27 0 1 0.2 0.2 {}
T {vdd} 5 -47 0 0 0.15 0.15 {}
T {vss} 5 33 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 30 0 0 0.2 0.2 {}
