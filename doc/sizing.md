# Sizing of the regulator

`bin/size_ldo` sizes every device of the regulator from the gm/ID tables of each kit and
the choices in design/KIT.tcl, and writes the parameter file design/KIT.params.tcl that
the schematics and the layout scripts read. The figures below come from `make sizes`
at commit 7b02ec0 (`tclsh bin/size_ldo --kit sky130 --jobs 8` and the same for ihp),
whose full output is build/KIT/sizes.txt; those of stages 2 and 3 and of Cc and Cm
from `make all` on the tree committed with the compensation repair (doc/stability_psr.md). The schematic runs of the same design are in
doc/operating_point.md.

## Method

- Every error-amplifier device is a number of unit transistors in parallel, times a
  number in series. A series stack is read from the tables as one device of that many
  unit lengths, which keeps the stack inside the tables' 4 um.
- Counts in parallel come from the device's current at tt and its gm/ID target. The
  input pair takes the larger of that count, the count whose mismatch sigma from the
  mismatch table meets the pair's 1.0 mV, and the count whose integrated noise
  (a `.noise` run of one side, 100 Hz to 100 kHz, times the square root of two) meets
  20 uV.
- The current sources M3, M4, MB2 and MT mirror one unit stack of the bias block (MBP2
  and MBN4, one unit wide and load_series long), so each is a whole number of the
  reference current of 0.25 uA: 16, 16, 12 and 16 units of four in series on both kits.
- The bias block is drawn from the choices, except the length of MBR, the nfet in
  triode that sets the reference. The sizer draws the block's schematic for a trial
  length, runs it at tt with a replica of one mirror unit on pbias and on nbias, and
  bisects the length until the unit current is nearest the reference. The block then
  runs on all five corners: the unit current over the reference is that corner's bias
  factor, and the supply current left over is the block's own. A ramp of vin from 0 in
  10 us must bring the unit current within 1 % of its DC value by 100 us, with less than
  1 % of the reference left in the start-up devices.
- MP is sized at the edge of saturation from the pfet swept in VDS: at VSD = 0.2 V the
  width for 10 mA where VDSsat reaches 0.2 V, on ss_cold and ss_hot, keeping the larger.
- The M14 stack is rescaled until the worst corner's I13 at 10 mA meets the target of
  design/KIT.tcl, from operating points of the pass cell on all five corners. The cell is
  the drawn schematic, netlisted from a trial parameter file as the build does. The
  same runs give MP's gm and gds at both loads and, from an `.ac` run of the pass cell
  with vout held, the gate pole: the frequency at which the admittance seen by the gate
  source has risen by 3 dB.
- The spread of I13 comes from 200 mismatch samples of the pair at tt (fixed seeds).
  Its relative sigma is applied at every corner.
- Stages 2 and 3 are sized together with the quiescent current (see below).
- Headroom is judged at the lowest input on ss_cold and ff_hot, every VDS against
  VDSsat plus 50 mV. The tail node comes from an operating point of one pair device with
  its body at ground, since the tables hold VSB = 0 only. The 50 mV is our margin; the
  schematic's operating point is the judge of saturation.
- The DC PSR at tt follows eq. (4) to (6) of the reference paper (Design and Comparison
  of Two High Power-Supply Rejection Capacitor-less Low-Dropout Regulators Using a
  Voltage Subtractor Stage, Section III), with R_OUT equal to roP (ideal current load,
  unity feedback), A_EA as the product of the three stage gains and A_EAdd from
  eq. (7). The output voltage comes from eq. (1) at beta = 1.
- The stage-1 gain at tt reads every device of the folded cascode at its own VDS, from
  tables swept in VDS for both kinds at every length at tt and interpolated between VDS
  steps (see Stage 1 at its own drain voltages below).
- Cc and Cm (the nested Miller capacitor from vout to the MP gate) are counts of one MIM
  unit, with the M13:M12 ratio taken by the compensation search of the next section.
  Magic counts the met4 over met3 inside each unit as
  wiring: the extracted ldo_cc_sky130 carried 0.461 pF on top of its 10.15 pF of units
  when it was 8 units, 4.5 % above the schematic's Cc (a figure of that layout, not
  rerun for the counts drawn now).

