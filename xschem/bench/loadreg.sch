v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ldo_dut.sym} 0 0 0 0 {name=xdut cell="tcleval($::ldo_cell)"}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=vout}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=vout}
C {lab_pin.sym} -100 60 0 0 {name=l4 lab=vref}
C {lab_pin.sym} -100 80 0 0 {name=l5 lab=0}
C {lab_pin.sym} -300 -30 0 0 {name=l6 lab=vin}
C {lab_pin.sym} -300 30 0 0 {name=l7 lab=0}
C {vsource.sym} -400 0 0 0 {name=Vref value="dc \{vref\}"}
C {lab_pin.sym} -400 -30 0 0 {name=l8 lab=vref}
C {lab_pin.sym} -400 30 0 0 {name=l9 lab=0}
C {vsource.sym} 200 0 0 0 {name=Vsense value=0}
C {lab_pin.sym} 200 -30 0 0 {name=l10 lab=vout}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=load}
C {lab_pin.sym} 300 -30 0 0 {name=l12 lab=load}
C {lab_pin.sym} 300 30 0 0 {name=l13 lab=0}
C {capa.sym} 400 0 0 0 {name=Cload value=\{cload\}}
C {lab_pin.sym} 400 -30 0 0 {name=l14 lab=vout}
C {lab_pin.sym} 400 30 0 0 {name=l15 lab=0}
C {vsource.sym} -300 0 0 0 {name=Vvin value="dc \{vdd\}"}
C {bsource.sym} 300 0 0 0 {name=Bload VAR=I FUNC="v(set) * min(max(v(load) / 0.2, 0), 1) * min(max(v(load) / 0.2, 0), 1) * (3 - 2 * min(max(v(load) / 0.2, 0), 1))"}
C {vsource.sym} 500 0 0 0 {name=Vset value="dc \{iload\}"}
C {lab_pin.sym} 500 -30 0 0 {name=l20 lab=set}
C {lab_pin.sym} 500 30 0 0 {name=l21 lab=0}
C {code_shown.sym} -400 150 0 0 {name=control only_toplevel=false value=".param iload=0.5m cload=100p
* The load current (volts of Vset) falls to zero as vout falls from 0.2 V, so
* that no operating-point search can pull vout below ground. It falls as
* 3 u^2 - 2 u^3 of u = vout / 0.2 V, without a kink at 0.2 V: with a straight
* ramp no operating point of the SG13G2 loop-gain deck was found at ss_cold.
* The sweep takes the two loads alone, each point a direct operating point. A
* sweep from zero load in steps of 0.1 mA was drawn for SG13G2 at ss_cold, where
* the direct points were not found before the helper diode (review row B2); with
* the helper, that sweep lost its point on the way and the direct points are
* found. In the HSPICE compatibility mode that the SKY130 kit sets (hsa), ngspice
* starts every point of a sweep from a cold operating point anyway (row B10).
.control
let from = 0.5m
let top = 10m
let inc = 9.5m
dc vset $&from $&top $&inc
meas dc vout_light find v(vout) at=0.5m
meas dc vout_full find v(vout) at=10m
let regulation = abs(vout_light - vout_full) * 1e3 / 9.5
echo load_reg_mv_per_ma = $&regulation
.endc"}
