# Stability against PSR

The sizer sweeps the count of Cc units at the light load (0.5 mA) with 100 pF and with 10 pF on every corner, with the MIM at its low value on every corner, and records the PSR at 10 kHz and 10 mA with 100 pF for each count. The phase margin is read by the two-injection probe at vfb. The ringing ratio is the greatest ratio of successive same-sign peaks after a load step of a tenth of the load with the loop closed; 0.055 is the ratio of a second-order loop with 45 degrees. "unsettled" means that the output still moved at the end of the 20 us record, which here is an oscillation. The sizer draws the least count that holds 45 degrees plus the margin of design/KIT.tcl on both measures at every point.

## ldo_sky130

From the Cc sweep written by bin/size_ldo --kit sky130.

| Cc units | Corner | PM, 100 pF (deg) | Ringing, 100 pF | PM, 10 pF (deg) | Ringing, 10 pF | PSR at 10 kHz, 10 mA (dB) |
|---|---|---|---|---|---|---|
| 2 | tt | 83.9 | unsettled | 80.0 | unsettled | -72.6 |
| 2 | ss_cold | 82.5 | unsettled | 80.0 | unsettled | -72.3 |
| 2 | ss_hot | 83.7 | unsettled | 80.1 | unsettled | -67.7 |
| 2 | ff_hot | 89.9 | unsettled | 78.6 | unsettled | -68.1 |
| 2 | ff_cold | 98.4 | unsettled | 79.8 | unsettled | -77.0 |
| 4 | tt | 85.1 | unsettled | 85.0 | unsettled | -66.6 |
| 4 | ss_cold | 85.0 | unsettled | 85.0 | unsettled | -66.4 |
| 4 | ss_hot | 85.1 | unsettled | 85.0 | unsettled | -61.7 |
| 4 | ff_hot | 84.6 | unsettled | 84.4 | unsettled | -62.2 |
| 4 | ff_cold | 85.6 | unsettled | 84.6 | unsettled | -71.0 |
| 6 | tt | 86.6 | unsettled | 86.6 | unsettled | -63.1 |
| 6 | ss_cold | 86.6 | unsettled | 86.6 | unsettled | -62.9 |
| 6 | ss_hot | 86.6 | unsettled | 86.7 | unsettled | -58.2 |
| 6 | ff_hot | 86.2 | unsettled | 86.3 | unsettled | -58.7 |
| 6 | ff_cold | 86.6 | unsettled | 86.4 | unsettled | -67.5 |
| 8 | tt | 87.4 | unsettled | 87.5 | unsettled | -60.6 |
| 8 | ss_cold | 87.4 | unsettled | 87.5 | unsettled | -60.4 |
| 8 | ss_hot | 87.4 | unsettled | 87.5 | unsettled | -55.7 |
| 8 | ff_hot | 87.1 | unsettled | 87.2 | unsettled | -56.2 |
| 8 | ff_cold | 87.4 | unsettled | 87.3 | unsettled | -65.0 |
| 10 | tt | 87.9 | unsettled | 88.0 | unsettled | -58.7 |
| 10 | ss_cold | 87.9 | unsettled | 88.0 | unsettled | -58.4 |
| 10 | ss_hot | 87.9 | unsettled | 88.0 | unsettled | -53.8 |
| 10 | ff_hot | 87.7 | unsettled | 87.8 | unsettled | -54.2 |
| 10 | ff_cold | 87.9 | unsettled | 87.8 | unsettled | -63.1 |
| 12 | tt | 88.3 | unsettled | 88.3 | unsettled | -57.1 |
| 12 | ss_cold | 88.3 | unsettled | 88.3 | unsettled | -56.9 |
| 12 | ss_hot | 88.3 | unsettled | 88.3 | unsettled | -52.2 |
| 12 | ff_hot | 88.1 | unsettled | 88.1 | unsettled | -52.7 |
| 12 | ff_cold | 88.2 | unsettled | 88.2 | unsettled | -61.5 |
| 14 | tt | 88.5 | unsettled | 88.6 | unsettled | -55.7 |
| 14 | ss_cold | 88.5 | unsettled | 88.6 | unsettled | -55.5 |
| 14 | ss_hot | 88.5 | unsettled | 88.6 | unsettled | -50.9 |
| 14 | ff_hot | 88.3 | unsettled | 88.4 | unsettled | -51.3 |
| 14 | ff_cold | 88.4 | unsettled | 88.5 | unsettled | -60.2 |
| 16 | tt | 88.7 | unsettled | 88.7 | unsettled | -54.6 |
| 16 | ss_cold | 88.7 | unsettled | 88.7 | unsettled | -54.4 |
| 16 | ss_hot | 88.7 | unsettled | 88.7 | unsettled | -49.7 |
| 16 | ff_hot | 88.5 | unsettled | 88.6 | unsettled | -50.2 |
| 16 | ff_cold | 88.6 | unsettled | 88.6 | unsettled | -59.0 |

   2 units: least phase margin 78.6 deg (ff_hot 10 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -67.7 dB (ss_hot)
   4 units: least phase margin 84.4 deg (ff_hot 10 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -61.7 dB (ss_hot)
   6 units: least phase margin 86.2 deg (ff_hot 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -58.2 dB (ss_hot)
   8 units: least phase margin 87.1 deg (ff_hot 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -55.7 dB (ss_hot)
  10 units: least phase margin 87.7 deg (ff_hot 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -53.8 dB (ss_hot)
  12 units: least phase margin 88.1 deg (ff_hot 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -52.2 dB (ss_hot)
  14 units: least phase margin 88.3 deg (ff_hot 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -50.9 dB (ss_hot)
  16 units: least phase margin 88.5 deg (ff_hot 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -49.7 dB (ss_hot)

## ldo_ihp

From the Cc sweep written by bin/size_ldo --kit ihp.

| Cc units | Corner | PM, 100 pF (deg) | Ringing, 100 pF | PM, 10 pF (deg) | Ringing, 10 pF | PSR at 10 kHz, 10 mA (dB) |
|---|---|---|---|---|---|---|
| 2 | tt | 197.8 | unsettled | -103.4 | unsettled | -70.7 |
| 2 | ss_cold | 195.0 | unsettled | -106.4 | unsettled | -69.2 |
| 2 | ss_hot | -65.0 | unsettled | -7.0 | unsettled | -64.1 |
| 2 | ff_hot | 0.1 | unsettled | 9.4 | 0.5759 | -58.0 |
| 2 | ff_cold | 191.2 | unsettled | -112.9 | unsettled | -78.1 |
| 4 | tt |  | unsettled |  | unsettled | -65.0 |
| 4 | ss_cold | 79.2 |  | 78.1 |  | -63.4 |
| 4 | ss_hot | 14.0 | unsettled | 54.0 | 0.3782 | -59.3 |
| 4 | ff_hot | 14.5 | 0.4200 | 21.0 | 0.2736 | -57.3 |
| 4 | ff_cold | 173.3 | unsettled | -106.8 | unsettled | -72.3 |
| 6 | tt | 81.7 | unsettled | 81.5 | unsettled | -61.5 |
| 6 | ss_cold | 83.1 | unsettled | 83.1 | unsettled | -59.9 |
| 6 | ss_hot | 65.9 | 0.6262 | 68.9 | 0.1962 | -56.1 |
| 6 | ff_hot | 23.5 | 0.2315 | 28.7 | 0.1588 | -56.3 |
| 6 | ff_cold | 82.2 | unsettled | 81.6 | unsettled | -68.9 |
| 8 | tt | 83.9 | unsettled | 84.0 | unsettled | -59.1 |
| 8 | ss_cold | 84.9 | unsettled | 85.0 | unsettled | -57.5 |
| 8 | ss_hot | 73.4 | 0.4640 | 74.8 | 0.1419 | -53.8 |
| 8 | ff_hot | 30.2 | 0.1420 | 34.6 | 0.0997 | -55.2 |
| 8 | ff_cold | 84.2 | unsettled | 84.1 | unsettled | -66.4 |
| 10 | tt | 85.2 | unsettled | 85.3 | unsettled | -57.2 |
| 10 | ss_cold |  | unsettled |  | unsettled | -55.6 |
| 10 | ss_hot | 77.1 | 0.3934 | 78.1 | 0.1216 | -51.9 |
| 10 | ff_hot | 35.6 | 0.0915 | 39.5 | 0.0651 | -54.1 |
| 10 | ff_cold | 85.3 | unsettled | 85.3 | unsettled | -64.5 |
| 12 | tt | 86.0 | unsettled | 86.1 | unsettled | -55.6 |
| 12 | ss_cold | 86.6 | unsettled | 86.7 | unsettled | -54.0 |
| 12 | ss_hot | 79.4 | 0.3569 | 80.1 | 0.1328 | -50.3 |
| 12 | ff_hot | 40.1 | 0.0606 | 43.5 | 0.0433 | -53.1 |
| 12 | ff_cold | 86.1 | unsettled | 86.2 | unsettled | -62.9 |
| 14 | tt |  | unsettled |  | unsettled | -54.3 |
| 14 | ss_cold | 87.1 | unsettled | 87.2 | unsettled | -52.6 |
| 14 | ss_hot | 81.0 | 0.3369 | 81.6 | 0.1648 | -49.0 |
| 14 | ff_hot | 43.9 | 0.0407 | 47.0 | 0.0292 | -52.2 |
| 14 | ff_cold | 86.7 | unsettled | 86.7 | unsettled | -61.6 |
| 16 | tt | 87.0 |  | 87.1 |  | no op |
| 16 | ss_cold | 87.5 | unsettled | 87.6 | unsettled | -51.5 |
| 16 | ss_hot | 82.2 | 0.3250 | 82.7 | 0.2034 | -47.9 |
| 16 | ff_hot | 47.2 | 0.0275 | 50.0 | 0.0197 | -51.3 |
| 16 | ff_cold | 87.1 | unsettled | 87.2 | unsettled | -60.4 |

   2 units: least phase margin -112.9 deg (ff_cold 10 pF), ringing unsettled at 9 of 10 points, greatest settled ringing ratio 0.5759 (ff_hot 10 pF), worst PSR at 10 kHz -58.0 dB (ff_hot)
   4 units: least phase margin -106.8 deg (ff_cold 10 pF), ringing unsettled at 5 of 8 points, greatest settled ringing ratio 0.4200 (ff_hot 100 pF), worst PSR at 10 kHz -57.3 dB (ff_hot), no operating point at 4 runs
   6 units: least phase margin 23.5 deg (ff_hot 100 pF), ringing unsettled at 6 of 10 points, greatest settled ringing ratio 0.6262 (ss_hot 100 pF), worst PSR at 10 kHz -56.1 dB (ss_hot)
   8 units: least phase margin 30.2 deg (ff_hot 100 pF), ringing unsettled at 6 of 10 points, greatest settled ringing ratio 0.4640 (ss_hot 100 pF), worst PSR at 10 kHz -53.8 dB (ss_hot)
  10 units: least phase margin 35.6 deg (ff_hot 100 pF), ringing unsettled at 6 of 10 points, greatest settled ringing ratio 0.3934 (ss_hot 100 pF), worst PSR at 10 kHz -51.9 dB (ss_hot), no operating point at 2 runs
  12 units: least phase margin 40.1 deg (ff_hot 100 pF), ringing unsettled at 6 of 10 points, greatest settled ringing ratio 0.3569 (ss_hot 100 pF), worst PSR at 10 kHz -50.3 dB (ss_hot)
  14 units: least phase margin 43.9 deg (ff_hot 100 pF), ringing unsettled at 6 of 10 points, greatest settled ringing ratio 0.3369 (ss_hot 100 pF), worst PSR at 10 kHz -49.0 dB (ss_hot), no operating point at 2 runs
  16 units: least phase margin 47.2 deg (ff_hot 100 pF), ringing unsettled at 4 of 8 points, greatest settled ringing ratio 0.3250 (ss_hot 100 pF), worst PSR at 10 kHz -47.9 dB (ss_hot), no operating point at 3 runs