## Stages 2 and 3 and the quiescent current

At 10 mA the diode M12 carries I13 over the M13:M12 ratio, and M11 keeps the rest of
IB2. The sizer checks two things at the same bias point: the largest sink against I13
and the quiescent current against the 30 uA row. A floor on the stage-2 gain at 10 mA
stood in for PSR until the compensation was drawn; it drove the ratio to 12, where the
light-load loop oscillates, and is gone. The ratio is now taken by the compensation
search (sizer/stability.tcl, doc/stability_psr.md), which simulates PSR at 10 kHz and
10 mA at each candidate.

- Each corner runs at its own bias factor from the bias block's run. The spread is
  0.994 to 1.259 of the reference on SKY130 and 0.752 to 1.231 on SG13G2, in place of
  the plan's 1/1.375 to 1.375 at both ends, which the first sizing took.
- At each point I13 at 10 mA is taken at +3 sigma, and the M13:M12 mirror at -3 sigma
  of its own mismatch (gm/ID of M12 times the gate-voltage sigma of both sides from the
  mismatch table). The sink is IB2 times the ratio at -3 sigma.
- For each ratio from 2 up, of the M12 counts that hold the sink at every point, the one
  with the highest least out2 pole at 0.5 mA is kept, because M12 carries only tens of
  nA there and M13's gate loads out2. The first four such drawings, least ratio first,
  are the candidates of the compensation search: 4 (M12 7 units), 5, 6 and 7 (M12 one
  unit) on SKY130, 5 to 8 (M12 one stack of four) on SG13G2. The search takes 7 on
  SKY130 and 8 on SG13G2.
- The quiescent current adds I13 at +3 sigma to the stage currents at that corner's
  bias factor and the bias block's own current there.

PSR at 10 kHz and 10 mA is the open-loop ripple over the outer loop (gm1 over 2 pi f Cc,
about 32 dB with gm1 of 47.5 uS (SKY130) or 50.0 uS (SG13G2) and Cc at 20 pF) and over
one plus the inner loop (stage 2 times M13 into the M14 diode times gmP roP). At the
nominal bias the inner loop at 10 mA is least at ff_hot on SKY130 (5.3 at the drawn
ratio of 7) and at ss_hot on SG13G2 (6.1).

## Results

| Figure | SKY130 | SG13G2 |
|---|---|---|
| Unit transistor | 1 um by 1 um | 1 um by 1 um |
| Input pair | 57 units a side | 14 by 2 units a side |
| MT, M3 and M4, MB2 | 16 x 4, 16 x 4, 12 x 4 | 16 x 4, 16 x 4, 14 x 4 (IB2 3.5 uA) |
| MBR (bias block) | 16 units in series | 17 units in series |
| Bias factor over the corners | 0.994 (ss_hot) to 1.259 (ff_cold) | 0.752 (ss_cold) to 1.231 (ff_hot) |
| Bias block's own current | 1.48 uA to 1.88 uA | 1.14 uA to 1.87 uA |
| MP | 441 fingers of 5 um, 2,205 um (ss_hot needs 2,202 um, ss_cold 1,036 um) | 446 fingers of 5 um, 2,230 um (ss_hot needs 2,230 um, ss_cold 745 um) |
| M14 | two of 2.80 um in series, drawn K 1,575 | two of 3.96 um in series, drawn K 1,126 |
| Worst I13 at 10 mA | 9.59 uA at ss_cold | 10.01 uA at ss_cold |
| Sigma of I13 at 10 mA (tt, 200 samples) | 5.6 % | 3.2 % |
| M11, M12, M13 (units) | 2 x 4, 1 x 1, 7 x 1 | 1 x 6, 1 x 4, 8 x 4 |
| M15, the stage-2 cascode | not drawn | 1 x 1, gate on nbias |
| M13:M12 ratio | 7 | 8 |
| Least stage-2 gain at 10 mA, worst point | 0.51 (ss_cold) | 0.73 (ss_cold) |
| Standing current of M11 there | 1.03 uA | 1.15 uA |
| Largest sink there, against I13 at +3 sigma | 16.6 uA against 11.2 uA | 19.4 uA against 11.0 uA |
| Least out2 pole at 0.5 mA (nominal) | 4.43 MHz at ff_cold | 1.43 MHz at ff_hot |
| Least gate pole at 0.5 mA, vout held, pass cell alone (Cm adds to it, see the parameter files) | 312 kHz at ff_cold | 505 kHz at ff_hot |
| Highest quiescent current, I13 at +3 sigma | 24.37 uA (ff_hot, 10 mA) | 26.52 uA (ff_hot, 10 mA) |
| Stage-1 gain at tt, 0.5 mA and 10 mA | 9,602 and 9,607 | 1,517 and 1,523 |
| DC PSR at tt, 0.5 mA and 10 mA | -124.8 dB and -100.9 dB | -109.7 dB and -81.1 dB |
| Offset sigma (pair, loads, total) | 0.62, 1.21, 1.36 mV | 0.98, 1.04, 1.43 mV |
| Systematic plus 3 sigma | 5.57 mV | 5.78 mV |
| Noise of pair and loads | 19.4 uV and 24.6 uV | 10.9 uV and 18.3 uV |
| Cc, Cm (units of 25 um by 25 um, typical MIM) | 16 units, 20.30 pF; 12 units, 15.23 pF | 16 units, 15.06 pF; 24 units, 22.60 pF |

