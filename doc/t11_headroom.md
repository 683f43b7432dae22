# Headroom of the SG13G2 regulator at ff_hot (review case T11)

The SG13G2 regulator lost stage 1 at ff_hot (125 C, 1.2 V) and 0.5 mA. The loop holds
out2 at the VGS of M13 for I13, which there was about 50 mV. M11, whose drain is out2,
went into triode and needed x1 at 0.85 V to carry IB2. That put M6 and the input pair
out of saturation, and vout rose to 1.0176 V. With the choices of this note every run
regulates within 0.03 %, and the quiescent current stays at 24.7 uA or less. Ten
devices are still out of saturation in at least one run. Four of them are diodes (MBN1,
MBN4 and the top units of M12 and M14), which op_run now marks as out of saturation by
design, so six remain against the design (M1, M2, M7, M8, M10 and M11). The runs at tt and 10 mA,
on ss_cold and on ff_cold are clean. What is left needs a change of arrangement, which we
propose below for a separate review.

Every figure comes from the flow of the README. It runs from design/ihp.tcl as given in
each row, starting with `tclsh bin/size_ldo --kit ihp --jobs 3 --known design/ihp.unmet`
(called "the sizer" below). The schematic is then drawn with
`tclsh xschem/draw.tcl ihp design/ihp.params.tcl xschem` and netlisted with
`make build/netlist/sim/ldo_ihp.spice`. Last comes
`tclsh bin/op_run --kits ihp --jobs 3 --out build/op` ("op_run"). Spares per corner
are read from the op_run logs (build/op/ihp/CORNER_LOADmA/run.log). Devices marked out
of saturation by design (MP, MBR, MBC2, MBC4, MS2) are left out of every count.

## Choices changed

| Choice | Was | Now | Effect |
|---|---|---|---|
| m12_series | 2 | 4 | M12 1 x 4, M13 9 x 4 (ratio 9); out2 at ff_hot and 0.5 mA from 48 mV to 100 mV, x1 there from 0.85 V to 0.53 V |
| MBC3_series, MBC4_series | 3, 22 | 2, 12 | vcp up by 0.12 V on ff_hot; folding node at 0.92 V on ff_hot, 1.03 V on ss_cold |
| MBC2_series | 48 | 58 | vcn up by 18 mV to 36 mV; top units of M9 and M10 saturated on tt, ss_cold and ff_cold |

design/ihp.unmet loses headroom_ff_hot_M11_10mA, which the sizer now meets (VDS 0.281 V
against 0.219 V plus the margin). The reason given for headroom_ff_hot_M11_0.5mA is
updated.

The longer M12 and M13 have a cost. The sizer's least out2 pole at 0.5 mA falls from
3.13 MHz to 1.92 MHz (ff_hot), against a gate pole of 0.505 MHz. The inner loop at
10 mA on ff_hot falls from 15.1 to 10.6. Phase margin and PSR were not rerun for this
note, so the Cc sweep and the loop-gain and PSR benches must be repeated before the
design is taken further.

## Operating point of the final design

From op_run on the final choices:

