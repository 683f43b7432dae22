* a ladder of resistors and one finger, written for the reduction test
.subckt cell vin gate vout
x1 d1 g1 n1 vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.7 as=0.9 pd=5.28 ps=5.6
r1 vin na 1k
r2 na nb 2k
r3 nb n1 3k
r4 na n1 6k
r5 gate g1 10
r6 d1 vout 5
c1 na vout 1p
.ends
