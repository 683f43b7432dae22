* a resistor without a value, written for the reader test
.subckt cell vin gate vout
x1 vout gate vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15
r1 vin na
.ends
