v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 40 80 40 {}
L 4 -80 -10 -80 40 {}
L 4 80 -10 80 40 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=top dir=inout}
T {top} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=bottom dir=inout}
T {bottom} -75 14 0 0 0.2 0.2 {}
T {@symname} -75 45 0 0 0.3 0.3 {}
T {@name} -75 -35 0 0 0.3 0.3 {}
