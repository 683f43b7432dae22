# Compensation of the regulator

The regulator is compensated by nested Miller capacitors on both kits: Cc from vout to
x1 (the output of stage 1) and Cm from vout to the MP gate (the output of stage 3's
drive, M13 into the M14 diode). Both are arrays of one kit MIM unit of 25 um by 25 um,
with the bottom plates on vout (review row U6). The M13:M12 ratio and the counts of Cm
and Cc are taken by the sizer's compensation search (sizer/stability.tcl), whose every
candidate is in doc/stability_psr.md. The revision came out of the lever study below
(attempt 18) and was read by a fresh reviewer (rows U1 to U11 of doc/design_review.rst).

## Drawn

From the sizing runs of `make all` on the tree committed with this note (8 cores; about
10 min for SKY130 and 7 min for SG13G2, each with its search):

| Kit | M13:M12 | M12, M13 | Cm | Cc | MIM area |
|---|---|---|---|---|---|
| SKY130 | 7 | 1 x 1, 7 x 1 units | 12 units, 15.23 pF | 16 units, 20.30 pF | 17,500 um2 |
| SG13G2 | 8 | 1 x 4, 8 x 4 units | 24 units, 22.60 pF | 16 units, 15.06 pF | 25,000 um2 |

The SG13G2 row is that of the sizing run with the stage-2 cascode M15 (doc/t11_headroom.md);
the SKY130 row is unchanged by it. The capacitances are at the typical MIM. Each search
ran 270 loop-gain AC runs, 255 to 260 PSR runs and 20 loop-gain runs with load-step
records, over 24 candidates of four M13:M12 drawings.

## How the search judges

- PSR at 10 kHz and 10 mA falls as Cc grows: the outer loop's gain there is near gm1
  over 2 pi f Cc. The search runs it with the MIM high and M14 widened so that I13 sits
  at +3 sigma of the mirror run, and asks for -41 dB (the row less the 1 dB margin of
  design/KIT.tcl). This bounds Cc from above: 5, 9, 12 and 16 units for the ratios 4 to
  7 on SKY130, 7, 11, 13 and 16 units for 5 to 8 on SG13G2.
- The margins (the lesser of the two breaks of the successive closure, at least 50
  degrees) and the phase clearance (at least 25 degrees) rise with Cc, on every corner
  with the MIM low, at the light load first and at every load of the phase-margin rows
  once the light load holds.
- Where no candidate holds, the one short of the margins by the least (the lesser of
  phase margin and clearance, each less its need), among those whose PSR holds, is
  drawn, and the sizer's check named compensation stays a listed miss
  (design/KIT.unmet).

No candidate holds on either kit. On SKY130 the drawn point holds 50 degrees on every
corner at 0.5 mA but ff_cold (37.0 degrees with 100 pF), and the clearance at 0.5 mA is
10.3 to 16.1 degrees. On SG13G2 the least margin is 12.0 degrees (ff_hot, 0.5 mA,
100 pF) and the least clearance 2.7 degrees (ff_cold). Before M15 it was 22.1 and 9.3
degrees: with M11 in saturation at light load, stage 2 gains more there, and with M11
weak enough for the stage-1 cascode at 10 mA, it gains less at full load, which lowers
the PSR bound on Cc.

## Why the clearance stays short

