v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ldo_dut.sym} 0 0 0 0 {name=xdut cell="tcleval($::ldo_cell)"}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=vout}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=vfb}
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
C {isource.sym} 300 0 0 0 {name=Iload value="dc \{iload\}"}
C {vsource.sym} -200 200 0 0 {name=Vprobe value="dc 0 ac 1"}
C {lab_pin.sym} -200 170 0 0 {name=l16 lab=vfb}
C {lab_pin.sym} -200 230 0 0 {name=l17 lab=vout}
C {isource.sym} -100 200 0 0 {name=Iprobe value="dc 0 ac 0"}
C {lab_pin.sym} -100 170 0 0 {name=l18 lab=0}
C {lab_pin.sym} -100 230 0 0 {name=l19 lab=vfb}
C {code_shown.sym} -400 300 0 0 {name=control only_toplevel=false value=".param iload=0.5m cload=100p
* The SG13G2 operating point fails to converge at some corners and mismatch
* samples without a first guess of vout
.nodeset v(vout)=\{vref\}
.control
* Loop broken between vout and vfb: a voltage run, then a current run
ac dec 40 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let tv = -ac1.v(vout) / ac1.v(vfb)
let ti = ac2.i(vprobe) / (1 - ac2.i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac dc_gain_db find loop_db at=1
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg when loop_db=0 fall=1
let pm = 180 + crossover_deg
echo pm_deg = $&pm
* Gain margin only where the phase reaches -180 deg below 1 GHz
if vecmin(loop_deg) < -180
  meas ac phase_hz when loop_deg=-180 fall=1
  meas ac phase_db find loop_db when loop_deg=-180 fall=1
  let margin = -phase_db
  echo gain_margin_db = $&margin
else
  echo no phase crossing of -180 deg below 1 GHz
end
.endc"}