Stage 2 at the nominal bias and no mismatch:

| Corner | SKY130 gain at 0.5 mA / 10 mA | SKY130 out2 pole at 0.5 mA | SG13G2 gain at 0.5 mA / 10 mA | SG13G2 out2 pole at 0.5 mA |
|---|---|---|---|---|
| tt | 16.3 / 1.05 | 6.76 MHz | 13.5 / 1.21 | 2.05 MHz |
| ss_cold | 13.7 / 0.91 | 8.97 MHz | 12.8 / 1.19 | 2.60 MHz |
| ss_hot | 15.7 / 0.99 | 5.98 MHz | 13.2 / 1.18 | 1.51 MHz |
| ff_hot | 17.5 / 1.00 | 5.48 MHz | 14.1 / 1.24 | 1.43 MHz |
| ff_cold | 30.2 / 1.64 | 4.43 MHz | 15.5 / 1.42 | 2.31 MHz |

Predicted quiescent current at 10 mA (uA), with I13 at +3 sigma:

| Corner | SKY130 | SG13G2 |
|---|---|---|
| tt | 22.21 | 23.57 |
| ss_cold | 24.28 | 20.74 |
| ss_hot | 22.59 | 23.59 |
| ff_hot | 24.37 | 26.52 |
| ff_cold | 22.22 | 21.73 |

At the highest point (ff_hot) the SKY130 current splits as 1.70 uA for the bias block,
9.11 uA for stage 1, 1.45 uA in M12, 1.97 uA standing in M11 and 10.14 uA in stage 3.

The largest sink at the nominal bias (IB2 times the ratio) is 21 uA on SKY130 and
28 uA on SG13G2, 2.2 and 2.5 times the ss_cold need, not the 1.3 times of the plan. It no longer bounds the ground current in dropout
below the lowest input of the specification. No row of the specification is judged
there.

## Stage 1 at its own drain voltages

The tables swept in VGS hold VDS at half the lowest input, while the cascodes, the
input pair and the stacks of stage 1 run at 0.15 V to 0.76 V. The sizer therefore takes
the stage-1 gain of Section IV-B at tt from the tables swept in VDS, each device at its
own VDS and current. A series stack is read as one device of that many unit lengths at
the VDS across the stack.

- The currents come from the bias block's run at tt: M4 carries its count of the pfet
  unit current, the pair half of MT's count of the nfet unit current, and the cascode
  branch the difference (1.97 uA on SKY130 and 1.86 uA on SG13G2, against the plan's
  2 uA).
- The node voltages come from small operating points of the devices drawn as the
  schematic draws them, units of 1 um in parallel and in series, bodies on their rails.
  x1 is the gate of M11 carrying IB2 less I12, the mirror gate that of M9, the folding
  node and the mirror drains are the sources of M6 and M8 on the bias run's vcp and vcn,
  and the tail is the source of M1 on vref. The tables hold one device 5 um wide at
  VSB = 0, so nodes read from them, as the headroom check reads them at ss_cold and
  ff_hot, miss the body effect and the threshold of the 1 um units by tens of
  millivolts, and the gds of the M4 and M10 stacks, which run just above their knee,
  moves steeply with that.

