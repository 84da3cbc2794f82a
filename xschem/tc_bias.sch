v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
T {thermal-compensation bias: P1 and N1 diodes with a degeneration resistor, N2 mirror into the P3 diode} -400 -760 0 0 0.3 0.3 {}
T {In power-down vbn is pulled to vdd and vbp to vss so the stopped ring rests on full rails.
The transmission gate opens P3's diode link first, so P3 cannot conduct into the vbp pull-down.} -400 -700 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 W=3.56 L=1.02 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=p1_drain}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l3 lab=p1_drain}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l4 lab=vdd}
T {P1, sets the stack's upper diode drop} 70 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 -260 0 0 {name=R1 L=20.21 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 2 0 {name=l5 lab=p1_drain}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 0 -260 0 0 {name=l7 lab=vss}
T {degeneration, about 19k} 70 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M2 W=9.12 L=2.69 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l8 lab=vbn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l10 lab=n1_source}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l11 lab=vss}
T {N1, reference for the fall starvers} 70 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 2 0 {name=l12 lab=n1_source}
C {devices/lab_pin.sym} -20 40 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} 20 70 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 20 40 2 0 {name=l15 lab=vss}
T {Ns1, power-down switch, a few mV drop} 70 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M4 W=2.93 L=0.67 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 2 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 420 -370 2 0 {name=l18 lab=p3_drain}
C {devices/lab_pin.sym} 420 -400 2 0 {name=l19 lab=vdd}
T {P3, reference for the rise starvers} 470 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=M5 W=9.12 L=2.69 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 2 0 {name=l20 lab=p3_drain}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 420 -70 2 0 {name=l22 lab=n2_source}
C {devices/lab_pin.sym} 420 -100 2 0 {name=l23 lab=vss}
T {N2, copies N1} 470 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 10 2 0 {name=l24 lab=n2_source}
C {devices/lab_pin.sym} 380 40 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} 420 70 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 40 2 0 {name=l27 lab=vss}
T {Ns2, matches the drop of Ns1} 470 30 0 0 0.2 0.2 {}
T {P3 diode link} 700 -520 0 0 0.3 0.3 {}
T {The pfets that hold the whole supply are 0.35 long, because pfet_01v8 at 0.15
leaks about 0.1 uA per um at ff and 100 C and would set the idle current.
The nfet of the link is 3 wide, since at ss and 0 C the longer pfet hardly conducts
and the link would settle vbp later in ARM.} 700 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=M7 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 2 0 {name=l28 lab=p3_drain}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 720 -370 2 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 720 -400 2 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -260 0 0 {name=M8 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -290 2 0 {name=l32 lab=p3_drain}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l33 lab=en_n}
C {devices/lab_pin.sym} 720 -230 2 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 720 -260 2 0 {name=l35 lab=vdd}
T {power-down pulls} 1000 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M9 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 2 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l37 lab=en}
C {devices/lab_pin.sym} 1020 -370 2 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 1020 -400 2 0 {name=l39 lab=vdd}
T {vbn to vdd} 1070 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -260 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -290 2 0 {name=l40 lab=vbp}
C {devices/lab_pin.sym} 980 -260 0 0 {name=l41 lab=en_n}
C {devices/lab_pin.sym} 1020 -230 2 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1020 -260 2 0 {name=l43 lab=vss}
T {vbp to vss} 1070 -270 0 0 0.2 0.2 {}
T {enable inverter} 1300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M11 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 2 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 1320 -370 2 0 {name=l46 lab=en_n}
C {devices/lab_pin.sym} 1320 -400 2 0 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -260 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -290 2 0 {name=l48 lab=en_n}
C {devices/lab_pin.sym} 1280 -260 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 1320 -230 2 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1320 -260 2 0 {name=l51 lab=vss}