| Corner | Load (mA) | vout (V) | Iq (uA) | x1 (V) | out2 (V) | Least spare (mV) | Out of saturation (spare in mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.5 | 1.0000 | 12.63 | 0.448 | 0.238 | -1 | M11 -1 |
| tt | 10 | 1.0000 | 21.98 | 0.405 | 0.414 | 4 | none |
| ss_cold | 0.5 | 1.0000 | 9.73 | 0.490 | 0.342 | 4 | none |
| ss_cold | 10 | 1.0000 | 19.27 | 0.444 | 0.488 | 3 | none |
| ss_hot | 0.5 | 1.0000 | 12.51 | 0.489 | 0.205 | -103 | M11 -103, M8 -5 |
| ss_hot | 10 | 0.9999 | 22.04 | 0.420 | 0.439 | -69 | M8 -69, M10 -1 |
| ff_hot | 0.5 | 1.0001 | 15.61 | 0.526 | 0.100 | -267 | M11 -267, M12 -91, M7 -84, MBN1 -71, M1 -19, M2 -19, MBN4 -10, M14 -1 |
| ff_hot | 10 | 0.9997 | 24.72 | 0.362 | 0.327 | -135 | M8 -135, M7 -84, MBN1 -71, M10 -23, M1 -19, M2 -19, MBN4 -10 |
| ff_cold | 0.5 | 1.0000 | 12.38 | 0.410 | 0.236 | 7 | none |
| ff_cold | 10 | 1.0000 | 20.23 | 0.382 | 0.369 | 6 | none |

Stacks are judged by their top unit, as op_run does (M12 is M12_1, M14 is
xpass/M14_1).

## Attempts

Each row is one change of design/ihp.tcl, from the committed design unless the row says
otherwise. The columns give the least spare of op_run and where it was, the devices out
of saturation in at least one run, the worst vout error and the highest Iq. Where op_run
stopped because one operating point did not converge, that point was found by a DC sweep
of the load from the other load end. The node voltages from the sweep were given as
.nodeset to the same deck, which is marked "rescued". Those runs are outside the repository.

| Row | Change | Least spare | Out of saturation | Worst vout | Highest Iq |
|---|---|---|---|---|---|
| A0 | none (commit f249150) | -529 mV, M11, ff_hot 0.5 mA | M1, M2, M6, M7, M8, M9, M10, M11, M12, M14, MBN1, MBN4 | +1.76 % | 24.77 uA |
| A1 | bias_reference 0.125 uA | the sizer stops: M3 of 32 x 4 units is 128 um2, outside the pfet mismatch table (64 um2) | | | |
| A2 | load_series 2, with MBP1 to MBP5, MBN3, MBN4 and MS2 at 2 | the sizer stops: the bias block's operating point at ss_cold does not converge (MBR 17) | | | |
| A3 | gmid_stage2 6 (M11 1 x 4) | -690 mV, M11, ff_hot 0.5 mA | M1, M2, M4, M6, M7, M9, M10, M11, M12, MBN1, MBN4 | +17.14 % | 24.78 uA |
| A4 | gmid_stage2 20 (M11 8 x 4) | -202 mV, M8, ff_hot 10 mA | M1, M2, M7, M8, M9, M10, M11, M12, M14, MBN1, MBN4 | -0.78 % | 24.68 uA |
| A5 | branch 3 uA | the sizer stops: M3 of 20 x 4 units is 80 um2 | | | |
| A6 | pair_series 4 (M1 7 x 4) | -536 mV, M11, ff_hot 0.5 mA | as A0 | +0.69 % | 24.77 uA |
| A7 | m12_series 4 | -267 mV, M11, ff_hot 0.5 mA | M1, M2, M7, M8, M9, M10, M11, M12, M14, MBN1, MBN4 | -0.06 % | 24.77 uA |
| A8 | A7 and gmid_stage2 6 | -534 mV, M11, ff_hot 0.5 mA | M1, M2, M6, M7, M8, M9, M10, M11, M12, MBN1, MBN4 | +2.30 % | 24.78 uA |
| A9 | A7 and MBC3 2, MBC4 12 | -267 mV, M11, ff_hot 0.5 mA | as A7, with M1 and M2 at -19 mV instead of -117 mV and -107 mV | -0.03 % | 24.72 uA |
| A10 | A9 and bias_reference 0.125 uA, load_series 2, bias mirrors at 2, MBN2_m 16 | -324 mV, M11, ff_hot 0.5 mA | M7, M8, M9, M10, M11, M12, M14, MBN1, MBG1, MBN4 | +0.04 % | 26.68 uA |
| A11 | A9 and MBC2 58 (final) | -267 mV, M11, ff_hot 0.5 mA | M1, M2, M7, M8, M10, M11, M12, M14, MBN1, MBN4 | -0.03 % | 24.72 uA |

Notes on the rows:

- A0 was not clean on the other corners either. The top units of M9 and M10 were 11 mV
  to 25 mV short on every corner, M11 was 43 mV short on tt and 160 mV on ss_hot at
  0.5 mA, and M1, M2, M8 and M12 were short on ss_hot.
- A3 and A8 hold x1 up at 10 mA (0.48 V on ff_hot in A8, M8 within 9 mV), but M11 in
  triode at 0.5 mA then needs x1 at 0.91 V to 1.11 V, and the loop is lost there.
- A4 makes the spread of x1 between the loads small (0.32 V and 0.23 V on ff_hot), but
  both lie under what the NMOS cascode of stage 1 needs. The sizer also fails
  headroom_ss_cold_M8 at both loads, and op_run at ss_cold and 0.5 mA was rescued.
- A6 fails the sizer's offset_loads, offset_sigma, offset_budget and noise_loads
  (25.8 uV), and op_run at ss_cold and 10 mA was rescued.
- A7 needed a rescue of op_run at ss_cold and 0.5 mA. A9 and A11 converge without one.
- A10 closes M1, M2, M3 and M4 on every corner with M3 at 32 x 2 units, but the sizer
  fails offset_loads (1.91 mV), offset_sigma, offset_budget (7.94 mV against 6.5 mV)
  and noise_loads (35.0 uV). The bias block needed MBN2_m 16 to converge at ss_cold,
  and its spread grew to 0.69 to 1.48 times the reference. We do not take it.

The levels of vcp in A9 were chosen from a scratch ngspice deck of the MBC3 and MBC4
stacks and one M5 replica at the bias run's currents. At 2 over 12 units it gave vin less
the folding node as 0.168 V on ss_cold and 0.273 V on ff_hot. op_run then gave 0.170 V
and 0.279 V. The levels of vcn in A11 come from the sizer's bias run (vcn 0.591 V on
ff_hot, 0.589 V on ss_cold).

