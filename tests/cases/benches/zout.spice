** closed-loop output impedance of the regulator at 1 Hz, from an ac current on the load
xdut vin vout vout vref 0 ldo_dut
Vvin vin 0 dc {vdd}
Vref vref 0 dc {vref}
Bload vout 0 I = v(set) * min(max(v(vout) / 0.2, 0), 1) * min(max(v(vout) / 0.2, 0), 1) * (3 - 2 * min(max(v(vout) / 0.2, 0), 1))
Vset set 0 dc {iload} ac 1
Cload vout 0 {cload}
.param iload=0.5m cload=100p
.control
ac dec 10 1 10
let zmag = mag(v(vout))
meas ac zout_ohm find zmag at=1
.endc
.end
