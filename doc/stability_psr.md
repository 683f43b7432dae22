# Stability against PSR

The sizer sweeps the count of Cc units at the light load (0.5 mA) with 100 pF and with 10 pF on every corner, with the MIM at its low value on every corner, and records the PSR at 10 kHz and 10 mA with 100 pF for each count. The phase margin is the lesser of the two breaks of the successive loop closure (the loop around MP at its drain, then the rest at the M13 drain). The ringing ratio is the greatest ratio of successive same-sign peaks after a load step of a tenth of the load with the loop closed; 0.055 is the ratio of a second-order loop with 45 degrees. "unsettled" means that the output still moved at the end of a record, which here is an oscillation, and "failed" that the run gave no figure. The sizer draws the least count that holds 45 degrees plus the margin of design/KIT.tcl on both measures at every point.

## ldo_sky130

From the Cc sweep written by bin/size_ldo --kit sky130.

| Cc units | Corner | PM, 100 pF (deg) | Ringing, 100 pF | PM, 10 pF (deg) | Ringing, 10 pF | PSR at 10 kHz, 10 mA (dB) |
|---|---|---|---|---|---|---|
| 2 | tt | -84.6 | unsettled | -50.1 | unsettled | -72.6 |
| 2 | ss_cold | -82.8 | unsettled | -51.9 | unsettled | -72.3 |
| 2 | ss_hot | -81.9 | unsettled | -50.7 | unsettled | -67.7 |
| 2 | ff_hot | -80.0 | unsettled | -41.8 | unsettled | -68.1 |
| 2 | ff_cold | -96.3 | unsettled | -51.4 | unsettled | -77.0 |
| 4 | tt | -72.7 | unsettled | -45.2 | unsettled | -66.6 |
| 4 | ss_cold | -71.8 | unsettled | -47.9 | unsettled | -66.4 |
| 4 | ss_hot | -70.1 | unsettled | -46.0 | unsettled | -61.7 |
| 4 | ff_hot | -66.4 | unsettled | -34.9 | unsettled | -62.2 |
| 4 | ff_cold | -80.6 | unsettled | -42.0 | unsettled | -71.0 |
| 6 | tt | -68.9 | unsettled | -43.9 | unsettled | -63.1 |
| 6 | ss_cold | -68.4 | unsettled | -46.9 | unsettled | -62.9 |
| 6 | ss_hot | -66.4 | unsettled | -44.7 | unsettled | -58.2 |
| 6 | ff_hot | -61.9 | unsettled | -32.9 | unsettled | -58.7 |
| 6 | ff_cold | -75.3 | unsettled | -39.2 | unsettled | -67.5 |
| 8 | tt | -67.1 | unsettled | -43.3 | unsettled | -60.6 |
| 8 | ss_cold | -66.8 | unsettled | -46.4 | unsettled | -60.4 |
| 8 | ss_hot | -64.7 | unsettled | -44.1 | unsettled | -55.7 |
| 8 | ff_hot | -59.8 | unsettled | -32.0 | unsettled | -56.2 |
| 8 | ff_cold | -72.8 | unsettled | -37.9 | unsettled | -65.0 |
| 10 | tt | -66.1 | unsettled | -42.9 | unsettled | -58.7 |
| 10 | ss_cold | -65.9 | unsettled | -46.1 | unsettled | -58.4 |
| 10 | ss_hot | -63.6 | unsettled | -43.8 | unsettled | -53.8 |
| 10 | ff_hot | -58.6 | unsettled | -31.4 | unsettled | -54.2 |
| 10 | ff_cold | -71.3 | unsettled | -37.2 | unsettled | -63.1 |
| 12 | tt | -65.4 | unsettled | -42.7 | unsettled | -57.1 |
| 12 | ss_cold | -65.3 | unsettled | -45.9 | unsettled | -56.9 |
| 12 | ss_hot | -63.0 | unsettled | -43.5 | unsettled | -52.2 |
| 12 | ff_hot | -57.7 | unsettled | -31.1 | unsettled | -52.7 |
| 12 | ff_cold | -70.3 | unsettled | -36.7 | unsettled | -61.5 |
| 14 | tt | -64.9 | unsettled | -42.5 | unsettled | -55.7 |
| 14 | ss_cold | -64.8 | unsettled | -45.8 | unsettled | -55.5 |
| 14 | ss_hot | -62.5 | unsettled | -43.4 | unsettled | -50.9 |
| 14 | ff_hot | -57.2 | unsettled | -30.8 | unsettled | -51.3 |
| 14 | ff_cold | -69.6 | unsettled | -36.4 | unsettled | -60.2 |
| 16 | tt | -64.6 | unsettled | -42.4 | unsettled | -54.6 |
| 16 | ss_cold | -64.5 | unsettled | -45.7 | unsettled | -54.4 |
| 16 | ss_hot | -62.1 | unsettled | -43.2 | unsettled | -49.7 |
| 16 | ff_hot | -56.7 | unsettled | -30.7 | unsettled | -50.2 |
| 16 | ff_cold | -69.0 | unsettled | -36.1 | unsettled | -59.0 |

   2 units: least phase margin -96.3 deg (ff_cold 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -67.7 dB (ss_hot)
   4 units: least phase margin -80.6 deg (ff_cold 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -61.7 dB (ss_hot)
   6 units: least phase margin -75.3 deg (ff_cold 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -58.2 dB (ss_hot)
   8 units: least phase margin -72.8 deg (ff_cold 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -55.7 dB (ss_hot)
  10 units: least phase margin -71.3 deg (ff_cold 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -53.8 dB (ss_hot)
  12 units: least phase margin -70.3 deg (ff_cold 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -52.2 dB (ss_hot)
  14 units: least phase margin -69.6 deg (ff_cold 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -50.9 dB (ss_hot)
  16 units: least phase margin -69.0 deg (ff_cold 100 pF), ringing unsettled at 10 of 10 points, worst PSR at 10 kHz -49.7 dB (ss_hot)

## ldo_ihp

From the Cc sweep written by bin/size_ldo --kit ihp.

| Cc units | Corner | PM, 100 pF (deg) | Ringing, 100 pF | PM, 10 pF (deg) | Ringing, 10 pF | PSR at 10 kHz, 10 mA (dB) |
|---|---|---|---|---|---|---|
| 2 | tt | -61.7 | unsettled | -34.5 | unsettled | -70.7 |
| 2 | ss_cold | -56.7 | unsettled | -32.1 | unsettled | -69.2 |
| 2 | ss_hot | -22.9 | unsettled | -2.8 | unsettled | -64.1 |
| 2 | ff_hot | 0.1 | 1.0294 | 9.0 | 0.5766 | -58.0 |
| 2 | ff_cold | -69.4 | unsettled | -41.1 | unsettled | -78.1 |
| 4 | tt | -40.6 | unsettled | -15.4 | unsettled | -65.0 |
| 4 | ss_cold | -37.3 | unsettled | -14.3 | unsettled | -63.4 |
| 4 | ss_hot | 0.9 | 1.1360 | 18.8 | 0.3220 | -59.3 |
| 4 | ff_hot | 13.3 | 0.4170 | 20.3 | 0.2745 | -57.3 |
| 4 | ff_cold | -47.4 | unsettled | -21.1 | unsettled | -72.3 |
| 6 | tt | -32.5 | unsettled | -8.1 | unsettled | -61.5 |
| 6 | ss_cold | -30.2 | unsettled | -7.8 | unsettled | -59.9 |
| 6 | ss_hot | 11.3 | 0.6452 | 28.2 | 0.1756 | -56.1 |
| 6 | ff_hot | 21.6 | 0.2323 | 27.8 | 0.1753 | -56.3 |
| 6 | ff_cold | -38.7 | unsettled | -13.3 | unsettled | -68.9 |
| 8 | tt | -28.4 | unsettled | -4.4 | unsettled | -59.1 |
| 8 | ss_cold | no op | no op | no op | no op | -57.5 |
| 8 | ss_hot | 16.9 | 0.4772 | 33.2 | 0.1393 | -53.8 |
| 8 | ff_hot | 27.8 | 0.1600 | 33.5 | 0.1187 | -55.2 |
| 8 | ff_cold | -34.3 | unsettled | -9.3 | unsettled | -66.4 |
| 10 | tt | -26.0 | unsettled | -2.2 | unsettled | -57.2 |
| 10 | ss_cold | no op | no op | no op | no op | -55.6 |
| 10 | ss_hot | 20.2 | 0.4086 | 36.2 | 0.1279 | -51.9 |
| 10 | ff_hot | 32.8 | 0.1206 | 38.2 | 0.0836 | -54.1 |
| 10 | ff_cold | -31.6 | unsettled | -6.9 | unsettled | -64.5 |
| 12 | tt | -24.4 | unsettled | -0.8 | 0.9970 | -55.6 |
| 12 | ss_cold | -23.3 | unsettled | -1.5 | 1.0521 | -54.0 |
| 12 | ss_hot | 22.5 | 0.3727 | 38.2 | 0.1341 | -50.3 |
| 12 | ff_hot | 37.1 | 0.0835 | 42.2 | 0.0612 | -53.1 |
| 12 | ff_cold | -29.9 | unsettled | -5.3 | unsettled | -62.9 |
| 14 | tt | -23.3 | unsettled | 0.2 | 0.9707 | -54.3 |
| 14 | ss_cold | -22.4 | unsettled | -0.6 | 0.9959 | -52.6 |
| 14 | ss_hot | 24.0 | 0.3507 | 39.6 | 0.1595 | -49.0 |
| 14 | ff_hot | 40.7 | 0.0598 | 45.7 | 0.0406 | -52.2 |
| 14 | ff_cold | -28.6 | unsettled | -4.2 | unsettled | -61.6 |
| 16 | tt | -22.5 | unsettled | 1.0 | 0.9382 | -53.1 |
| 16 | ss_cold | -21.7 | unsettled | 0.0 | 0.9619 | -51.5 |
| 16 | ss_hot | 25.2 | 0.3357 | 40.7 | 0.2040 | -47.9 |
| 16 | ff_hot | 44.0 | 0.0306 | 48.8 | 0.0198 | -51.3 |
| 16 | ff_cold | -27.7 | unsettled | -3.4 | unsettled | -60.4 |

   2 units: least phase margin -69.4 deg (ff_cold 100 pF), ringing unsettled at 8 of 10 points, greatest settled ringing ratio 1.0294 (ff_hot 100 pF), worst PSR at 10 kHz -58.0 dB (ff_hot)
   4 units: least phase margin -47.4 deg (ff_cold 100 pF), ringing unsettled at 6 of 10 points, greatest settled ringing ratio 1.1360 (ss_hot 100 pF), worst PSR at 10 kHz -57.3 dB (ff_hot)
   6 units: least phase margin -38.7 deg (ff_cold 100 pF), ringing unsettled at 6 of 10 points, greatest settled ringing ratio 0.6452 (ss_hot 100 pF), worst PSR at 10 kHz -56.1 dB (ss_hot)
   8 units: least phase margin -34.3 deg (ff_cold 100 pF), ringing unsettled at 4 of 8 points, greatest settled ringing ratio 0.4772 (ss_hot 100 pF), worst PSR at 10 kHz -53.8 dB (ss_hot), failed at 2 runs
  10 units: least phase margin -31.6 deg (ff_cold 100 pF), ringing unsettled at 4 of 8 points, greatest settled ringing ratio 0.4086 (ss_hot 100 pF), worst PSR at 10 kHz -51.9 dB (ss_hot), failed at 2 runs
  12 units: least phase margin -29.9 deg (ff_cold 100 pF), ringing unsettled at 4 of 10 points, greatest settled ringing ratio 1.0521 (ss_cold 10 pF), worst PSR at 10 kHz -50.3 dB (ss_hot)
  14 units: least phase margin -28.6 deg (ff_cold 100 pF), ringing unsettled at 4 of 10 points, greatest settled ringing ratio 0.9959 (ss_cold 10 pF), worst PSR at 10 kHz -49.0 dB (ss_hot)
  16 units: least phase margin -27.7 deg (ff_cold 100 pF), ringing unsettled at 4 of 10 points, greatest settled ringing ratio 0.9619 (ss_cold 10 pF), worst PSR at 10 kHz -47.9 dB (ss_hot)
