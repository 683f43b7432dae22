# Stability study at light load

The regulator as drawn oscillates at light load on both kits. The sign-off probe at vfb reads a phase margin near 88 degrees on SKY130 and 86 degrees on SG13G2, but a closed-loop step of a tenth of the load at tt, 0.5 mA and 100 pF leaves vout swinging by 330 mV peak to peak at 2 MHz to 20 MHz. This is the case of review row S1. The probe at vfb leaves the inner Miller loop (Cc, stage 2, M13 into M14, MP) closed. Because the inner loop is itself unstable, the phase margin read there means nothing.

## The loop at the M11 gate

Both loops pass the gate of M11, the outer one through vfb and stage 1, and the Miller loop through Cc. So we broke the loop there with a two-injection probe inside the SKY130 netlist. At tt, 0.5 mA and 100 pF the loop gain is 130 dB at 1 Hz and 41 dB at 1 MHz with -155 degrees. It crosses 0 dB at 8.3 MHz with -246 degrees, a phase margin of -66 degrees.

Between x1 and vout there is about 50 dB of flat gain. Stage 2 gives about 24, because M12 carries only I13/12 at light load. M13 into M14 gives 1.5, and MP into the output gives 8.3. The path also has three slow poles: the MP gate near 450 kHz (M14 at about 0.5 uA), vout near 1.5 MHz and out2 near 3 MHz. Above about 800 kHz, Cc returns vout to x1 with a gain near 1. No count of Cc can take away those 50 dB. The sizer's sweep (doc/stability_psr.md) confirms this on every corner of both kits.

## Levers tried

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

## What holds

Only attempt 18 meets every target at tt, 0.5 mA and 100 pF. It needs three changes together:
- Cm, a capacitor of about 15 pF (12 units) from vout to the MP gate, a nested Miller capacitor around MP;
- the M13:M12 ratio lowered to 6 (M12 two units, M13 twelve);
- Cc at 16 units (about 20 pF).

With attempt 18 the loop at the M11 gate has 49.8 degrees, the ringing ratio is 0.012, PSR at 10 kHz and 10 mA is -47.2 dB, and Iq is 20.7 uA at 10 mA and 12.8 uA at 0.5 mA. At 1 mA, 3 mA and 10 mA with 100 pF the ratios are 0.017, 0.002 and 0.002, and at 0.5 mA with 10 pF the ratio is 0.014. At 0.5 mA the loop phase dips to -163 degrees near 100 kHz, where the gain is 34 dB.

Cm is a new element, so this is a change of the architecture. A fresh reviewer read the changed plan against the specification, and its cases are rows U1 onward of doc/design_review.rst. The change is not drawn in this step. The drawn design keeps the estimate of Cc, and the phase-margin, ringing and start-up rows stay open.

## Attempt 18 under successive closure

The loop-gain bench now reads the margin by successive closure (review row S1): the loop around MP alone, broken in series with the MP drain with out2 at AC ground, then the rest with that loop closed, broken in series with the M13 drain. A copy of the SKY130 netlist with attempt 18 was run through that bench at tt in a study run of an earlier session (not committed). The lesser margin was 49.75 degrees at 0.5 mA and 100 pF, with a phase clearance of 14.8 degrees, 60.4 degrees at 1 mA, 72.5 degrees at 10 mA and 100 pF, 55.0 degrees at 0.5 mA and 10 pF and 72.9 degrees at 10 mA and 10 pF. The load step of the same run gave a ringing ratio of 0.030 at 0.5 mA and 100 pF, which a second-order loop has at 50.7 degrees. tests/margin.test reruns that one point and holds the two figures against each other.

A margin read at a break means something only if the network left when that break is opened is itself stable. In the same study the networks left by each break were stable at tt, at 0.5 mA and 10 mA and with 100 pF and 10 pF, on the drawn design and on attempt 18. The loop through Cc that stays closed at the MP-drain break peaks at -26 dB at 0.5 mA and -49 dB at 10 mA, close to gm1 over the gds of MP, so the lesser margin is sound at those points. At 20 uA, below the specification's range, that loop has positive gain: the networks are unstable, the M13-drain break reads 89.5 degrees and the load step leaves 445 mV of swing. A first break at vfb, read with the rest closed, was proposed for that case and is not built. Only tt was checked; the other corners were not.
