* generates ringing.txt here (ngspice -b rlc.spice): parallel RLC, zeta = 0.25, under a 10 % load step
vdd vdd 0 1.5
l1 vdd vout 10u
r1 vdd vout 200
c1 vout 0 1n
vsense vout load 0
iload load 0 pwl(0 1m 1u 1m 1.002u 1.1m)
.control
set wr_singlescale
set wr_vecnames
tran 2n 6u 0 2n
wrdata ringing.txt v(vout) i(vsense)
.endc
.end
