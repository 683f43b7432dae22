* netlist for the device walker tests: a top cell with a stack, a nested
* cell, a capacitor cell and a kit device at the top
.subckt top vin vout vss
XM3_1 a g m3_1 vin sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=2
XM3_2 m3_1 g vin vin sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=2
XM13 gate out2 vss vss sky130_fd_pr__nfet_01v8
+ L=1 W=1 nf=1 m=17
xpass vin gate vout pass
xcc vout x1 cc
.ends
.subckt pass vin gate vout
XMP vout gate vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=441
.ends
.subckt cc top bottom
XCC top bottom sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=8 m=8
.ends
.subckt odd a b
x1 a b some_block
.ends
