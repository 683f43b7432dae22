.subckt ldo_pass_sky130 vin gate vout
XMP vout gate vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 nf=1 mult=441 m=441
XM14 gate gate vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=0.80 nf=1 mult=1 m=1
.ends
