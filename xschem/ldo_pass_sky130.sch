v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=gate}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vout}
C {lab_pin.sym} -200 -100 0 1 {name=lp1 sig_type=std_logic lab=vin}
C {lab_pin.sym} -200 -60 0 1 {name=lp2 sig_type=std_logic lab=gate}
C {lab_pin.sym} -200 -20 0 1 {name=lp3 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W="tcleval($::choice(mp_finger_w))" L="tcleval($::choice(mp_l))" nf=1 mult="tcleval($::choice(mp_fingers))" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=lMP2030 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=lMP-200 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -30 0 0 {name=lMP20-30 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=lMP200 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M14A W="tcleval($::choice(m14_w))" L="tcleval($::choice(mp_l))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=lM14A2030 sig_type=std_logic lab=mid14}
C {lab_pin.sym} 280 0 0 0 {name=lM14A-200 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 -30 0 0 {name=lM14A20-30 sig_type=std_logic lab=vin}
C {lab_pin.sym} 320 0 0 0 {name=lM14A200 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M14B W="tcleval($::choice(m14_w))" L="tcleval($::choice(mp_l))" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=lM14B2030 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 0 0 0 {name=lM14B-200 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 -30 0 0 {name=lM14B20-30 sig_type=std_logic lab=mid14}
C {lab_pin.sym} 620 0 0 0 {name=lM14B200 sig_type=std_logic lab=vin}