The table below gives the predicted VDS against the schematic at tt, from `make sizes
JOBS=4` (build/KIT/sizes.txt) and `make op JOBS=4` (the run logs build/op/KIT/tt_*),
both on the tree of commit 5ce8c4d, before the stage-2 cascode M15 was drawn on SG13G2. A stack's VDS is the sum over its units.

| Device | SKY130 0.5 mA | SKY130 10 mA | SG13G2 0.5 mA | SG13G2 10 mA |
|---|---|---|---|---|
| M1, M2 | 0.699 / 0.699 | 0.699 / 0.699 | 0.314 / 0.317 | 0.314 / 0.317 |
| M4 (stack of four) | 0.258 / 0.259 | 0.258 / 0.259 | 0.216 / 0.218 | 0.216 / 0.218 |
| M6 | 0.707 / 0.702 | 0.763 / 0.758 | 0.539 / 0.534 | 0.580 / 0.577 |
| M8 | 0.579 / 0.579 | 0.523 / 0.524 | 0.188 / 0.190 | 0.149 / 0.149 |
| M10 (stack of four) | 0.256 / 0.256 | 0.256 / 0.256 | 0.256 / 0.258 | 0.255 / 0.256 |

| Figure at tt (predicted / schematic) | SKY130 0.5 mA | SKY130 10 mA | SG13G2 0.5 mA | SG13G2 10 mA |
|---|---|---|---|---|
| Stage-1 gain, at half the input before | 35,662 / 10,535 | 35,662 / 10,355 | 3,491 / 2,243 | 3,491 / 2,094 |
| Stage-1 gain, each device at its own VDS | 9,602 / 10,535 | 9,607 / 10,355 | 1,470 / 2,243 | 1,375 / 2,094 |
| DC PSR of eq. (6), against 10 Hz closed loop | -124.8 / -111.7 dB | -100.9 / -98.3 dB | -110.2 / -100.2 dB | -83.9 / -83.4 dB |

Every VDS lands within 2 % of the schematic's. On SKY130 the gain now holds within the
factor of 1.5 of tests/predict.test. On SG13G2 it is 0.66 of the schematic's at both
loads. The M1 stack of two units and the M4 and M10 stacks of four are read as one
device 5 um wide, the width of the tables, while the schematic draws units 1 um wide,
and the gain of Section IV-B leaves out the body effect of the cascodes M6 and M8.
Both cases stay listed in tests/misses. With M15 drawn (the sizing run and `make op` of
the tree committed with doc/t11_headroom.md), the SG13G2 stage-1 gain at tt is 1,517
predicted against 2,358 at 0.5 mA and 1,523 against 2,351 at 10 mA.