At the M13-drain break, below the outer loop's zero gm1/(2 pi Cc), the loop holds two
integrators: x1 integrates stage 1's current on Cc, and above the frequency where the
loop around MP lifts (g14 over Cm times MP's gain into the load) the gate integrates the
M13 current on Cm. Between the two the phase sits near -180 degrees, and the clearance
is roughly twice the arctangent of the square root of the ratio of those two
frequencies. A larger Cc lowers the zero and widens the clearance, but PSR at 10 kHz
falls with the same gm1/Cc. A smaller Cm raises the lift but moves the crossover up to
the out2 pole. The search's records show both trades: on SKY130 at ratio 7 and Cc 16,
Cm of 4, 8, 12, 16, 20 and 24 units give clearances of 16.0, 12.6, 10.3, 8.8, 7.9 and
7.1 degrees and least margins of 16.0, 31.1, 37.0, 39.3, 39.9 and 39.7 degrees.

## Figures on every corner

From the local sign-off runs of this repair (`signoff run signoff/ldo_KIT.toml` on the
working tree before commit bf967b2; the SKY130 run came before the last changes of that
commit, which touch only SG13G2's netlists and the sizer's predicted figures), printed
by `tclsh bin/compensation_table KIT`. The
capacitors are at their nominal MIM here, where the search ran them low, so the margins
read a few degrees above the search's. SKY130 runs with its extracted pass, Cc and Cm
cells; SG13G2 on its schematic. The ringing ratio is that of a small load step at each
point; PSR is at 10 mA with 100 pF.

### SKY130

| Corner | Load (mA) | Cload (pF) | Margin around MP (deg) | Its crossover (MHz) | Margin at the M13 drain (deg) | Its crossover (MHz) | Clearance (deg) | Ringing ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 100 | 98.5 | 10.2 | 53.7 | 1.36 | 14.8 | 0.0134 |
| tt | 0.5 | 10 | 97.1 | 78.7 | 59.3 | 1.37 | 15.1 | 0.0161 |
| tt | 1 | 100 | 98.7 | 20.2 | 63.5 | 1.41 | 21.7 | 0.0192 |
| tt | 1 | 10 | 96.7 | 155 | 66.5 | 1.41 | 21.9 | 0.0161 |
| tt | 3 | 100 | 98.9 | 53.3 | 71.6 | 1.35 | 35.8 | 0.0020 |
| tt | 3 | 10 | 95.7 | 406 | 72.7 | 1.36 | 36.0 | 0.0029 |
| tt | 10 | 100 | 99.6 | 124 | 74.7 | 1.06 | 55.1 | 0.0022 |
| tt | 10 | 10 | 94.7 | 937 | 75.1 | 1.06 | 55.3 | 0.0176 |
| ss_cold | 0.5 | 100 | 96.9 | 13.1 | 53.3 | 1.77 | 15.4 | 0.0140 |
| ss_cold | 0.5 | 10 | 95.2 | 100 | 59.2 | 1.79 | 15.7 | 0.0171 |
| ss_cold | 1 | 100 | 97.1 | 25.3 | 63.5 | 1.82 | 22.3 | 0.0163 |
| ss_cold | 1 | 10 | 94.7 | 194 | 66.6 | 1.83 | 22.5 | 0.0176 |
| ss_cold | 3 | 100 | 97.5 | 63.9 | 71.6 | 1.73 | 35.9 | 0.0020 |
| ss_cold | 3 | 10 | 94.0 | 485 | 72.8 | 1.74 | 36.1 | 0.0029 |
| ss_cold | 10 | 100 | 100.2 | 136 | 74.5 | 1.28 | 57.2 | 0.0024 |
| ss_cold | 10 | 10 | 95.1 | 1.02e+03 | 75.0 | 1.28 | 57.4 | 0.0020 |
| ss_hot | 0.5 | 100 | 97.4 | 7.92 | 52.4 | 1.21 | 13.7 | 0.0127 |
| ss_hot | 0.5 | 10 | 96.3 | 61.2 | 59.0 | 1.22 | 13.9 | 0.0159 |
| ss_hot | 1 | 100 | 97.8 | 15.6 | 62.5 | 1.28 | 20.0 | 0.0192 |
| ss_hot | 1 | 10 | 96.0 | 120 | 66.0 | 1.29 | 20.2 | 0.0158 |
| ss_hot | 3 | 100 | 98.9 | 41.4 | 70.8 | 1.23 | 34.2 | 0.0020 |
| ss_hot | 3 | 10 | 96.3 | 317 | 72.1 | 1.23 | 34.3 | 0.0026 |
| ss_hot | 10 | 100 | 109.2 | 87.7 | 76.6 | 0.852 | 66.9 | 0.0020 |
| ss_hot | 10 | 10 | 105.4 | 663 | 77.0 | 0.854 | 67.0 | 0.0132 |
| ff_hot | 0.5 | 100 | 102.7 | 7.7 | 55.0 | 0.969 | 16.0 | 0.0129 |
| ff_hot | 0.5 | 10 | 101.5 | 59 | 60.0 | 0.976 | 16.3 | 0.0153 |
| ff_hot | 1 | 100 | 103.2 | 15.2 | 63.4 | 1.08 | 23.4 | 0.0186 |
| ff_hot | 1 | 10 | 101.3 | 116 | 66.2 | 1.08 | 23.6 | 0.0188 |
| ff_hot | 3 | 100 | 104.3 | 40.2 | 71.5 | 1.07 | 39.4 | 0.0020 |
| ff_hot | 3 | 10 | 101.5 | 305 | 72.5 | 1.07 | 39.6 | 0.0024 |
| ff_hot | 10 | 100 | 114.1 | 84.2 | 78.0 | 0.784 | 69.5 | 0.0020 |
| ff_hot | 10 | 10 | 110.1 | 632 | 78.3 | 0.786 | 69.7 | 0.0104 |
| ff_cold | 0.5 | 100 | 101.5 | 13 | 44.3 | 1.47 | 10.7 | 0.0110 |
| ff_cold | 0.5 | 10 | 99.9 | 99.1 | 48.9 | 1.47 | 10.8 | 0.0128 |
| ff_cold | 1 | 100 | 101.7 | 25.3 | 55.3 | 1.63 | 16.4 | 0.0160 |
| ff_cold | 1 | 10 | 99.4 | 193 | 57.9 | 1.64 | 16.5 | 0.0155 |
| ff_cold | 3 | 100 | 101.7 | 65.2 | 68.2 | 1.71 | 30.2 | 0.0187 |
| ff_cold | 3 | 10 | 98.1 | 495 | 69.2 | 1.71 | 30.3 | 0.0182 |
| ff_cold | 10 | 100 | 101.6 | 148 | 75.3 | 1.53 | 52.7 | 0.0020 |
| ff_cold | 10 | 10 | 96.0 | 1.12e+03 | 75.8 | 1.53 | 52.8 | 0.0081 |

| Corner | PSR at 10 kHz, 10 mA (dB) | PSR at 100 kHz, 10 mA (dB) | Iq at 0.5 mA (uA) | Iq at 10 mA (uA) |
|---|---|---|---|---|
| tt | -48.9 | -27.0 | 12.75 | 20.68 |
| ss_cold | -49.6 | -28.6 | 13.48 | 22.52 |
| ss_hot | -44.7 | -23.3 | 12.81 | 21.02 |
| ff_hot | -43.2 | -22.0 | 14.54 | 22.74 |
| ff_cold | -53.1 | -31.5 | 15.77 | 21.08 |

The phase-margin row misses only at ff_cold, 0.5 mA and 100 pF (44.34 degrees); the
ringing rows hold everywhere (at most 0.0192); the clearance misses at 0.5 mA on every
corner and at 1 mA at ff_cold.

### SG13G2

From `signoff run signoff/ldo_ihp.toml` on the working tree committed with the stage-2
cascode M15 (schematic), printed by `tclsh bin/compensation_table ihp`, which fails on
the one point whose run found no operating point (row B9 of doc/design_review.rst).

| Corner | Load (mA) | Cload (pF) | Margin around MP (deg) | Its crossover (MHz) | Margin at the M13 drain (deg) | Its crossover (MHz) | Clearance (deg) | Ringing ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 100 | 96.1 | 17 | 20.8 | 0.843 | 4.8 | 0.2297 |
| tt | 0.5 | 10 | 96.0 | 141 | 23.1 | 0.845 | 4.9 | 0.1977 |
| tt | 1 | 100 | 96.6 | 31.4 | 32.9 | 0.936 | 10.0 | 0.0831 |
| tt | 1 | 10 | 96.2 | 259 | 34.2 | 0.938 | 10.1 | 0.0763 |
| tt | 3 | 100 | 97.7 | 75.1 | 46.1 | 0.975 | 21.3 | 0.0259 |
| tt | 3 | 10 | 96.9 | 615 | 46.7 | 0.978 | 21.4 | 0.0263 |
| tt | 10 | 100 | 100.4 | 169 | 55.3 | 0.832 | 41.5 | 0.0117 |
| tt | 10 | 10 | 99.2 | 1.37e+03 | 55.6 | 0.834 | 41.7 | 0.0067 |
| ss_cold | 0.5 | 100 | 96.4 | 21.8 | 24.6 | 0.992 | 6.5 | 0.1636 |
| ss_cold | 0.5 | 10 | 96.2 | 180 | 26.7 | 0.995 | 6.6 | 0.1481 |
| ss_cold | 1 | 100 | no operating point | no operating point | no operating point | no operating point | no operating point | no operating point |
| ss_cold | 1 | 10 | no operating point | no operating point | no operating point | no operating point | no operating point | no operating point |
| ss_cold | 3 | 100 | 98.2 | 88.4 | 47.9 | 1.08 | 23.9 | 0.0293 |
| ss_cold | 3 | 10 | 97.3 | 723 | 48.4 | 1.08 | 24.0 | 0.0297 |
| ss_cold | 10 | 100 | 100.6 | 188 | 55.6 | 0.845 | 44.0 | 0.0089 |
| ss_cold | 10 | 10 | 99.3 | 1.52e+03 | 55.8 | 0.847 | 44.1 | 0.8031 |
| ss_hot | 0.5 | 100 | 96.6 | 13.9 | 19.3 | 0.673 | 5.5 | 0.2562 |
| ss_hot | 0.5 | 10 | 96.5 | 115 | 21.4 | 0.675 | 5.7 | 0.2243 |
| ss_hot | 1 | 100 | 97.1 | 25.8 | 31.8 | 0.756 | 11.2 | 0.0909 |
| ss_hot | 1 | 10 | 96.8 | 213 | 33.1 | 0.758 | 11.3 | 0.0851 |
| ss_hot | 3 | 100 | 98.4 | 62.9 | 45.6 | 0.79 | 23.7 | 0.0302 |
| ss_hot | 3 | 10 | 97.7 | 515 | 46.2 | 0.792 | 23.8 | 0.0291 |
| ss_hot | 10 | 100 | 101.9 | 143 | 56.5 | 0.661 | 47.2 | 0.0054 |
| ss_hot | 10 | 10 | 100.8 | 1.16e+03 | 56.8 | 0.662 | 47.4 | 0.0053 |
| ff_hot | 0.5 | 100 | 96.2 | 13 | 18.0 | 0.576 | 4.4 | 0.2927 |
| ff_hot | 0.5 | 10 | 96.2 | 108 | 20.0 | 0.577 | 4.6 | 0.2562 |
| ff_hot | 1 | 100 | 96.7 | 24.6 | 30.4 | 0.699 | 9.5 | 0.1043 |
| ff_hot | 1 | 10 | 96.4 | 204 | 31.7 | 0.701 | 9.6 | 0.0976 |
| ff_hot | 3 | 100 | 97.8 | 62.2 | 44.6 | 0.772 | 20.7 | 0.0323 |
| ff_hot | 3 | 10 | 97.2 | 511 | 45.2 | 0.774 | 20.8 | 0.0324 |
| ff_hot | 10 | 100 | 100.8 | 149 | 55.3 | 0.693 | 42.2 | 0.0095 |
| ff_hot | 10 | 10 | 99.7 | 1.21e+03 | 55.6 | 0.694 | 42.3 | 0.0056 |
| ff_cold | 0.5 | 100 | 95.3 | 20.2 | 18.5 | 0.961 | 3.2 | 0.2830 |
| ff_cold | 0.5 | 10 | 95.3 | 168 | 20.7 | 0.963 | 3.3 | 0.2415 |
| ff_cold | 1 | 100 | 95.7 | 37.4 | 30.8 | 1.08 | 7.6 | 0.0993 |
| ff_cold | 1 | 10 | 95.4 | 310 | 32.1 | 1.08 | 7.7 | 0.0930 |
| ff_cold | 3 | 100 | 96.4 | 89.2 | 44.5 | 1.15 | 16.4 | 0.0377 |
| ff_cold | 3 | 10 | 95.6 | 733 | 45.1 | 1.15 | 16.5 | 0.0337 |
| ff_cold | 10 | 100 | 97.4 | 202 | 53.2 | 1.04 | 30.7 | 0.0202 |
| ff_cold | 10 | 10 | 96.2 | 1.64e+03 | 53.5 | 1.04 | 30.8 | 0.0195 |

| Corner | PSR at 10 kHz, 10 mA (dB) | PSR at 100 kHz, 10 mA (dB) | Iq at 0.5 mA (uA) | Iq at 10 mA (uA) |
|---|---|---|---|---|
| tt | -47.9 | -26.9 | 13.10 | 22.44 |
| ss_cold | -47.1 | -26.2 | 10.07 | 19.60 |
| ss_hot | -43.6 | -22.9 | 12.98 | 22.50 |
| ff_hot | -46.2 | -24.6 | 16.23 | 25.34 |
| ff_cold | -54.4 | -31.7 | 12.84 | 20.68 |

Every point that ran settles, but the margin is under 45 degrees at 11 of 19 points with
100 pF, least at ff_hot and 0.5 mA (18.0 degrees, ringing ratio 0.293), and the
clearance is under 20 degrees at 0.5 mA and 1 mA on every corner that ran. Against the design
before M15 (22.5 degrees and 0.258 at the same point, clearance at least 9.8 degrees),
the light-load loop lost margin; PSR at 10 kHz moved by less than 0.2 dB.

## Earlier lever study

Before Cm was drawn, the regulator oscillated at light load on both kits, with Cc alone and M13:M12 at 12 on SKY130. The sign-off probe at vfb reads a phase margin near 88 degrees on SKY130 and 86 degrees on SG13G2, but a closed-loop step of a tenth of the load at tt, 0.5 mA and 100 pF leaves vout swinging by 330 mV peak to peak at 2 MHz to 20 MHz. This is the case of review row S1. The probe at vfb leaves the inner Miller loop (Cc, stage 2, M13 into M14, MP) closed. Because the inner loop is itself unstable, the phase margin read there means nothing.

### The loop at the M11 gate

Both loops pass the gate of M11, the outer one through vfb and stage 1, and the Miller loop through Cc. So we broke the loop there with a two-injection probe inside the SKY130 netlist. At tt, 0.5 mA and 100 pF the loop gain is 130 dB at 1 Hz and 41 dB at 1 MHz with -155 degrees. It crosses 0 dB at 8.3 MHz with -246 degrees, a phase margin of -66 degrees.

Between x1 and vout there is about 50 dB of flat gain. Stage 2 gives about 24, because M12 carries only I13/12 at light load. M13 into M14 gives 1.5, and MP into the output gives 8.3. The path also has three slow poles: the MP gate near 450 kHz (M14 at about 0.5 uA), vout near 1.5 MHz and out2 near 3 MHz. Above about 800 kHz, Cc returns vout to x1 with a gain near 1. No count of Cc can take away those 50 dB. The sizer's sweep (doc/stability_psr.md) confirms this on every corner of both kits.

### Levers tried

We tried the levers of the plan in its order: K (the M14 width), the input pair's L, load-proportional bias of stage 1, and a Q-reduction path. After them we tried stage-2 gain and a nested Miller capacitor. Every attempt is an edited copy of the SKY130 schematic netlist at tt, run with the sign-off benches (ringing, PSR, quiescent current) and with the loop broken at the M11 gate. Nothing else was run: no other corner, not SG13G2, and nothing through the sizer. The copies are not committed. PM is 180 degrees plus the phase at the last 0 dB crossing of that loop. PSR is at 10 kHz and 10 mA, and Iq is in uA.

| Attempt | Change | PM (deg) | ring_ratio | PSR (dB) | Iq 10 mA | Iq 0.5 mA |
|---|---|---|---|---|---|---|
| 00 | baseline | -66.5 at 8.3 MHz | oscillates, 329 mV pp | -59.5 | 20.7 | 12.8 |
| 01 | M14 w 2.8 to 5.6 | -61.5 | oscillates, 328 mV pp | -54.0 | 27.4 | 13.0 |
| 02 | M14 w 2.8 to 8.4 | -56.3 | oscillates, 318 mV pp | -48.7 | 34.7 | 13.3 |
| 03 | M1, M2 l 1 to 2 | -66.3 | oscillates, 328 mV pp | -59.4 | 20.7 | 12.8 |
| 04 | M1, M2 l 1 to 0.5 | -66.7 | oscillates, 329 mV pp | -59.7 | 20.7 | 12.8 |
| 05 | MP copy added to the tail, no limit | latched | latched | 0.1 | 60.1 | 60.1 |
| 06 | MP copy added to the tail, limited at pbias | -66.8 | oscillates, 330 mV pp | -61.2 | 21.6 | 13.0 |
| 07 | Cc to f2 instead of x1 | -196 | oscillates, 385 mV pp | -38.0 | 20.7 | 12.8 |
| 08 | added 2.5 pF from vout to a1 | -61.6 | oscillates, 268 mV pp | -60.0 | 20.7 | 12.8 |
| 09 | added 1.25 pF from x1 to out2 | -74 | oscillates, 740 mV pp | -57.5 | 20.7 | 12.8 |
| 10 | M12 m 1 to 2 | -53.5 | oscillates, 236 mV pp | -53.3 | 20.7 | 12.8 |
| 11 | M12 m 1 to 3 | -42.3 | oscillates, 190 mV pp | -47.3 | 20.7 | 12.8 |
| 12 | 11, Cc m 8 to 2 | -59.4 | oscillates, 327 mV pp | -59.3 | 20.7 | 12.8 |
| 13 | 11, Cc m 8 to 32 | -38.6 | oscillates, 154 mV pp | -35.3 | 20.7 | 12.8 |
| 14 | Cm 15 pF from vout to gate, Cc m 2 | -22.6 | oscillates, 32 mV pp | -71.5 | 20.7 | 12.8 |
| 15 | Cm 15 pF, Cc m 8 | 19.5 | 0.206 | -59.5 | 20.7 | 12.8 |
| 16 | Cm 15 pF, Cc m 8, M12 m 3 | 37.7 | 0.067 | -47.3 | 20.7 | 12.8 |
| 17 | Cm 15 pF, Cc m 16, M12 m 3 | 53.7 | 0.011 | -41.3 | 20.7 | 12.8 |
| 18 | Cm 15 pF, Cc m 16, M12 m 2 | 49.8 | 0.012 | -47.2 | 20.7 | 12.8 |
| 19 | Cm 20 pF, Cc m 16, M12 m 2 | 50.4 | 0.011 | -47.2 | 20.7 | 12.8 |
| 20 | Cm 15 pF, Cc m 12, M12 m 3 | 47.6 | 0.018 | -43.8 | 20.7 | 12.8 |
| 21 | Cm 15 pF, Cc m 12, M12 m 2 | 44.5 | 0.0095 | -49.7 | 20.7 | 12.8 |
| 22 | Cm 10 pF, Cc m 16, M12 m 2 | 45.7 | 0.012 | -47.2 | 20.7 | 12.8 |
| 23 | Cm 15 pF, Cc m 8, M12 m 2 | 35.2 | 0.046 | -53.2 | 20.7 | 12.8 |
| 24 | Cm 15 pF, Cc m 32, M12 m 2 | 58.4 | 0.002 | -41.2 | 20.7 | 12.8 |
| 25 | Cm 15 pF, Cc m 16, M12 m 1 | 30.8 | 0.128 | -53.5 | 20.7 | 12.8 |

The footnotes:
- Attempt 07 is already at -189 degrees at 1 MHz with 81 dB of gain, so its crossing phase is no margin.
- In attempt 09 the added capacitor closes a loop that does not pass the M11 gate, so that break no longer measures the whole loop.
- Attempt 05 latches: the extra tail current starves the folded cascode, and the copy feeds itself.

### What holds

Only attempt 18 meets every target at tt, 0.5 mA and 100 pF. It needs three changes together:
- Cm, a capacitor of about 15 pF (12 units) from vout to the MP gate, a nested Miller capacitor around MP;
- the M13:M12 ratio lowered to 6 (M12 two units, M13 twelve);
- Cc at 16 units (about 20 pF).

With attempt 18 the loop at the M11 gate has 49.8 degrees, the ringing ratio is 0.012, PSR at 10 kHz and 10 mA is -47.2 dB, and Iq is 20.7 uA at 10 mA and 12.8 uA at 0.5 mA. At 1 mA, 3 mA and 10 mA with 100 pF the ratios are 0.017, 0.002 and 0.002, and at 0.5 mA with 10 pF the ratio is 0.014. At 0.5 mA the loop phase dips to -163 degrees near 100 kHz, where the gain is 34 dB.

Cm is a new element, so this is a change of the architecture. A fresh reviewer read the changed plan against the specification, and its cases are rows U1 onward of doc/design_review.rst. The change was not drawn in that step; it is drawn now, with the counts of the search above.

### Attempt 18 under successive closure

The loop-gain bench now reads the margin by successive closure (review row S1): the loop around MP alone, broken in series with the MP drain with out2 at AC ground, then the rest with that loop closed, broken in series with the M13 drain. A copy of the SKY130 netlist with attempt 18 was run through that bench at tt in a study run of an earlier session (not committed). The lesser margin was 49.75 degrees at 0.5 mA and 100 pF, with a phase clearance of 14.8 degrees, 60.4 degrees at 1 mA, 72.5 degrees at 10 mA and 100 pF, 55.0 degrees at 0.5 mA and 10 pF and 72.9 degrees at 10 mA and 10 pF. The load step of the same run gave a ringing ratio of 0.030 at 0.5 mA and 100 pF, which a second-order loop has at 50.7 degrees. tests/margin.test reruns that one point and holds the two figures against each other.

A margin read at a break means something only if the network left when that break is opened is itself stable. In the same study the networks left by each break were stable at tt, at 0.5 mA and 10 mA and with 100 pF and 10 pF, on the drawn design and on attempt 18. The loop through Cc that stays closed at the MP-drain break peaks at -26 dB at 0.5 mA and -49 dB at 10 mA, close to gm1 over the gds of MP, so the lesser margin is sound at those points. At 20 uA, below the specification's range, that loop has positive gain: the networks are unstable, the M13-drain break reads 89.5 degrees and the load step leaves 445 mV of swing. A first break at vfb, read with the rest closed, was proposed for that case and is not built. Only tt was checked; the other corners were not.
