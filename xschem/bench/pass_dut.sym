v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=ldo_pass_sky130"
}
G {}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 80 80 80 {}
L 4 -80 -10 -80 80 {}
L 4 80 -10 80 80 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vin dir=inout}
T {vin} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=gate dir=inout}
T {gate} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vout dir=inout}
T {vout} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=pbias dir=inout}
T {pbias} -75 54 0 0 0.2 0.2 {}
T {@cell} -75 85 0 0 0.3 0.3 {}
T {@name} -75 -35 0 0 0.3 0.3 {}
