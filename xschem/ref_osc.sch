v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=vbp}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {current-starved reference ring, seven stages, the first gated like the sensing ring's NAND} -400 -760 0 0 0.3 0.3 {}
T {The starving devices copy the bias and are longer than P3 and N1 on purpose:
the mirror error that follows sets the curvature of the reference period.} -400 -700 0 0 0.22 0.22 {}
T {gated stage} -20 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -420 0 0 {name=M1 W=7.13 L=1.58 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -390 2 0 {name=l3 lab=pullup_1}
C {devices/lab_pin.sym} 20 -420 2 0 {name=l4 lab=vdd}
T {starves the rise} 70 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M2 W=1.95 L=0.88 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l5 lab=pullup_1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=out}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l8 lab=vdd}
T {switch, not limiting} 70 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -300 0 0 {name=M3 W=1.95 L=0.88 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -330 2 0 {name=l9 lab=pullup_1}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 180 -270 2 0 {name=l11 lab=n1}
C {devices/lab_pin.sym} 180 -300 2 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M4 W=1.28 L=0.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 2 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l15 lab=gate_stack}
C {devices/lab_pin.sym} 20 -160 2 0 {name=l16 lab=vss}
T {series pair, double width} 70 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M5 W=1.28 L=0.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l17 lab=gate_stack}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 20 -10 2 0 {name=l19 lab=pulldown_1}
C {devices/lab_pin.sym} 20 -40 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M6 W=22.19 L=1.78 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l21 lab=pulldown_1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 20 130 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 100 2 0 {name=l24 lab=vss}
T {copies N1 but stays in triode, sets a small share of the fall} 70 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 260 0 0 {name=C1 model=cap_mim_m3_1 W=3.09 L=3.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=l25 lab=n1}
C {devices/lab_pin.sym} 20 290 2 0 {name=l26 lab=vss}
T {stage load, sets the fast step at 1.98 V} 70 250 0 0 0.2 0.2 {}
T {stage 2} 480 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -420 0 0 {name=M7 W=7.13 L=1.58 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -450 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 520 -390 2 0 {name=l29 lab=pullup_2}
C {devices/lab_pin.sym} 520 -420 2 0 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M8 W=1.95 L=0.88 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 2 0 {name=l31 lab=pullup_2}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l32 lab=n1}
C {devices/lab_pin.sym} 520 -270 2 0 {name=l33 lab=n2}
C {devices/lab_pin.sym} 520 -300 2 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=M9 W=0.64 L=0.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -190 2 0 {name=l35 lab=n2}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l36 lab=n1}
C {devices/lab_pin.sym} 520 -130 2 0 {name=l37 lab=pulldown_2}
C {devices/lab_pin.sym} 520 -160 2 0 {name=l38 lab=vss}
T {short switch, unstarved share} 570 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=M10 W=22.19 L=1.78 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 70 2 0 {name=l39 lab=pulldown_2}
C {devices/lab_pin.sym} 480 100 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 520 130 2 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 520 100 2 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 260 0 0 {name=C2 model=cap_mim_m3_1 W=3.09 L=3.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 230 2 0 {name=l43 lab=n2}
C {devices/lab_pin.sym} 520 290 2 0 {name=l44 lab=vss}
T {stage 3} 980 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -420 0 0 {name=M11 W=7.13 L=1.58 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -450 2 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 1020 -390 2 0 {name=l47 lab=pullup_3}
C {devices/lab_pin.sym} 1020 -420 2 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M12 W=1.95 L=0.88 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 2 0 {name=l49 lab=pullup_3}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l50 lab=n2}
C {devices/lab_pin.sym} 1020 -270 2 0 {name=l51 lab=n3}
C {devices/lab_pin.sym} 1020 -300 2 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=M13 W=0.64 L=0.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -190 2 0 {name=l53 lab=n3}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l54 lab=n2}
C {devices/lab_pin.sym} 1020 -130 2 0 {name=l55 lab=pulldown_3}
C {devices/lab_pin.sym} 1020 -160 2 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=M14 W=22.19 L=1.78 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 2 0 {name=l57 lab=pulldown_3}
C {devices/lab_pin.sym} 980 100 0 0 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 1020 130 2 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1020 100 2 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 260 0 0 {name=C3 model=cap_mim_m3_1 W=3.09 L=3.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 2 0 {name=l61 lab=n3}
C {devices/lab_pin.sym} 1020 290 2 0 {name=l62 lab=vss}
T {stage 4} 1480 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -420 0 0 {name=M15 W=7.13 L=1.58 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -450 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1480 -420 0 0 {name=l64 lab=vbp}
C {devices/lab_pin.sym} 1520 -390 2 0 {name=l65 lab=pullup_4}
C {devices/lab_pin.sym} 1520 -420 2 0 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=M16 W=1.95 L=0.88 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 2 0 {name=l67 lab=pullup_4}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l68 lab=n3}
C {devices/lab_pin.sym} 1520 -270 2 0 {name=l69 lab=n4}
C {devices/lab_pin.sym} 1520 -300 2 0 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -160 0 0 {name=M17 W=0.64 L=0.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -190 2 0 {name=l71 lab=n4}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=l72 lab=n3}
C {devices/lab_pin.sym} 1520 -130 2 0 {name=l73 lab=pulldown_4}
C {devices/lab_pin.sym} 1520 -160 2 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 100 0 0 {name=M18 W=22.19 L=1.78 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 2 0 {name=l75 lab=pulldown_4}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l76 lab=vbn}
C {devices/lab_pin.sym} 1520 130 2 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1520 100 2 0 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 260 0 0 {name=C4 model=cap_mim_m3_1 W=3.09 L=3.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 2 0 {name=l79 lab=n4}
C {devices/lab_pin.sym} 1520 290 2 0 {name=l80 lab=vss}
T {stage 5} 1980 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -420 0 0 {name=M19 W=7.13 L=1.58 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -450 2 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1980 -420 0 0 {name=l82 lab=vbp}
C {devices/lab_pin.sym} 2020 -390 2 0 {name=l83 lab=pullup_5}
C {devices/lab_pin.sym} 2020 -420 2 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=M20 W=1.95 L=0.88 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 2 0 {name=l85 lab=pullup_5}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l86 lab=n4}
C {devices/lab_pin.sym} 2020 -270 2 0 {name=l87 lab=n5}
C {devices/lab_pin.sym} 2020 -300 2 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -160 0 0 {name=M21 W=0.64 L=0.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -190 2 0 {name=l89 lab=n5}
C {devices/lab_pin.sym} 1980 -160 0 0 {name=l90 lab=n4}
C {devices/lab_pin.sym} 2020 -130 2 0 {name=l91 lab=pulldown_5}
C {devices/lab_pin.sym} 2020 -160 2 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 100 0 0 {name=M22 W=22.19 L=1.78 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 2 0 {name=l93 lab=pulldown_5}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 2020 130 2 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2020 100 2 0 {name=l96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 260 0 0 {name=C5 model=cap_mim_m3_1 W=3.09 L=3.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 2 0 {name=l97 lab=n5}
C {devices/lab_pin.sym} 2020 290 2 0 {name=l98 lab=vss}
T {stage 6} 2480 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -420 0 0 {name=M23 W=7.13 L=1.58 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -450 2 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2480 -420 0 0 {name=l100 lab=vbp}
C {devices/lab_pin.sym} 2520 -390 2 0 {name=l101 lab=pullup_6}
C {devices/lab_pin.sym} 2520 -420 2 0 {name=l102 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -300 0 0 {name=M24 W=1.95 L=0.88 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -330 2 0 {name=l103 lab=pullup_6}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l104 lab=n5}
C {devices/lab_pin.sym} 2520 -270 2 0 {name=l105 lab=n6}
C {devices/lab_pin.sym} 2520 -300 2 0 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -160 0 0 {name=M25 W=0.64 L=0.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -190 2 0 {name=l107 lab=n6}
C {devices/lab_pin.sym} 2480 -160 0 0 {name=l108 lab=n5}
C {devices/lab_pin.sym} 2520 -130 2 0 {name=l109 lab=pulldown_6}
C {devices/lab_pin.sym} 2520 -160 2 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 100 0 0 {name=M26 W=22.19 L=1.78 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 70 2 0 {name=l111 lab=pulldown_6}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l112 lab=vbn}
C {devices/lab_pin.sym} 2520 130 2 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2520 100 2 0 {name=l114 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 260 0 0 {name=C6 model=cap_mim_m3_1 W=3.09 L=3.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 230 2 0 {name=l115 lab=n6}
C {devices/lab_pin.sym} 2520 290 2 0 {name=l116 lab=vss}
T {stage 7} 2980 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -420 0 0 {name=M27 W=7.13 L=1.58 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -450 2 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2980 -420 0 0 {name=l118 lab=vbp}
C {devices/lab_pin.sym} 3020 -390 2 0 {name=l119 lab=pullup_7}
C {devices/lab_pin.sym} 3020 -420 2 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -300 0 0 {name=M28 W=1.95 L=0.88 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -330 2 0 {name=l121 lab=pullup_7}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l122 lab=n6}
C {devices/lab_pin.sym} 3020 -270 2 0 {name=l123 lab=out}
C {devices/lab_pin.sym} 3020 -300 2 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -160 0 0 {name=M29 W=0.64 L=0.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -190 2 0 {name=l125 lab=out}
C {devices/lab_pin.sym} 2980 -160 0 0 {name=l126 lab=n6}
C {devices/lab_pin.sym} 3020 -130 2 0 {name=l127 lab=pulldown_7}
C {devices/lab_pin.sym} 3020 -160 2 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 100 0 0 {name=M30 W=22.19 L=1.78 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 2 0 {name=l129 lab=pulldown_7}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l130 lab=vbn}
C {devices/lab_pin.sym} 3020 130 2 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 3020 100 2 0 {name=l132 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 260 0 0 {name=C7 model=cap_mim_m3_1 W=3.09 L=3.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3020 230 2 0 {name=l133 lab=out}
C {devices/lab_pin.sym} 3020 290 2 0 {name=l134 lab=vss}
