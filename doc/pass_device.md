# Pass device and subtractor mirror (sky130)

MP is a pfet at minimum L, 2205 um wide (441 fingers of 5 um). M14 is a stack of 2 devices of 2.8 um at the same L, which draws like one device of 1.40 um, so the drawn ratio K is 1575. Each corner holds vout at the output voltage and vin at the corner's supply, and sweeps the MP gate. At each load the sweep gives the gate voltage at which MP carries the load current, and I13 is the current of the M14 stack at that gate voltage. The effective ratio is the load current over I13.

| Corner | vin (V) | Ratio at 0.5 mA | Ratio at 10 mA | MP VSG at 10 mA (V) | MP VDSsat at 10 mA (V) | I13 at 0.5 mA (uA) | I13 at 10 mA (uA) |
|---|---|---|---|---|---|---|---|
| tt | 1.80 | 1110 | 1193 | 0.903 | 0.157 | 0.45 | 8.38 |
| ss_cold | 1.70 | 917 | 1043 | 1.101 | 0.142 | 0.55 | 9.59 |
| ss_hot | 1.70 | 1018 | 1148 | 0.785 | 0.200 | 0.49 | 8.71 |
| ff_hot | 1.70 | 1131 | 1152 | 0.646 | 0.196 | 0.44 | 8.68 |
| ff_cold | 1.98 | 2284 | 1800 | 0.949 | 0.128 | 0.22 | 5.56 |

The worst effective ratio at 10 mA is 1043 at ss_cold, where I13 is 9.59 uA. With the other branches at their budget of 13.0 uA at tt, the quiescent current at 10 mA is about 22.6 uA. The least I13 at 0.5 mA is 0.22 uA at ff_cold, which sets the lowest gate pole.

## Mismatch

At tt, 200 mismatch samples (fixed seeds, chunks of 25) give I13 at 10 mA of 8.37 uA mean with a sigma of 0.47 uA (5.6 %), and at 0.5 mA 0.450 uA with a sigma of 0.046 uA. Scaled to the worst corner, I13 at 10 mA reaches 11.20 uA at 3 sigma, and the quiescent current about 24.2 uA.

## Edge of saturation

One finger at VSD = 0.2 V and VSB = 0 is swept in VSG. The width that carries 10 mA where the model's VDSsat reaches 0.2 V is:

| Corner | VSG at the edge (V) | Width for 10 mA (um) |
|---|---|---|
| ss_cold | 1.182 | 1036 |
| ss_hot | 0.783 | 2203 |

The larger need is 2203 um, and MP is drawn 2205 um wide.

Made by `tclsh bin/mirror_run --netlist build/netlist/sim/ldo_pass_sky130.spice --jobs 8 --doc doc/pass_device.md` at commit 2aab36f.
