# Compensation of the regulator

The regulator is compensated by nested Miller capacitors on both kits: Cc from vout to
x1 (the output of stage 1) and Cm from vout to the MP gate (the output of stage 3's
drive, M13 into the M14 diode). Both are arrays of one kit MIM unit of 25 um by 25 um,
with the bottom plates on vout (review row U6). A helper diode beside M14 holds the
gate's conductance up at light load (review rows W0 and W1, below). The M13:M12 ratio
and the counts of Cm and Cc are taken by the sizer's compensation search
(sizer/stability.tcl), whose every candidate is in doc/stability_psr.md. The
revision came out of the lever study at the end of this note (attempt 18) and was read
by a fresh reviewer (rows U1 to U11 of doc/design_review.rst); the helper was read by
another (rows W0.1 to W0.12).

## Drawn

From the sizing runs of the helper repair (`tclsh bin/size_ldo --kit KIT --jobs 4`
and `--jobs 8`, on the tree committed with this note, outside CI):

| Kit | M13:M12 | M12, M13 | Cm | Cc | MIM area | M14A | M14C | K |
|---|---|---|---|---|---|---|---|---|
| SKY130 | 8 | 1 x 1, 8 x 1 units | 8 units, 10.15 pF | 13 units, 16.50 pF | 13,125 um2 | 16 copies | 16 units of 4 in series | 1,575 |
| SG13G2 | 8 | 1 x 1, 8 x 1 units | 8 units, 7.53 pF | 16 units, 15.06 pF | 15,000 um2 | 32 copies | 12 units of 4 in series | 1,327 |

The capacitances are at the typical MIM. Before the helper SKY130 drew M13:M12 7, Cm
12 and Cc 16 (17,500 um2), and SG13G2 M13:M12 8 with M12 and M13 stacks of four, Cm 24
and Cc 16 (25,000 um2).

## The helper diode

