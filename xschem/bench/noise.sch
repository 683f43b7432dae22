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
C {bsource.sym} 300 0 0 0 {name=Bload VAR=I FUNC="v(set) * min(max(v(load) / 0.2, 0), 1) * min(max(v(load) / 0.2, 0), 1) * (3 - 2 * min(max(v(load) / 0.2, 0), 1))"}
C {vsource.sym} 500 0 0 0 {name=Vset value="dc \{iload\}"}
C {lab_pin.sym} 500 -30 0 0 {name=l20 lab=set}
C {lab_pin.sym} 500 30 0 0 {name=l21 lab=0}
C {vsource.sym} -300 0 0 0 {name=Vvin value="dc \{vdd\} ac 1"}
C {code_shown.sym} -400 150 0 0 {name=control only_toplevel=false value=".param iload=10m cload=100p
* The load current (volts of Vset) falls to zero as vout falls from 0.2 V, so
* that no operating-point search can pull vout below ground, as in every bench.
* Output noise at vout, integrated from 100 Hz to 100 kHz, with the contribution
* of each device integrated too (one point a summary); bin/noise takes the input
* pair's share from those.
.control
noise v(vout) vvin dec 20 100 100k 1
setplot noise2
let total = onoise_total * 1e6
echo noise_uvrms = $&total
print all > noise_parts.txt
.endc"}
