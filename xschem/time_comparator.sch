v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {t_a_lo seen at t_d} 80 -520 0 0 0.3 0.3 {}
T {t_a_hi seen at t_d} 80 -270 0 0 0.3 0.3 {}
T {buf_2 drives the route
to the control logic} 420 -390 0 0 0.2 0.2 {}
T {buf_2 drives the route
to the control logic} 420 -140 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -500 0 0 {name=p1 lab=t_d}
C {devices/ipin.sym} -200 -460 0 0 {name=p2 lab=t_a_lo}
C {devices/ipin.sym} -200 -420 0 0 {name=p3 lab=t_a_hi}
C {devices/opin.sym} -200 -380 0 0 {name=p4 lab=q_lo}
C {devices/opin.sym} -200 -340 0 0 {name=p5 lab=q_hi}
C {devices/iopin.sym} -200 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -260 0 0 {name=p7 lab=vss}
C {tspc_dff.sym} 200 -400 0 0 {name=x1}
C {devices/lab_pin.sym} 120 -420 0 0 {name=l1 sig_type=std_logic lab=t_a_lo}
C {devices/lab_pin.sym} 120 -380 0 0 {name=l2 sig_type=std_logic lab=t_d}
C {devices/lab_pin.sym} 280 -420 2 0 {name=l3 sig_type=std_logic lab=sample_lo}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l5 sig_type=std_logic lab=vss}
C {tspc_dff.sym} 200 -150 0 0 {name=x2}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l6 sig_type=std_logic lab=t_a_hi}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l7 sig_type=std_logic lab=t_d}
C {devices/lab_pin.sym} 280 -170 2 0 {name=l8 sig_type=std_logic lab=sample_hi}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_stdcells/buf_2.sym} 450 -420 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 -420 0 0 {name=l11 sig_type=std_logic lab=sample_lo}
C {devices/lab_pin.sym} 490 -420 2 0 {name=l12 sig_type=std_logic lab=q_lo}
C {sky130_stdcells/buf_2.sym} 450 -170 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 -170 0 0 {name=l13 sig_type=std_logic lab=sample_hi}
C {devices/lab_pin.sym} 490 -170 2 0 {name=l14 sig_type=std_logic lab=q_hi}
