# Sizing of the regulator

`bin/size_ldo` sizes every device of the regulator from the gm/ID tables of each kit and
the choices in design/KIT.tcl. The figures below come from `make sizes` at commit
2596d0e (`tclsh bin/size_ldo --kit sky130 --jobs 8` and the same for ihp), whose full
output is build/KIT/sizes.txt.

## Method

- Every error-amplifier device is a number of unit transistors in parallel, times a
  number in series. A series stack is read from the tables as one device of that many
  unit lengths, which keeps the stack inside the tables' 4 um.
- Counts in parallel come from the device's current at tt and its gm/ID target. The
  input pair takes the larger of that count, the count whose mismatch sigma from the
  mismatch table meets the pair's 1.0 mV, and the count whose integrated noise
  (a `.noise` run of one side, 100 Hz to 100 kHz, times the square root of two) meets
  20 uV.
- MP is sized at the edge of saturation from the pfet swept in VDS: at VSD = 0.2 V the
  width for 10 mA where VDSsat reaches 0.2 V, on ss_cold and ss_hot, keeping the larger.
- The M14 stack is rescaled until the worst corner's I13 at 10 mA meets the target of
  design/KIT.tcl, from operating points of the MP and M14 pair on all five corners.
- M13 is a mirror of M12 whose ratio gives a largest sink of 1.3 times the ss_cold need
  at 10 mA, with all of IB2 in M12.
- Headroom is judged at the lowest input on ss_cold and ff_hot, every VDS against
  VDSsat plus 50 mV. The tail node comes from an operating point of one pair device with
  its body at ground, since the tables hold VSB = 0 only.
- The quiescent current adds I13 from the pair runs to the bias, stage-1 and stage-2
  currents. Until the bias block is simulated, every corner but tt takes the plan's
  worst bias spread of 1.375.

## Results

| Figure | SKY130 | SG13G2 |
|---|---|---|
| Unit transistor | 1 um by 1 um | 1 um by 1 um |
| Input pair | 57 units a side | 14 by 2 units a side |
| MP | 441 fingers of 5 um, 2,205 um (ss_hot needs 2,202 um, ss_cold 1,036 um) | 446 fingers of 5 um, 2,230 um (ss_hot needs 2,230 um, ss_cold 745 um) |
| M14 | two of 2.80 um in series, drawn K 1,575 | two of 3.96 um in series, drawn K 1,126 |
| Worst I13 at 10 mA | 9.61 uA at ss_cold | 10.01 uA at ss_cold |
| Largest stage-3 sink | 12.0 uA | 14.0 uA |
| Offset sigma (pair, loads, total) | 0.62, 1.22, 1.37 mV | 0.98, 1.06, 1.44 mV |
| Systematic plus 3 sigma | 5.61 mV | 5.83 mV |
| Noise of pair and loads | 19.4 uV and 24.6 uV | 10.9 uV and 18.7 uV |
| Least gate pole at 0.5 mA | 373 kHz at ff_cold | 3.6 MHz at ff_hot |

Predicted quiescent current (uA):

| Corner | SKY130 at 0.5 mA | SKY130 at 10 mA | SG13G2 at 0.5 mA | SG13G2 at 10 mA |
|---|---|---|---|---|
| tt | 12.45 | 20.38 | 12.45 | 21.80 |
| ss_cold | 17.05 | 26.11 | 16.96 | 26.51 |
| ss_hot | 16.99 | 25.21 | 16.95 | 26.49 |
| ff_hot | 16.94 | 25.17 | 16.93 | 26.05 |
| ff_cold | 16.72 | 21.99 | 16.88 | 24.73 |

## Budgets that do not close

The budgets below are listed in design/KIT.unmet, so `make sizes` prints them as known
misses. No limit was changed for them.

- SKY130, noise of the loads: 24.6 uV against 20 uV. M9 and M10 carry 2 uA in stacks of
  four 1 um units, and their noise and offset referred to the input fall only with
  length. The four configurations tried were loads of 2 um units in parallel (50.9 uV),
  stacks of four with gm/ID targets of 8 (26.2 uV), 6 (26.2 uV) and 10 (24.6 uV). A
  target of 12 makes M3 larger than the mismatch table's 64 um2, which the sizer refuses.
- SG13G2, headroom at ff_hot and at ss_cold with full load (seven checks). At 125 C the
  lv devices' thresholds are low. The pair's VGS falls to about 0.1 V, so its source
  rises to 0.9 V under a folding node that can't go above about 0.95 V, and the M12 diode
  at 60 nA holds the stage-2 output near 20 mV at 0.5 mA. The configurations tried were
  stacks of 1, 2 and 4 for the loads with gm/ID targets of 8 to 16, cascode targets of
  12, 16 and 20, M11 stacks of 2 and 4, and pair stacks of 1, 2 and 4. The pair stack of
  two took the VDS of M1 from -0.01 V to 0.05 V, still short of its 0.20 V need. The
  remaining levers are in the schematic: a wide-swing bias for the NMOS mirror, a
  standing current in M12, and a stage-2 output that does not rest on one diode.
