v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
T {retriggerable sensing ring, NAND and six inverters} -400 -700 0 0 0.3 0.3 {}
T {Period rises with temperature through NMOS mobility, so every pull-down is long
and every pull-up is a wider low-threshold PMOS that leaves the falling edges in charge.} -400 -640 0 0 0.22 0.22 {}
T {nand} -20 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l4 lab=vdd}
T {pull-up, same as inverters} 70 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=M2 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l6 lab=out}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 20 -180 2 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M3 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l10 lab=out}
C {devices/lab_pin.sym} 20 -10 2 0 {name=l11 lab=nand_stack}
C {devices/lab_pin.sym} 20 -40 2 0 {name=l12 lab=vss}
T {series pair, double width} 70 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M4 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 2 0 {name=l13 lab=nand_stack}
C {devices/lab_pin.sym} -20 80 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 20 110 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 80 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 220 0 0 {name=C1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 2 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 20 250 2 0 {name=l18 lab=vss}
T {stage load, about 62 fF} 70 210 0 0 0.2 0.2 {}
T {inverter 1} 380 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M5 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 2 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l20 lab=n1}
C {devices/lab_pin.sym} 420 -270 2 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 420 -300 2 0 {name=l22 lab=vdd}
T {2/1 keeps rising edges short} 470 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M6 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 2 0 {name=l23 lab=n2}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l24 lab=n1}
C {devices/lab_pin.sym} 420 -10 2 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 420 -40 2 0 {name=l26 lab=vss}
T {1/1 sets the period, 62 MHz at tt} 470 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 220 0 0 {name=C2 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 2 0 {name=l27 lab=n2}
C {devices/lab_pin.sym} 420 250 2 0 {name=l28 lab=vss}
T {inverter 2} 780 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M7 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l30 lab=n2}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l31 lab=n3}
C {devices/lab_pin.sym} 820 -300 2 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=M8 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 2 0 {name=l33 lab=n3}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l34 lab=n2}
C {devices/lab_pin.sym} 820 -10 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 -40 2 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 220 0 0 {name=C3 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 190 2 0 {name=l37 lab=n3}
C {devices/lab_pin.sym} 820 250 2 0 {name=l38 lab=vss}
T {inverter 3} 1180 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M9 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 2 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l40 lab=n3}
C {devices/lab_pin.sym} 1220 -270 2 0 {name=l41 lab=n4}
C {devices/lab_pin.sym} 1220 -300 2 0 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=M10 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 2 0 {name=l43 lab=n4}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l44 lab=n3}
C {devices/lab_pin.sym} 1220 -10 2 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1220 -40 2 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 220 0 0 {name=C4 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 190 2 0 {name=l47 lab=n4}
C {devices/lab_pin.sym} 1220 250 2 0 {name=l48 lab=vss}
T {inverter 4} 1580 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=M11 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 2 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l50 lab=n4}
C {devices/lab_pin.sym} 1620 -270 2 0 {name=l51 lab=n5}
C {devices/lab_pin.sym} 1620 -300 2 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -40 0 0 {name=M12 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -70 2 0 {name=l53 lab=n5}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l54 lab=n4}
C {devices/lab_pin.sym} 1620 -10 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1620 -40 2 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 220 0 0 {name=C5 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 2 0 {name=l57 lab=n5}
C {devices/lab_pin.sym} 1620 250 2 0 {name=l58 lab=vss}
T {inverter 5} 1980 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=M13 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l60 lab=n5}
C {devices/lab_pin.sym} 2020 -270 2 0 {name=l61 lab=n6}
C {devices/lab_pin.sym} 2020 -300 2 0 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -40 0 0 {name=M14 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -70 2 0 {name=l63 lab=n6}
C {devices/lab_pin.sym} 1980 -40 0 0 {name=l64 lab=n5}
C {devices/lab_pin.sym} 2020 -10 2 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2020 -40 2 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 220 0 0 {name=C6 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 190 2 0 {name=l67 lab=n6}
C {devices/lab_pin.sym} 2020 250 2 0 {name=l68 lab=vss}
T {inverter 6} 2380 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -300 0 0 {name=M15 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 2 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l70 lab=n6}
C {devices/lab_pin.sym} 2420 -270 2 0 {name=l71 lab=out}
C {devices/lab_pin.sym} 2420 -300 2 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -40 0 0 {name=M16 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -70 2 0 {name=l73 lab=out}
C {devices/lab_pin.sym} 2380 -40 0 0 {name=l74 lab=n6}
C {devices/lab_pin.sym} 2420 -10 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2420 -40 2 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 220 0 0 {name=C7 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 190 2 0 {name=l77 lab=out}
C {devices/lab_pin.sym} 2420 250 2 0 {name=l78 lab=vss}