At 0.5 mA M14 carries only the load over K, about 0.3 uA to 0.5 uA, so g14 is least
where the margin is least. Between the outer loop's zero gm1/(2 pi Cc) and the
frequency where the loop around MP lifts (g14 over Cm times MP's gain into the load),
the loop at the M13 drain holds two integrators, and its phase sits near -180 degrees
there (the section below). A sink from the gate in parallel with M13 can't raise g14,
because M14 carries the load over K whatever else hangs on the gate.

M14A is a set of copies of the M14 stack beside it, with gate and drain on the gate,
fed from vin through M14C, stacks of four pbias-gated units, all in the pass cell,
which has a pbias port. At light load M14C is in triode (tens of mV across it), and
the helper adds M14A's gm in series with M14C's conductance to g14. At full load the
gate is lower, M14C takes the rest of the source-gate voltage and caps the helper
near one bias unit a unit of M14C, a few uA, which M13 sinks as well.

The sizer (sizer::size::step_helper) takes M14C's units from the quiescent budget:
at each corner the heavy load's current with I13 at +3 sigma, less 1 uA kept back,
over the bias run's pfet unit there; the least over the corners. The copies come
from a screen of 1, 2, 4, 8, 16 and 32 copies at the light load with both output
capacitances at two corners (SKY130 ff_cold and ss_hot, SG13G2 ff_hot and ff_cold),
with M13:M12, Cm and Cc held at the point drawn before (SKY130) or at the point of an
earlier study (SG13G2). No count held the search's own 50 and 25 degrees at the held
point on either kit, so the copies short of them by the least were drawn:

| Copies | SKY130, least margin (deg) | SKY130, least clearance (deg) | SG13G2, least margin (deg) | SG13G2, least clearance (deg) |
|---|---|---|---|---|
| 1 | 45.0 | 15.3 | 27.3 | 12.0 |
| 2 | 49.2 | 18.1 | 32.0 | 14.3 |
| 4 | 53.5 | 21.4 | 36.8 | 16.6 |
| 8 | 57.0 | 23.6 | 41.0 | 18.4 |
| 16 | 59.4 | 24.0 | 44.3 | 19.7 |
| 32 | 60.8 | 23.5 | 46.6 | 20.4 |

The mirror rows of the sizer then run the pass cell with the helper from a pbias
reference (a diode stack of one bias unit), so that I13 in the stage-3 drawings, the
sink and quiescent checks and the predictions is the current that M13 sinks, M14's
and the helper's together, and g14 in eq. (6) and eq. (7) is the slope of that current
against the gate voltage, M14's conductance in parallel with the helper's (M14A's gm in
series with M14C's conductance). tests/predict.test holds the predicted subtractor
gain, DC PSR and helper current against the closed regulator at tt at both loads. With the helper drawn, the search holds its own margins on
SKY130: M13:M12 8, Cm 8 and Cc 13 give a least margin of 50.5 degrees, a least
clearance of 25.9 degrees and PSR at 10 kHz of -42.7 dB at worst with the MIM low and
high as the search runs them, and `compensation` is no longer in design/sky130.unmet.
On SG13G2 the search's best is 46.1 degrees and 20.2 degrees at ff_cold, 0.5 mA, 100
pF (MIM low), so `compensation` stays in design/ihp.unmet while the rows pass.

The helper's current, from the closed regulator's operating point (`make op`,
doc/operating_point.md), in uA:

| Corner | SKY130 at 0.5 mA | SKY130 at 10 mA | SG13G2 at 0.5 mA | SG13G2 at 10 mA |
|---|---|---|---|---|
| tt | 2.22 | 3.89 | 1.88 | 2.88 |
| ss_cold | 2.31 | 4.07 | 1.52 | 2.20 |
| ss_hot | 2.30 | 3.91 | 1.87 | 2.85 |
| ff_hot | 2.43 | 4.47 | 2.18 | 3.57 |
| ff_cold | 1.72 | 4.60 | 1.78 | 2.82 |

M14C at 10 mA on ss_cold sits 4 mV (SKY130) and 19 mV (SG13G2) short of its VDSsat
plus the sizer's 50 mV margin, and on SG13G2 at ff_hot 49 mV short; these are listed in
design/KIT.unmet. The helper's current there is still its cap: it does not follow the
MP gate.

### SG13G2: four attempts

The phase clearance at ff_cold and 0.5 mA bound SG13G2. Each attempt below is a sizing
run with one choice changed (`--set`), outside CI, with the search's figures (MIM
low, light load first); the first was also run through sign-off.

| Attempt | Change | M14C units | Search's least margin, clearance (deg) | Sizer's quiescent check at ff_hot (uA) | Sign-off on the schematic |
|---|---|---|---|---|---|
| 1 | the helper, 1 uA kept back, i13_target 10 uA | 8 | 42.6, 17.6 (ff_cold) | 29.21 | 48.3 deg, clearance 18.3 deg at ff_cold, 0.5 mA, 100 pF: the clearance row missed at 2 points |
| 2 | as 1, nothing kept back | 11 | 44.9, 18.8 | 30.19, over the row | not run |
| 3 | as 1, IB2 4.5 uA for a faster out2 | 4 | 40.7, 16.0 | 29.12 | not run |
| 4 | as 1, i13_target 8.5 uA (K 1,327 for 1,126) | 12 | 46.1, 20.2 | 29.03 | every stability row met (below) |

A larger K takes I13 down by 1.5 uA at the worst corner, and the budget gives those
to the helper, which buys more light-load conductance than M14 loses. Attempt 4 is
drawn (design/ihp.tcl).

## How the search judges

- PSR at 10 kHz and 10 mA falls as Cc grows: the outer loop's gain there is near gm1
  over 2 pi f Cc. The search runs it with the MIM high and M14 widened so that I13 sits
  at +3 sigma of the mirror run, and asks for -41 dB (the row less the 1 dB margin of
  design/KIT.tcl). This bounds Cc from above.
- The margins (the lesser of the two breaks of the successive closure, at least 50
  degrees) and the phase clearance (at least 25 degrees) rise with Cc, on every corner
  with the MIM low, at the light load first and at every load of the phase-margin rows
  once the light load holds.
- Where no candidate holds, the one short of the margins by the least (the lesser of
  phase margin and clearance, each less its need), among those whose PSR holds, is
  drawn, and the sizer's check named compensation stays a listed miss
  (design/KIT.unmet).

## Why the clearance stayed short

At the M13-drain break, below the outer loop's zero gm1/(2 pi Cc), the loop holds two
integrators: x1 integrates stage 1's current on Cc, and above the frequency where the
loop around MP lifts (g14 over Cm times MP's gain into the load) the gate integrates the
M13 current on Cm. Between the two the phase sits near -180 degrees, and the clearance
is roughly twice the arctangent of the square root of the ratio of those two
frequencies. A larger Cc lowers the zero and widens the clearance, but PSR at 10 kHz
falls with the same gm1/Cc. A smaller Cm raises the lift but moves the crossover up to
the out2 pole. Before the helper, the search's records showed both trades: on SKY130
at ratio 7 and Cc 16, Cm of 4, 8, 12, 16, 20 and 24 units gave clearances of 16.0,
12.6, 10.3, 8.8, 7.9 and 7.1 degrees and least margins of 16.0, 31.1, 37.0, 39.3, 39.9
and 39.7 degrees. The helper raises g14 at light load, which lifts the loop around MP
and narrows the stretch between the two frequencies; at 0.5 mA the crossover at the
M13 drain moved from 0.97 MHz to 1.8 MHz to 1.8 MHz to 3.0 MHz on SKY130, and from
0.58 MHz to 0.99 MHz to 2.6 MHz to 4.2 MHz on SG13G2.

## The loop around MP at low frequency

With the helper, the loop around MP read +0.6 dB at 1 Hz on an SG13G2 screen deck (4
copies, 8 units, M13:M12 9, Cm 10, Cc 19, ff_hot, 0.5 mA, 100 pF), against about -71
dB without the helper. The path runs through pbias: the break holds out2 at AC ground,
so stage 1 swings x1 with its whole DC gain, and the amplifier's pbias-gated devices
move pbias, which M14C turns into current into the gate. Copies of that deck showed it:
with the pass cell's pbias held at AC ground (a 1 F capacitor behind 1 Tohm) the loop
read -79 dB at 1 Hz, with the amplifier's pbias held so -118 dB, with only M3's and
M4's gates held so -179 dB, and with only MB2's gate held so -88 dB. Every such loop
passes the MP drain, so the break there still opens every loop around MP; what it
loses is only the aim of out2 at AC ground, which was to leave the loop around MP
alone in that break. The loop's gain falls from there and its crossover margin (near
100 degrees at 10 MHz and up) is unchanged.

On SKY130 the same loop is near -120 dB at 1 Hz, but in a search run its phase there
turned through -180 degrees near 20 Hz, about 85 dB below 0 dB, and the margin
read by unwrapping the phase from 1 Hz came out at -264 degrees. bin/loopgain now
unwraps the phase from the first frequency where the gain is at 0 dB or more
(sizer::loop::polar, tests loop-polar-low and loop-polar-low-margin), since the
phase of a loop far below 0 dB does not decide whether it encircles -1.

## Figures on every corner

From `signoff run signoff/ldo_KIT.toml` in local runs of `make test` on the working
tree of the helper repair before commit (SKY130 with the coarse network of its pass
cell and the extracted Cc and Cm cells; SG13G2 on its schematic), printed by `tclsh
bin/compensation_table KIT`. The capacitors are at their nominal MIM here, where the
search ran them low, so the margins read a few degrees above the search's. The ringing
ratio is that of a small load step at each point; PSR is at 10 mA with 100 pF.

### SKY130

| Corner | Load (mA) | Cload (pF) | Margin around MP (deg) | Its crossover (MHz) | Margin at the M13 drain (deg) | Its crossover (MHz) | Clearance (deg) | Ringing ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 100 | 100.7 | 9.55 | 59.3 | 2.22 | 28.6 | 0.0160 |
| tt | 0.5 | 10 | 98.4 | 74.2 | 69.4 | 2.29 | 29.4 | 0.0175 |
| tt | 1 | 100 | 100.4 | 18.8 | 67.3 | 2.19 | 33.1 | 0.0189 |
| tt | 1 | 10 | 97.8 | 146 | 72.5 | 2.22 | 33.6 | 0.0037 |
| tt | 3 | 100 | 100.2 | 49.8 | 73.5 | 2.03 | 43.0 | 0.0029 |
| tt | 3 | 10 | 96.9 | 384 | 75.4 | 2.04 | 43.2 | 0.0029 |
| tt | 10 | 100 | 100.9 | 116 | 76.7 | 1.54 | 59.7 | 0.0020 |
| tt | 10 | 10 | 95.9 | 890 | 77.3 | 1.55 | 60.0 | 0.0099 |
| ss_cold | 0.5 | 100 | 99.3 | 12.1 | 58.3 | 2.87 | 27.7 | 0.0172 |
| ss_cold | 0.5 | 10 | 96.5 | 93.9 | 68.8 | 2.98 | 28.5 | 0.0192 |
| ss_cold | 1 | 100 | 98.9 | 23.4 | 66.6 | 2.83 | 32.5 | 0.0040 |
| ss_cold | 1 | 10 | 96.0 | 182 | 72.1 | 2.88 | 33.0 | 0.0036 |
| ss_cold | 3 | 100 | 99.0 | 59.2 | 73.2 | 2.6 | 42.7 | 0.0032 |
| ss_cold | 3 | 10 | 95.3 | 456 | 75.2 | 2.62 | 43.1 | 0.0031 |
| ss_cold | 10 | 100 | 101.9 | 126 | 76.4 | 1.82 | 61.8 | 0.0020 |
| ss_cold | 10 | 10 | 96.7 | 961 | 77.1 | 1.83 | 62.1 | 0.0117 |
| ss_hot | 0.5 | 100 | 99.9 | 7.36 | 56.4 | 2.03 | 25.9 | 0.0142 |
| ss_hot | 0.5 | 10 | 97.6 | 57.4 | 68.5 | 2.11 | 26.8 | 0.0174 |
| ss_hot | 1 | 100 | 99.6 | 14.5 | 65.6 | 2.01 | 30.2 | 0.0178 |
| ss_hot | 1 | 10 | 97.3 | 113 | 71.8 | 2.04 | 30.7 | 0.0045 |
| ss_hot | 3 | 100 | 100.5 | 38.4 | 72.6 | 1.84 | 40.7 | 0.0028 |
| ss_hot | 3 | 10 | 97.5 | 297 | 74.8 | 1.86 | 41.0 | 0.0027 |
| ss_hot | 10 | 100 | 111.7 | 80.6 | 78.9 | 1.22 | 71.3 | 0.0020 |
| ss_hot | 10 | 10 | 107.8 | 618 | 79.4 | 1.23 | 71.6 | 0.0078 |
| ff_hot | 0.5 | 100 | 105.1 | 7.22 | 59.9 | 1.77 | 32.7 | 0.0151 |
| ff_hot | 0.5 | 10 | 102.9 | 55.7 | 69.9 | 1.82 | 33.6 | 0.0169 |
| ff_hot | 1 | 100 | 105.0 | 14.2 | 67.9 | 1.74 | 37.4 | 0.0172 |
| ff_hot | 1 | 10 | 102.7 | 110 | 72.9 | 1.76 | 37.9 | 0.0194 |
| ff_hot | 3 | 100 | 106.0 | 37.6 | 74.0 | 1.61 | 47.9 | 0.0035 |
| ff_hot | 3 | 10 | 102.9 | 289 | 75.8 | 1.61 | 48.2 | 0.0034 |
| ff_hot | 10 | 100 | 116.5 | 78.1 | 80.4 | 1.14 | 74.3 | 0.0020 |
| ff_hot | 10 | 10 | 112.4 | 593 | 81.0 | 1.14 | 74.5 | 0.0057 |
| ff_cold | 0.5 | 100 | 103.5 | 12.2 | 56.9 | 2.78 | 29.5 | 0.0143 |
| ff_cold | 0.5 | 10 | 101.2 | 93.8 | 66.2 | 2.84 | 30.2 | 0.0198 |
| ff_cold | 1 | 100 | 103.3 | 23.7 | 65.7 | 2.76 | 34.1 | 0.0196 |
| ff_cold | 1 | 10 | 100.6 | 183 | 70.6 | 2.79 | 34.5 | 0.0177 |
| ff_cold | 3 | 100 | 103.1 | 61.2 | 72.8 | 2.63 | 42.8 | 0.0040 |
| ff_cold | 3 | 10 | 99.3 | 470 | 74.6 | 2.64 | 43.0 | 0.0039 |
| ff_cold | 10 | 100 | 102.9 | 139 | 77.4 | 2.27 | 59.2 | 0.0020 |
| ff_cold | 10 | 10 | 97.3 | 1.06e+03 | 78.1 | 2.28 | 59.4 | 0.0052 |

| Corner | PSR at 10 kHz, 10 mA (dB) | PSR at 100 kHz, 10 mA (dB) | Iq at 0.5 mA (uA) | Iq at 10 mA (uA) |
|---|---|---|---|---|
| tt | -50.5 | -29.9 | 14.97 | 24.56 |
| ss_cold | -51.1 | -31.0 | 15.79 | 26.60 |
| ss_hot | -46.3 | -25.8 | 15.11 | 24.93 |
| ff_hot | -45.0 | -24.6 | 16.97 | 27.21 |
| ff_cold | -54.4 | -34.5 | 17.47 | 25.67 |

Every stability row holds on every corner and point: the least margin is 56.4 degrees
(ss_hot, 0.5 mA, 100 pF), the least clearance 25.9 degrees (the same point), the
greatest ringing ratio 0.0198, PSR at 10 kHz at most -45.0 dB and the quiescent current
at most 27.21 uA. Before the helper they were 44.3 degrees and 10.7 degrees at ff_cold.

### SG13G2

| Corner | Load (mA) | Cload (pF) | Margin around MP (deg) | Its crossover (MHz) | Margin at the M13 drain (deg) | Its crossover (MHz) | Clearance (deg) | Ringing ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 100 | 103.9 | 13.5 | 54.0 | 3.23 | 23.3 | 0.0136 |
| tt | 0.5 | 10 | 102.7 | 113 | 64.0 | 3.33 | 23.9 | 0.0184 |
| tt | 1 | 100 | 104.1 | 24.8 | 62.5 | 3.13 | 27.6 | 0.0036 |
| tt | 1 | 10 | 103.0 | 208 | 67.8 | 3.18 | 28.0 | 0.0034 |
| tt | 3 | 100 | 105.3 | 58.8 | 70.2 | 2.8 | 38.7 | 0.0027 |
| tt | 3 | 10 | 104.1 | 487 | 72.1 | 2.83 | 39.0 | 0.0027 |
| tt | 10 | 100 | 108.8 | 129 | 76.4 | 2.13 | 63.0 | 0.0020 |
| tt | 10 | 10 | 107.4 | 1.06e+03 | 77.1 | 2.14 | 63.3 | 0.0167 |
| ss_cold | 0.5 | 100 | 104.9 | 16.9 | 57.6 | 3.34 | 24.1 | 0.0171 |
| ss_cold | 0.5 | 10 | 103.6 | 142 | 65.7 | 3.43 | 24.7 | 0.0184 |
| ss_cold | 1 | 100 | 105.2 | 30.2 | 64.4 | 3.23 | 28.9 | 0.0028 |
| ss_cold | 1 | 10 | 104.0 | 252 | 68.8 | 3.27 | 29.4 | 0.0027 |
| ss_cold | 3 | 100 | 106.6 | 67.6 | 70.9 | 2.87 | 41.3 | 0.0020 |
| ss_cold | 3 | 10 | 105.2 | 559 | 72.6 | 2.9 | 41.6 | 0.0021 |
| ss_cold | 10 | 100 | 109.9 | 141 | 76.6 | 2.02 | 65.6 | 0.0023 |
| ss_cold | 10 | 10 | 108.3 | 1.16e+03 | 77.2 | 2.04 | 65.9 | 0.0020 |
| ss_hot | 0.5 | 100 | 105.1 | 10.9 | 53.8 | 2.58 | 25.0 | 0.0139 |
| ss_hot | 0.5 | 10 | 103.8 | 91.1 | 63.5 | 2.66 | 25.7 | 0.0189 |
| ss_hot | 1 | 100 | 105.3 | 20.1 | 62.3 | 2.49 | 29.6 | 0.0039 |
| ss_hot | 1 | 10 | 104.1 | 168 | 67.5 | 2.52 | 30.0 | 0.0036 |
| ss_hot | 3 | 100 | 106.7 | 48.5 | 70.2 | 2.2 | 42.2 | 0.0020 |
| ss_hot | 3 | 10 | 105.4 | 402 | 72.1 | 2.22 | 42.6 | 0.0021 |
| ss_hot | 10 | 100 | 111.5 | 107 | 77.9 | 1.62 | 70.2 | 0.0021 |
| ss_hot | 10 | 10 | 110.0 | 879 | 78.5 | 1.63 | 70.6 | 0.0020 |
| ff_hot | 0.5 | 100 | 103.5 | 10.6 | 52.7 | 2.62 | 24.4 | 0.0124 |
| ff_hot | 0.5 | 10 | 102.4 | 88.5 | 63.2 | 2.71 | 25.1 | 0.0191 |
| ff_hot | 1 | 100 | 103.6 | 19.9 | 61.7 | 2.58 | 28.4 | 0.0186 |
| ff_hot | 1 | 10 | 102.7 | 166 | 67.3 | 2.62 | 28.9 | 0.0047 |
| ff_hot | 3 | 100 | 104.8 | 49.7 | 70.0 | 2.35 | 39.2 | 0.0037 |
| ff_hot | 3 | 10 | 103.7 | 412 | 72.0 | 2.37 | 39.5 | 0.0036 |
| ff_hot | 10 | 100 | 108.7 | 116 | 76.9 | 1.84 | 64.5 | 0.0020 |
| ff_hot | 10 | 10 | 107.3 | 955 | 77.5 | 1.86 | 64.7 | 0.0145 |
| ff_cold | 0.5 | 100 | 102.4 | 16.3 | 51.4 | 4.1 | 20.8 | 0.0116 |
| ff_cold | 0.5 | 10 | 101.4 | 137 | 62.0 | 4.23 | 21.4 | 0.0184 |
| ff_cold | 1 | 100 | 102.5 | 30 | 60.5 | 4.02 | 24.3 | 0.0198 |
| ff_cold | 1 | 10 | 101.5 | 251 | 66.3 | 4.08 | 24.6 | 0.0199 |
| ff_cold | 3 | 100 | 103.0 | 71.2 | 68.8 | 3.69 | 32.3 | 0.0021 |
| ff_cold | 3 | 10 | 102.0 | 591 | 71.0 | 3.71 | 32.5 | 0.0021 |
| ff_cold | 10 | 100 | 104.3 | 159 | 74.3 | 2.97 | 48.7 | 0.0020 |
| ff_cold | 10 | 10 | 103.0 | 1.31e+03 | 75.1 | 2.98 | 48.9 | 0.0083 |

| Corner | PSR at 10 kHz, 10 mA (dB) | PSR at 100 kHz, 10 mA (dB) | Iq at 0.5 mA (uA) | Iq at 10 mA (uA) |
|---|---|---|---|---|
| tt | -48.1 | -28.9 | 14.89 | 23.82 |
| ss_cold | -47.0 | -27.5 | 11.52 | 20.26 |
| ss_hot | -43.8 | -24.8 | 14.78 | 23.86 |
| ff_hot | -46.7 | -27.6 | 18.30 | 27.46 |
| ff_cold | -54.7 | -35.0 | 14.53 | 22.23 |

Every stability row holds on every corner and point: the least margin is 51.4 degrees
and the least clearance 20.8 degrees (ff_cold, 0.5 mA, 100 pF), the greatest ringing
ratio 0.0199, PSR at 10 kHz at most -43.8 dB and the quiescent current at most 27.46
uA. The point at ss_cold and 1 mA, where no operating point was found before (review
row B9), runs. Before the helper the least margin was 18.0 degrees at ff_hot and the
clearance 3.2 degrees at ff_cold.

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
