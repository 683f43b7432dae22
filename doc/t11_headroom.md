# Headroom of the regulators (review case T11)

Stage 2 of the SG13G2 regulator has a PMOS cascode, M15, between the drain of M11 and
out2. MB2 and M11 meet at a node of their own, d, and M15 carries their difference
(IB2 less I11, which is I12) from d to the M12 diode. Its gate is on nbias and its body
on vin, so d sits one VSG of M15 over nbias: 0.25 V on ff_hot at 0.5 mA and 0.87 V on
ss_cold at 10 mA. M11 therefore keeps a VDS of its own when out2, the VGS of M12 at a few
tens of nA, falls to 0.106 V on ff_hot. The sense of stage 2 and its largest sink (I12 at
most IB2) are those of the arrangement without M15. M11 is one unit by six in series,
so that its gate x1 sits high enough for the NMOS cascode M8 of stage 1, and IB2 is
3.5 uA, so that M11 still carries enough current at 10 mA to hold x1 there. M15 is one
unit, the narrowest that the units allow, whose VSG gives the highest d.

SKY130 does not draw M15 (`m15_gate none` in design/sky130.tcl). Its out2 never falls
below 0.41 V, every device is in saturation without the cascode, and the cascode costs the
light-load loop: the sizer's compensation search with M15 drawn (gate on vss; on nbias
MB2 went into triode at 10 mA and the loop lost regulation) took M13:M12 of 6, Cm 20 and
Cc 12 units with a least margin of 29.2 degrees at ff_cold, 0.5 mA and 100 pF, and a
settled ringing ratio of 0.161 at ff_cold, against 37.0 degrees and the ringing row
met in the committed design. The phase_margin row, already short on SKY130, would move
further from its limit, and the ringing row, met now, would fail.

The figures come from the flow of the README: `make sizes` with design/ihp.tcl as
committed, the schematic drawn by xschem/draw.tcl, and `tclsh bin/op_run --kits ihp`
(the run behind doc/operating_point.md). Spares are VDS less VDSsat of each judged
device, with stacks judged by their top unit and diodes and the devices named in
sizer/op.tcl left out as op_run leaves them out.

## Operating point of the SG13G2 design