Eq. (6) takes the ripple at the MP gate from eq. (7) alone. In the schematic it also
arrives through stages 1 and 2 and the bias block, amplified by stages 2 and 3, and at
0.5 mA, where stage 2 gains about 15, that path sets the PSR: the prediction is 13 dB
better than the schematic on SKY130 and 10 dB on SG13G2, and both cases stay listed. At 10 mA, where
stage 2 gains about 1, eq. (6) held within the factor of 1.5 on both kits at commit
5ce8c4d. With M15 drawn, SG13G2 reads -84.9 dB at 0.5 mA against -109.7 dB predicted
(M15's body on vin adds a path from the input to I12), and -87.5 dB at 10 mA against
-81.1 dB, where the predicted stage-1 gain at 0.65 of the schematic's costs 3.8 dB of
the 6.4 dB; both stay listed. We have not written the path through stages 1 and 2 as a
term of the equation.

## Parameter files

design/KIT.params.tcl holds two arrays. `param` is what is drawn: every count in
parallel and in series, the unit W and L, MP's fingers, the M14 width and stack, K, the
M13:M12 ratio, the bias block's counts and the Cc and Cm units. `predicted` holds the figures
that tests/predict.test compares with the schematic's operating point and small-signal
benches (build/op/KIT/op.txt, written by `make op`). `make sizes` writes the file to
build/KIT/params.tcl, and a test fails on any difference with the committed one.
`xschem/draw.tcl` types out the schematics from it, one instance for each unit of a
series stack, and the Magic scripts source it.

## Attempts on stages 2 and 3

The attempts below took the ratio under the stage-2 gain floor, before the compensation
was drawn; the floor is gone and the ratio is now the compensation search's. Each attempt is a run of `tclsh bin/size_ldo --kit KIT --jobs 2 --set CHANGES --report
build/study/NAME.txt --work build/study/work_NAME` at commit 9b75bf5, before the bias
block was drawn, with both ends of the plan's bias spread on every corner but tt and the
choices changed as listed. All close the sink, the gain floor and the quiescent current on
SKY130; they differ in the out2 pole at 0.5 mA and in the margin to 30 uA.

| Kit | IB2 | M12 series | I13 target | Ratio | Least out2 pole at 0.5 mA | Highest Iq |
|---|---|---|---|---|---|---|
| SKY130 | 2.0 uA | 2 | 9.6 uA | 24 | 266 kHz | 27.71 uA |
| SKY130 | 2.0 uA | 1 | 9.6 uA | 31 | 369 kHz | 27.71 uA |
| SKY130 | 2.5 uA | 1 | 9.6 uA | 20 | 805 kHz | 28.40 uA |
| SKY130 | 3.0 uA | 2 | 9.6 uA | 13 | 795 kHz | 29.09 uA |
| SKY130 | 3.0 uA | 1 | 9.6 uA | 17 | 1.08 MHz | 29.09 uA (drawn) |
| SKY130 | 3.4 uA | 1 | 9.6 uA | 15 | 1.34 MHz | 29.64 uA |
| SKY130 | 3.0 uA | 1 | 8.0 uA (K lever) | 14 | 1.35 MHz | 27.31 uA |
| SG13G2 | 2.5 uA | 2 | 10 uA | 16, floor not held | 1.85 MHz | 28.15 uA |
| SG13G2 | 3.0 uA | 1 | 10 uA | 11, floor not held | 6.52 MHz | 28.83 uA |
| SG13G2 | 3.0 uA | 2 | 10 uA | 13 | 2.82 MHz | 28.83 uA (drawn) |

At IB2 = 2 uA the floor needs a ratio above 20, and M12 carries 7 nA to 23 nA at
0.5 mA, which brings the out2 pole down to the gate pole. IB2 = 3 uA keeps 0.9 uA of
margin on SKY130 and 1.2 uA on SG13G2. The K lever (a smaller M14) gave 1.8 uA more
margin and the out2 pole of IB2 = 3.4 uA, but its sigma of I13 rose to 6.0 % and the
gate pole at 0.5 mA fell from 312 kHz to 279 kHz, so K stays. On SG13G2 a ratio above
16 leaves M12 at 0.5 mA under the current that the lv nmos leaks at VGS = 0 on ff_hot,
so the search rejects it.

## Budgets that do not close

The budgets below are listed in design/KIT.unmet, so `make sizes` prints them as known
misses. No limit was changed for them.

- SKY130, noise of the loads: 24.6 uV against 20 uV. M9 and M10 carry 2 uA in stacks of
  four 1 um units, and their noise and offset referred to the input fall only with
  length. The four configurations tried were loads of 2 um units in parallel (50.9 uV),
  stacks of four with gm/ID targets of 8 (26.2 uV), 6 (26.2 uV) and 10 (24.6 uV). A
  target of 12 makes M3 larger than the mismatch table's 64 um2, which the sizer refuses.
- SG13G2, headroom at ff_hot (four checks). At 125 C the lv devices' thresholds are
  low. The pair's VGS falls to about 0.1 V, so its source rises under a folding node that
  can't go above about 0.95 V (M1), and the low-voltage cascode mirror of stage 1 needs
  more than the VGS of M9 (M7). The checks of M8 at 10 mA and of M11 at 0.5 mA fail by
  the tables alone: they read the M11 drain one VSG of M15 at VSB = 0 over nbias, and x1
  as the VGS of M11, each against VDSsat plus the 50 mV margin. The schematic holds M8 and
  M11 in saturation, and M1, M2 and M7 out by 19 mV and 84 mV; doc/t11_headroom.md has
  the operating point of every corner and the attempts.
