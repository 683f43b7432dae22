** closed-loop output impedance of the regulator at 1 / (2 pi 1 us), the edge of the
** loadstep bench, from an ac current on the load, written for the undershoot check
xdut vin vout vout vref 0 ldo_dut
Vvin vin 0 dc {vdd}
Vref vref 0 dc {vref}
Bload vout 0 I = v(set) * min(max(v(vout) / 0.2, 0), 1) * min(max(v(vout) / 0.2, 0), 1) * (3 - 2 * min(max(v(vout) / 0.2, 0), 1))
Vset set 0 dc {iload} ac 1
Cload vout 0 {cload}
.param iload=0.5m cload=100p
.control
ac lin 3 159.0k 159.3k
let zmag = mag(v(vout))
let zdeg = cph(v(vout)) * 180 / pi
meas ac zedge_ohm find zmag at=159.155k
meas ac zedge_deg find zdeg at=159.155k
.endc
.end