## What is still out, and why

- M11 at light load. The loop sets out2 to the VGS of M13 for I13, and M11's drain is
  out2. On ff_hot at 0.5 mA that is 0.100 V (op_run), under the VDSsat of any lv nmos
  at 125 C (0.142 V at VGS = 0 in the ff_hot tables). Longer M12 and M13 are the only
  choice that lifts it, and four units is the longest the tables hold. A smaller M13
  ratio lifts out2 by only about 30 mV for each halving (n Ut ln 2 at 125 C), and it
  breaks the sink and the stage-2 gain floor at 10 mA. M11 is also 103 mV short on
  ss_hot and 1 mV short on tt at 0.5 mA.
- x1 between the loads. On ff_hot x1 must stay above about 0.47 V (b2 at 0.30 V plus
  VDSsat of M8) and below about 0.76 V (the folding node at 0.92 V less VSDsat of M6).
  M11 of 1 x 4 units holds 0.48 V at 10 mA but needs 0.91 V at 0.5 mA (A8). M11 of
  8 x 4 keeps the loads close, at 0.23 V and 0.32 V, but under the floor (A4). The
  drawn 2 x 4 sits at 0.36 V and 0.53 V, which leaves M8 out at 10 mA on the hot
  corners.
- M7 on ff_hot, and M10 at 10 mA on the hot corners. The mirror needs VGS of M9 to
  cover the VDS of the M9 stack and VDSsat of M7. On ff_hot a1 is 0.43 V, M7 needs
  0.166 V and the top unit of M9 needs b1 near 0.34 V, which is about 75 mV short. M9
  is already one unit at the longest tabulated length. vcn only moves the shortfall
  between M7 and M9 (A9 against A11). M10 at 10 mA also loses what M8 in triode takes
  from b2.
- M1 and M2 on ff_hot. The folding node can rise no further without taking M3 below
  its VSDsat on ss_hot (6 mV left). M3's VSDsat is that of the bias unit, 0.159 V on
  ss_hot and 0.163 V on ff_hot. It falls only with more units for the same current,
  which the mismatch table (A1, A5), the bias block (A2) or the offset and noise
  budgets (A10) refuse.
- MBN1, MBN4 and the top units of M12 and M14 are diodes at 0.05 uA to 0.45 uA. Their
  VDS is their own VGS, which on ff_hot is below the weak-inversion VDSsat. They carry
  their current as diodes do (VGD = 0), but op_run judges them like any other device.

## Proposed changes for review

None of these is made here. Each changes the arrangement in xschem/draw.tcl or the
judge in sizer/op.tcl.

- A stage-2 input whose drain is not out2, or a level shift between them that has a
  bias current of its own. We tried a level shift by hand in a copy of the A9 netlist:
  one 4 x 1 pfet diode (body on its source) between the M11 and MB2 drains and out2,
  carrying I12. M11 on ff_hot at 0.5 mA went from -267 mV to -113 mV and vout stayed
  within 0.04 %. The shift was only 0.11 V there (47 nA), though, and took 0.48 V on
  ss_cold at 10 mA, leaving MB2 76 mV, so a shift carried by I12 is not enough.
- A wide-swing bias for the NMOS mirror of stage 1, so that M7's headroom does not
  come out of VGS of M9. It needs about 75 mV more than the present form gives on
  ff_hot.
- In sizer/op.tcl, judge diode-connected devices by VGD rather than by VDS against
  VDSsat, or list them as out of saturation by design. This clears MBN1, MBN4, M12 and
  M14 in the figures above, and was taken: op_run lists a device whose drain is its
  gate as out of saturation by design, with its figures.

## Tests

`tclsh tests/all.tcl`, after `make sizes netlists JOBS=3`, gives 265 passed and 7
failed. None of the failures comes from these choices:

- predict-sky130-read finds no build/op/sky130/op.txt, because only the SG13G2 op_run
  was made here (`make op` writes both).
- predict-ihp-stage1 at both loads and predict-ihp-psr at both loads. The schematic's
  stage-1 gain at tt is 2,243 at 0.5 mA and 2,094 at 10 mA against 3,491 predicted. On
  the committed design the same tests fail at 1,613 and 1,560, and predict-ihp-stage2
  at 0.5 mA fails too (9.1 against 16.3), which now holds.
- rest-current-hand (size.test) calls sizer::size::bias_points without a bias run, and
  spice.test calls sizer::size::pair_netlist with an older argument list. Both are out
  of step with the code of the bias-block commit, and neither reads the SG13G2 files
  changed here.
