** open loop of the regulator: vfb held at the DC of vout through a large inductor, ac on vfb through a large capacitor, then on vin
xdut vin vout vfb vref 0 ldo_dut
Vvin vin 0 dc {vdd} ac 0
Vref vref 0 dc {vref}
Vsense vout load 0
Bload load 0 I = v(set) * min(max(v(load) / 0.2, 0), 1) * min(max(v(load) / 0.2, 0), 1) * (3 - 2 * min(max(v(load) / 0.2, 0), 1))
Vset set 0 dc {iload}
Cload vout 0 {cload}
Lbreak vout vfb 1e9
Cinject vfb inject 1
Vinject inject 0 dc 0 ac 1
.param iload=0.5m cload=100p
.control
ac dec 40 1 100meg
let loop = -v(vout) / v(vfb)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let loop_re = real(loop)
let loop_im = imag(loop)
meas ac open_gain_db find loop_db at=1
meas ac open_crossover_hz when loop_db=0 fall=1
meas ac open_crossover_deg find loop_deg when loop_db=0 fall=1
meas ac t_re find loop_re at=10k
meas ac t_im find loop_im at=10k
let pm = 180 + open_crossover_deg
echo open_pm_deg = $&pm
alter vinject acmag=0
alter vvin acmag=1
ac dec 40 1 100meg
let ripple_re = real(v(vout))
let ripple_im = imag(v(vout))
meas ac r_re find ripple_re at=10k
meas ac r_im find ripple_im at=10k
let closed = 20 * log10(sqrt(r_re^2 + r_im^2) / sqrt((1 + ac1.t_re)^2 + ac1.t_im^2))
echo open_psr_10k_db = $&closed
let open = 20 * log10(sqrt(r_re^2 + r_im^2))
echo open_ripple_10k_db = $&open
.endc
.end
