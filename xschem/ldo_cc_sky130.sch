v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=top}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=bottom}
C {lab_pin.sym} -200 -100 0 1 {name=lp1 sig_type=std_logic lab=top}
C {lab_pin.sym} -200 -60 0 1 {name=lp2 sig_type=std_logic lab=bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC model=cap_mim_m3_1 W="tcleval($::choice(cc_unit_w))" L="tcleval($::choice(cc_unit_l))" MF="tcleval($::choice(cc_units))" spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=lc0 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 0 {name=lc1 sig_type=std_logic lab=bottom}
