v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {When the comparator idles, second_out floats with clk high whenever first_out is low, and q_n floats with clk low.
Leakage would drift either node to mid-rail and open a crowbar path through the stage it drives, so weak keepers
M7 and M8 hold second_out while clk is high (M8 returns through M6) and M14 and M15 hold q_n in both phases.
first_out also floats with clk high and d low, which is harmless because it only drives M5, and M4 is off then.} 500 -820 0 0 0.25 0.25 {}
T {first stage, transparent while clk is low} -60 -620 0 0 0.3 0.3 {}
T {precharged second stage} 440 -620 0 0 0.3 0.3 {}
T {second_out keepers} 940 -620 0 0 0.3 0.3 {}
T {third stage} 1440 -620 0 0 0.3 0.3 {}
T {output inverter} 1940 -620 0 0 0.3 0.3 {}
T {q_n keeper} 2440 -620 0 0 0.3 0.3 {}
T {series pair, double width} 130 -510 0 0 0.2 0.2 {}
T {series pair, double width} 130 -350 0 0 0.2 0.2 {}
T {fast first_out fall sets the aperture} 130 -190 0 0 0.2 0.2 {}
T {precharge has the whole low phase} 630 -510 0 0 0.2 0.2 {}
T {stacked pull-down, double width} 630 -350 0 0 0.2 0.2 {}
T {stacked pull-down, double width} 630 -190 0 0 0.2 0.2 {}
T {long, loses to M5 and M6} 1130 -510 0 0 0.2 0.2 {}
T {long, so M10 and M11 flip q_n
before it pulls second_out down} 1130 -350 0 0 0.2 0.2 {}
T {double width to overcome M15} 1630 -510 0 0 0.2 0.2 {}
T {stacked pull-down, double width} 1630 -350 0 0 0.2 0.2 {}
T {stacked pull-down, double width} 1630 -190 0 0 0.2 0.2 {}
T {drives keeper gates and the buffer} 2130 -510 0 0 0.2 0.2 {}
T {drives keeper gates and the buffer} 2130 -350 0 0 0.2 0.2 {}
T {long, loses to M10 and M11} 2630 -510 0 0 0.2 0.2 {}
T {long, loses to M9} 2630 -350 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -700 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -660 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -300 -620 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -300 -580 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -540 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l3 sig_type=std_logic lab=first_stack}
C {devices/lab_pin.sym} 20 -500 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=M2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l5 sig_type=std_logic lab=first_stack}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l7 sig_type=std_logic lab=first_out}
C {devices/lab_pin.sym} 20 -340 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=M3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l9 sig_type=std_logic lab=first_out}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l10 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -180 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=M4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -530 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 520 -470 0 0 {name=l15 sig_type=std_logic lab=second_out}
C {devices/lab_pin.sym} 520 -500 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -340 0 0 {name=M5
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l17 sig_type=std_logic lab=second_out}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l18 sig_type=std_logic lab=first_out}
C {devices/lab_pin.sym} 520 -310 0 0 {name=l19 sig_type=std_logic lab=second_stack}
C {devices/lab_pin.sym} 520 -340 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -180 0 0 {name=M6
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l21 sig_type=std_logic lab=second_stack}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -180 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=M7
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l26 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l27 sig_type=std_logic lab=second_out}
C {devices/lab_pin.sym} 1020 -500 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -340 0 0 {name=M8
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l29 sig_type=std_logic lab=second_out}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l30 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1020 -310 0 0 {name=l31 sig_type=std_logic lab=second_stack}
C {devices/lab_pin.sym} 1020 -340 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=M9
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l34 sig_type=std_logic lab=second_out}
C {devices/lab_pin.sym} 1520 -470 0 0 {name=l35 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1520 -500 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -340 0 0 {name=M10
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l37 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1480 -340 0 0 {name=l38 sig_type=std_logic lab=second_out}
C {devices/lab_pin.sym} 1520 -310 0 0 {name=l39 sig_type=std_logic lab=third_stack}
C {devices/lab_pin.sym} 1520 -340 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -180 0 0 {name=M11
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -210 0 0 {name=l41 sig_type=std_logic lab=third_stack}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -180 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 0 {name=M12
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -530 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l46 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2020 -470 0 0 {name=l47 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2020 -500 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -340 0 0 {name=M13
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l49 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1980 -340 0 0 {name=l50 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2020 -310 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -340 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -500 0 0 {name=M14
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -530 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -500 0 0 {name=l54 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2520 -470 0 0 {name=l55 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2520 -500 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -340 0 0 {name=M15
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -370 0 0 {name=l57 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2480 -340 0 0 {name=l58 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2520 -310 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -340 2 0 {name=l60 sig_type=std_logic lab=vss}
