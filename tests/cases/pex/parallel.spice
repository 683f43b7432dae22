* one pass finger, two pairs of devices drawn in parallel (each pair with one
* device written the other way round) and a single device, written for the
* grouping test of sizer/pex.tcl
.subckt cell vin gate vout pbias
x1 d1 g1 s1 vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.7 as=0.7 pd=5.28 ps=5.28
x2 mid.a pbias.a vin.b vin.c sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
x3 vin.d pbias.b mid.b vin.e sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.14 as=0.14 pd=1.28 ps=1.28
x4 gate.b gate.c mid.c vin.f sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.39 as=0.39 pd=3.08 ps=3.08
x5 mid.d gate.d gate.e vin.g sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.39 as=0.39 pd=3.08 ps=3.08
x6 gate.f gate.g vin.h vin.i sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.39 as=0.39 pd=3.08 ps=3.08
r1 vin s1 1
r2 gate g1 2
r3 d1 vout 1
r4 vin vin.b 3
r5 vin vin.c 3
r6 vin vin.d 3
r7 vin vin.e 3
r8 vin vin.f 3
r9 vin vin.g 3
r10 vin vin.h 3
r11 vin vin.i 3
r12 pbias pbias.a 5
r13 pbias pbias.b 5
r14 mid.a mid.b 4
r15 mid.b mid.c 4
r16 mid.c mid.d 4
r17 gate gate.b 2
r18 gate.b gate.c 2
r19 gate gate.d 2
r20 gate.d gate.e 2
r21 gate gate.f 2
r22 gate gate.g 2
c1 mid.a vout 1f
.ends