| Corner | Load (mA) | vout (V) | Iq (uA) | x1 (V) | out2 (V) | d (V) | Least spare (mV) | Out of saturation (spare in mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 1.0001 | 13.10 | 0.610 | 0.243 | 0.518 | 7 (M9) | none |
| tt | 10 | 1.0000 | 22.44 | 0.542 | 0.425 | 0.698 | 7 (M9) | none |
| ss_cold | 0.5 | 1.0000 | 10.07 | 0.609 | 0.346 | 0.708 | 5 (M9) | none |
| ss_cold | 10 | 1.0000 | 19.60 | 0.537 | 0.497 | 0.867 | 5 (M9) | none |
| ss_hot | 0.5 | 1.0001 | 12.98 | 0.696 | 0.211 | 0.427 | 5 (M4) | none |
| ss_hot | 10 | 1.0001 | 22.50 | 0.601 | 0.453 | 0.654 | 5 (M4) | none |
| ff_hot | 0.5 | 1.0002 | 16.23 | 0.646 | 0.106 | 0.245 | -84 (M7) | M1 -19, M2 -18, M7 -84 |
| ff_hot | 10 | 1.0002 | 25.34 | 0.571 | 0.341 | 0.461 | -84 (M7) | M1 -19, M2 -19, M7 -84 |
| ff_cold | 0.5 | 1.0000 | 12.84 | 0.541 | 0.239 | 0.543 | 8 (M9) | none |
| ff_cold | 10 | 1.0000 | 20.68 | 0.497 | 0.378 | 0.682 | 8 (M9) | none |

M11 has 13 mV of spare on ff_hot at 0.5 mA (267 mV short before the cascode), M15 and
MB2 at least 30 mV on every run, and M8 and M10, which left saturation at 10 mA on the hot
corners, at least 30 mV and 6 mV. Three devices stay out on ff_hot alone, listed below.

## Stage 2: the runs that chose the drawing

Rows S1 to S6 are hand-edited copies of the committed SG13G2 netlist (M13:M12 of 9, Cm 12
and Cc 26 units) run through op_run's decks; they are outside the repository. Rows S7 to
S11 are sizer runs (`bin/size_ldo --kit ihp --set ...`), whose compensation search redraws
the ratio, Cm and Cc; the margin is the search's least phase margin with the MIM low, and
the spares of S7 to S11 come from op_run on the drawing that each run took.

| Row | Change | M11 at ff_hot, 0.5 mA | M8 at ff_hot, 10 mA | Search margin | Note |
|---|---|---|---|---|---|
| S1 | M15 2 units, gate nbias, body vin; M11 2 x 4 | in saturation | -139 mV | | ss_cold at 0.5 mA found no operating point with the ideal sink |
| S2 | S1 with M11 1 x 4 | in saturation | -59 mV | | |
| S3 | S2 with M15's body on d | -42 mV | -58 mV | | |
| S4 | S1 with M11 1 x 8 | -56 mV | in saturation | | x1 0.68 V at 0.5 mA |
| S5 | S1 with M11 1 x 6 | 8 mV | 13 mV | | the choice taken into the sizer |
| S6 | S5 with M15's gate on vss | -188 mV | 17 mV | | M15 51 mV to 69 mV short at 10 mA |
| S7 | M11 3 x 6, M15 2 (gm/ID target 12) | | | 17.1 deg | the sizer's own headroom check of M8 fails |
| S8 | M11 2 x 6, M15 1 (target 10) | in saturation | -111 mV | 16.3 deg | M8 also 51 mV short at ss_hot |
| S9 | M11 1 x 6, M15 1 (target 8), IB2 3 uA | in saturation | -11 mV | 9.0 deg | sign-off run: 14.8 deg |
| S10 | S9 with M11 1 x 8 | | | 3.8 deg | |
| S11 | S9 with IB2 4 uA | under 1 mV short | in saturation | 14.4 deg | Iq 25.94 uA at ff_hot, 10 mA |
| drawn | S9 with IB2 3.5 uA | 13 mV | in saturation | 12.0 deg | |

A stronger M11 buys phase margin, since the PSR bound on Cc rises with the stage-2 gain at
10 mA, and costs x1 at 10 mA, which M8 needs on the hot corners. IB2 moves both ends of
that trade together, at 1.2 uA of quiescent current a microampere of IB2 on ff_hot.

## What is still out, and the attempts

- M1 and M2 on ff_hot, 19 mV short. The folding node sits at vcp plus VSG of M5, and
  rising further takes M3 under its VSDsat on ss_hot (5 mV of spare left). Attempts, on
  copies of S5: the pair at 10 x 2 units (7 mV short), at 10 x 3 (7 mV short) and at
  7 x 4 (5 mV of spare at ff_hot, no other device changed). The 7 x 4 pair keeps the
  gate area of 14 x 2, but its gm/ID at tt falls from 25 to 17.7, and the sizer's offset
  budgets then fail by its own tables: the loads referred to the input 1.47 mV against
  1.30 mV, sigma 1.76 mV against 1.65 mV, systematic plus 3 sigma 6.79 mV against
  6.5 mV. A sizer run with a pair stack of four could not finish: its PSR decks at
  ss_cold and ff_cold found no operating point (row B9 of doc/design_review.rst). The
  earlier attempts A6 and A9 below are the other two.
- M7 on ff_hot, 84 mV short. The low-voltage cascode mirror needs the VGS of M9 (0.43 V
  there) to cover the drop of the M9 stack and VDSsat of M7, and vcn only moves the
  shortfall between M7 and M9 (A9 against A11 below). Attempts: M9 and M10 as stacks of
  two on a copy of S3 (154 mV short, since a1 fell by 70 mV with vcn unchanged), and on
  copies of S5 as stacks of eight (M7 in saturation, but the top units of M9 and M10 50 mV to 90 mV short
  on every corner), and M7 and M8 at eight units (111 mV short at ff_hot, 24 mV at
  ss_hot). What is left is an arrangement with a level shift between a1 and the mirror
  gates, at a bias current of its own, which is not drawn.

## Attempts before the cascode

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

