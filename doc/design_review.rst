Design review
=============

The findings below were raised against the plan of the regulator. Each row names the
case that fails, how severe it is, what was changed (or why nothing was), and the test,
run or sign-off row that covers it. Rows R1 to R7 come from the design review of the
architecture. Rows S1 to S3 come from the second review of the plan, whose cases were
first found by reading and then simulated here where the part exists. Rows T1 to T14
come from the review of the sized design before the schematic: its equations, budgets,
re-simulated figures and tests. Rows U1 to U11 come from a fresh review of the
compensation revision of doc/stability_study.md (a nested Miller capacitor Cm from vout
to the MP gate, M13:M12 at 6, Cc near 20 pF). The reviewer read only the specification
and the changed plan and worked the cases with a macro-model of its own (kit devices for
MP, M14, M11 to M13; ideal stage 1, Cc, Cm and load). The revision is drawn on both
kits: Cm is an array of kit MIM units, and the sizer's compensation search
(sizer/stability.tcl, doc/stability_psr.md) takes the M13:M12 ratio and the counts of Cm
and Cc. Each U row below names its covering run; the rows still open say why. Rows V1 to
V13 come from a fresh review of the stage-2 cascode M15 (the M11 drain on a node of its
own, d, and M15 from d to out2 with its gate on nbias), given only the specification and
the changed plan; the reviewer worked the cases with a stage-2 bench and a loop
macro-model of its own on SG13G2 (ideal stage 1 and bias). Rows B1 to B7 come from runs
of the benches on SG13G2 during the repair of the stability benches, B8 from the
sign-off run once Cm was drawn, B9 from the sign-off run once M15 was drawn, B10
from the runs of the CI repair, and B11 from those of the helper repair; they concern the benches and the simulator, not the
circuit. Rows W2 and W3 come from the review of the CI budget and the layout steps.
Rows W0 and W1 come from the review of the light-load repair, and rows W0.1 to W0.12
from a fresh review of the helper diode M14A with its feed M14C, given only the
specification and the changed plan; the reviewer worked its cases by hand and with
small ngspice point runs of kit devices of its own sizes (M14C 12 units, M14A up to
8 copies), not the drawn ones, and marked each figure as a run or an estimate.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1. The MP and M14 mirror runs far below its drawn ratio
     - SKY130 at 10 mA with a drawn K of 1,000: MP sits at VSD of 0.2 V to 0.5 V while
       M14 is a diode, so the effective ratio falls to 380 to 520 and I13 reaches 19 uA
       to 26 uA, which puts the quiescent current over 30 uA.
     - high
     - I13 is taken from an operating point of the drawn pair on all five corners, and
       K is drawn so that the worst corner holds I13 near 10 uA at 10 mA.
     - The mirror run (``make mirror``, doc/pass_device.md) and its tests in
       tests/mirror.test; later the sizer's prediction test and the quiescent_current
       row.
   * - R2. Tables at half the input can't size MP, and the VSD comparison is blind
     - A pfet at ss, -40 C and VSG of 1.11 V carries about twice the current at
       VDS = 0.85 V that it carries at 0.2 V, so an MP sized from such a table is half
       as wide, and its VSD in closed loop reads 0.2 V whatever its width.
     - high
     - MP is sized from a sweep at VSD = 0.2 V on ss_cold and ss_hot, keeping the
       larger width. The mirror run reports the MP gate voltage and I13, not VSD alone.
     - The edge-of-saturation part of the mirror run; later the table test at
       VSD = 0.2 V and the prediction test on the MP gate voltage.
   * - R3. A halved pass device need not fail the dropout row
     - A halved MP at ss_cold, 1.7 V and 10 mA still regulates with its gate lower, if
       stage 3 can sink about twice the current.
     - medium
     - Stage 3 gets a defined largest sink current near 1.3 times the ss_cold need,
       and a second fault entry expects the quiescent_current row. The design is not
       weakened so that the dropout entry catches it.
     - Planted faults halved_pass_device and halved_pass_device_iq (not built yet).
       The halved MP (220 fingers) was run on the SKY130 schematic with
       ``make halved-mp``: at ss_cold, 1.7 V and 10 mA vout stays at 1.5000 V with the
       gate at 0.522 V (0.599 V as drawn), I13 rises from 9.59 uA to 18.87 uA, and the
       quiescent current from 22.52 uA to 31.80 uA, over the 30 uA row. The dropout row
       will not catch it; the quiescent-current row will.
   * - R4. The offset budget sat exactly on the limit
     - 2 mV systematic with a 2 mV sigma gives 8.0 mV, and 40-sample runs then fail
       about half of the time.
     - medium
     - The budget is 6.5 mV (1.5 mV systematic, 1.65 mV sigma), and the pair is sized
       from a mismatch table built from 200-sample runs.
     - The sizer's predicted sigma against a run of the sized pair (sizer step 2) and
       the offset row.
   * - R5. Noise of the input pair alone is over the stretch row
     - An nfet_01v8 of 18 um by 1 um at 2 uA gives 22 uV, so the pair gives 31 uV
       against the 30 uV row.
     - medium
     - 20 uV for the pair and 20 uV for the loads; the pair area is the larger of the
       offset and noise needs, and the loads use long L.
     - The noise bench (output_noise row) and the sizer's noise test (sizer step 2).
   * - R6. The start-up bench drove vout far below ground
     - With an ideal sink on vout the first operating point put vout at -8.1 V.
     - medium
     - In the start-up bench the load current scales from zero at 0 V to the full value
       at 0.2 V on vout.
     - The startup bench and the start_up row. Its load falls from the row's current at
       0.2 V on vout to zero at 0 V, and it prints the lowest vout of the ramp.
   * - R7. PSR at 10 kHz against phase margin at 0.5 mA
     - With only the outer loop, PSR at 10 kHz is near -31 dB with 20 pF.
     - high
     - A model that keeps the inner Miller loop gave -59 dB to -79 dB, so the topology
       stayed and the first full schematic had to show both numbers. It does not hold
       both. PSR at 10 kHz and 10 mA is -54 dB to -63 dB on SKY130 and -51 dB to
       -62 dB on SG13G2 on every corner, but the regulator oscillates at light load
       whatever the count of Cc from 2 to 16 units. The levers of the plan (K, the
       pair's L, load-proportional bias of stage 1, a Q-reduction path) were tried at
       tt and none holds. A nested Miller capacitor from vout to the MP gate, with
       M13:M12 at 6 and Cc at 16 units, held both at tt (49.8 degrees at the M11-gate
       break, ringing ratio 0.012, -47.2 dB). It is a change of the architecture, read
       by a fresh reviewer (rows U1 onward), and is now drawn on both kits with the
       counts that the sizer's compensation search takes. PSR at 10 kHz then bounds Cc,
       and at that Cc the light-load margin stays short of 45 degrees on both kits.
     - The compensation search of the sizer (doc/stability_psr.md), the lever study
        (doc/stability_study.md), and the psr_10k, phase_margin and ringing rows.
   * - S1. The phase-margin bench can't see the inner Miller loop oscillate
     - At 0.5 mA and 100 pF, the inner loop (Cc, stage 2, M13, MP) crosses near 6 MHz
       with little margin, while the outer loop still looks like one pole, so pm_deg
       reads near 90 degrees on a regulator that rings.
     - high
     - Built. The phase-margin rows are read by successive loop closure: the loop
       around MP alone, broken in series with the MP drain with out2 at AC ground,
       then the rest with that loop closed, broken in series with the M13 drain, and
       the lesser margin counts. The vfb break is printed beside them. The same run
       steps the load by a tenth with an edge and a time step set from the point's
       crossovers, and prints the greatest ratio of successive same-sign peaks (0.055
       for a 45 degree loop). The case is real: at tt, 0.5 mA and 100 pF the vfb break
       reads 87.7 degrees on SKY130 while the M13-drain break reads -66.5 degrees at
       8.3 MHz and vout oscillates by 320 mV peak to peak. The Cc sweep judges each
       count with the same bench.
     - The phase_margin, ringing and phase_clearance rows (the last two binding rows
       of signoff/benches.toml); the probe's hand cases in tests/loop.test (two and
       three poles, nested loops), the margin against the ringing of attempt 18 in
       tests/margin.test, and the ringing tests in tests/ring.test.
   * - S2. M14 is so small that its mismatch breaks the current budget
     - With MP near 2.2 mm, a single M14 of 0.8 um at L = 0.15 um has I13 at 10 mA
       with a sigma of 8.9 % at tt (200 samples), so the worst corner reaches 13.8 uA at
       3 sigma and the quiescent current about 30.3 uA.
     - high
     - M14 is a series stack of two devices of 2.8 um at minimum L. The sigma of I13
       falls to 5.4 %, and the worst corner at 3 sigma is 11.2 uA, within the 12 uA of
       the budget, a budget set before the helper diode was drawn.
     - The mismatch part of the mirror run (doc/pass_device.md); the single-device
       case reruns with ``tclsh bin/mirror_run --netlist
       tests/cases/pass_single_m14.spice --jobs 4``. The quiescent_current rows of
       signoff/pending give the regulator at 10 mA over mismatch samples, and the
       dropout_accuracy rows carry that run as an open item.
   * - S3. The fast input ramp can start the bias core when the start-up leg can't
     - A ramp of 10 us pulls the PMOS gate line through its capacitance and starts the
       core, while a 10 ms ramp lets leakage hold the line at vin and the core at zero.
     - medium
     - Not built yet. A start-up run with a 10 ms ramp on every corner, outside the
       short sign-off form, with the same 1 % limit; any failure is listed as a miss.
     - The start_up rows, whose open items carry the slow-ramp run.
   * - T1. The stage-3 sink was checked at nominal IB2 with no mismatch
     - SKY130, ss_cold, 10 mA: the need was 9.61 uA against a sink of 12.0 uA from a 1:6
       mirror on 2 uA. At the low end of the bias spread the sink is 8.7 uA, below the
       need before any mismatch, so MP can't reach 10 mA there.
     - high
     - The sink is checked at both ends of the bias spread on every corner, with I13 at
       +3 sigma of 200 mismatch samples of the pair and the M13:M12 mirror at -3 sigma
       of its own mismatch. The ratio is rounded up by a search over M12 counts and
       ratios. The drawn SKY130 sink at the worst point is 26.2 uA against 11.2 uA
       (doc/sizing.md).
     - ``sink_CORNER_BIAS`` budgets of ``make sizes``; tests budget-sink-limit,
       budget-point-hand and mirror-sigma-hand in tests/size.test.
   * - T2. Stage 2 starved at full load
     - M11 was sized for IB2/2, but at 10 mA M12 took I13/6 and left M11 0.4 uA to
       0.6 uA, so the stage-2 gain fell to 0.26 to 0.37 against 16 at 0.5 mA, while the
       PSR at 10 kHz and 10 mA rests on the inner loop through stage 2.
     - high
     - M11 keeps a standing current at full load. The sizer holds the stage-2 gain at
       10 mA to a floor of 1.0 in design/KIT.tcl, derived from the PSR at 10 kHz, at the
       worst point of every corner, and reports the gain at both loads on every corner.
       The sink, the floor and the quiescent current are checked at the same bias
       points; with IB2 = 3 uA all three close (29.09 uA on SKY130, 28.83 uA on SG13G2),
       and the attempts are in doc/sizing.md. K was left as drawn.
     - ``stage2_gain_CORNER_BIAS`` and ``quiescent_current`` budgets; tests
       budget-gain-limit, iq-worst-orders, rest-current-hand and stage2-direct (a
       second simulation of stage 2: gain 2.48 against 2.54, out2 pole 17.6 MHz against
       15.5 MHz). Later the prediction tests against the schematic.
   * - T3. The gate pole left out the Miller part and M14
     - SKY130, ff_cold, 0.5 mA: 373 kHz from MP's Cgg alone, against 312 kHz from
       ``.ac`` of the pass cell with vout held and about 280 kHz with 100 pF.
     - medium
     - The mirror run takes the pole from an ``.ac`` run of the pass cell with vout
       held (the gate source's admittance up by 3 dB), so MP's whole gate capacitance
       and the M14 stack count. It now reads 312 kHz. The 100 pF case belongs to the
       loop-gain bench.
     - Test gate-pole-direct in tests/size.test (an ideal sink with an injected test
       current: 312.26 kHz against 312.20 kHz); test mirror-zero-pole.
   * - T4. SG13G2 tables gave Cgg per width 3 to 4 times low at minimum L
     - The tables took the model's intrinsic ``cgg`` only. For sg13_lv_nmos at 0.13 um
       the overlap adds 3.2 fF and 3.0 fF to 1.9 fF; SKY130 misses 2.5 fF of overlap
       on 3.7 fF at 0.15 um.
     - medium
     - The Cgg column is the sum of the kit's ``gate_caps`` (cgg with cgso and cgdo on
       SKY130, cgsol and cgdol on SG13G2). The tables were rebuilt.
     - Tests table-direct-sky130 and table-direct-ihp compare ID/W, gm/ID, gm/gds,
       VDSsat and Cgg/W at one point per kit with a direct run (Cgg/W within 0.6 %);
       table-convert-hand and table-deck-gate-caps.
   * - T5. No DC PSR prediction
     - The sizer never called eq. (1) or eq. (4) to (6).
     - medium
     - The sizer gives vout from eq. (1) at beta = 1, A_Pdd and A_P from eq. (4) and
       (5), and the DC PSR from eq. (6) at tt at both loads, with A_EAdd from eq. (7)
       and A_EA from the three stage gains.
     - Budget ``output_voltage``; test dc-psr-hand. The comparison with ``.ac`` at 10 Hz
       comes with the schematic.
   * - T6. The eq. (7) comment was inverted
     - The comment gave the paper's v_in / v_out3, while the code returns the gate
       ripple over the input ripple.
     - low
     - The comment now states v_out3 / v_in.
     - Tests eq7-hand and eq7-limit.
   * - T7. The test runner passed errors and some failures
     - tests/all.tcl exited 0 when a test file raised an error after ``cleanupTests`` and
       when a failing test had a space in its name.
     - high
     - The runner fails on a child's non-zero exit and on any difference between the
       Failed count and the failure names it reads, and takes a folder, so that it can
       be tested on cases.
     - tests/runner.test on the cases in tests/cases/runner (error and exit after
       cleanupTests, a name with a space, a name with a line break, a stray report,
       skipped tests, no summary, misses with and without reasons).
   * - T8. No test called the sizing flow
     - Stage gains, poles, load offset and noise, the current sum, the sink and the
       worst-corner picks were untested.
     - high
     - The picks are procs of their own (i13_worst, gate_pole, iq_worst,
       headroom_verdicts) that the flow calls, and the offset and noise of the loads go
       through one proc.
     - Tests i13-worst-orders, gate-pole-orders, iq-worst-orders and
       headroom-least-orders (unequal values in both orders), rest-current-hand (12 uA
       at tt, 16.5 uA at the high end of the spread), referred-hand, budget-point-hand
       and stage2-direct. The mutation of the I13 pick from least to greatest fails
       i13-worst-orders.
   * - T9. Limits without a case
     - The unit transistor's least gm/gds, the mirror row's 1 % current match, short or
       zero sample lists, tables without a header or with one point, look-ups below
       the range, the gm/ID peak off the first row, bad mismatch rows, the limits
       reader's garbled lines, the spec value's missing file and bad number, and a
       stale or unlisted known miss of ``bin/size_ldo``.
     - medium
     - A case for each. Three faults came out and were mended: an empty sweep file gave
       an empty table, a mismatch run asked for no samples gave empty lists, and a row
       whose ``name`` follows its values read as missing its key.
     - intrinsic-gain-limit, verdict-listed, verdict-not-listed, verdict-stale,
       change-* (tests/size.test); mirror-light-over and its siblings,
       mirror-zero-i13-light and -heavy, mirror-spread-empty and -one (tests/mirror.test);
       mismatch-sigma-empty, -one and -zero-value, mismatch-duplicate-row,
       mismatch-zero-sigma (tests/mismatch.test); table-no-header, table-one-point,
       table-outside-low, table-gmid-peak-second and -third (tests/tables.test);
       limits-garbled-key, spec-value-no-file, spec-value-bad-number
       (tests/limits.test).
   * - T10. Tests that could not fail or could not see a factor of 2
     - Hand cases with equal values (folded cascode, wideband stage at gout = 0, eq. (6)
       at beta = 1), assertions true by construction, wide ranges, and four mutations of
       product code that passed the whole suite.
     - medium
     - Each case now has unequal hand values (10995 for the folded cascode, 2.000 and
       2.3873e7 Hz for the wideband stage, beta = 0.4 for eq. (6)); the range and
       ``> 1.25`` checks compare with direct runs at 2 %; the sign test compares gm/ID
       with the slope of ln(ID/W). tests/cases/small_ihp.tbl is used.
     - The mutations (I13 pick, Cgg not divided by width, gout doubled, lower branch
       fed gm6 and ro6) each fail at least one test when planted in a copy. The new
       case table-gmid-terminal fails on SKY130 at 0.15 um (the model's gm runs 2.3 %
       to 2.8 % above the slope of its current) and stays as a listed miss in
       tests/misses.
   * - T11. SG13G2 stage 1 has no headroom at ff_hot and 1.2 V
     - In the first run of the whole SG13G2 schematic at ff_hot and 0.5 mA the loop held
       out2 near 50 mV (the VGS of M13 for I13), M11 fell into triode and needed x1 at
       0.85 V, M6 and the input pair left saturation, and vout rose to 1.0176 V
       (+1.76 %).
     - high
     - M12 and M13 became stacks of four (ratio 9), and the self-cascode counts of the
       bias block raise vcp by 0.12 V and vcn by 18 mV to 36 mV at ff_hot. Every run now
       regulates within 0.03 % with at most 24.72 uA of quiescent current. Eleven
       attempts are in doc/t11_headroom.md. Six devices stay out of saturation, at
       their best: M11 by 267 mV (ff_hot, 0.5 mA), M8 by 135 mV (ff_hot, 10 mA), M7 by
       84 mV, M10 by 23 mV, M1 and M2 by 19 mV (all ff_hot), and M11 and M8 by 103 mV
       and 69 mV at ss_hot. The levers left change the arrangement (a stage-2 input
       whose drain is not out2, a wide-swing bias for the NMOS mirror of stage 1); they
       need a fresh review before they are drawn and are not made in this step. Only
       sg13_lv_nmos, sg13_lv_pmos and cap_cmim are used.
     - doc/operating_point.md (``make op``) lists every device against its VDSsat;
       the five headroom checks of design/ihp.unmet; the open item
       release1:ldo_ihp_schematic.
   * - T12. The pass cell is extracted without wire resistance
     - A load regulation of 1 mV/mA is 1 ohm, and the 10 mA path through the vin and
       vout spines was in no simulation, since the pass cell was extracted with
       capacitance only.
     - low
     - The pass cell is extracted with ``parasitics = "rc"`` in
       signoff/ldo_sky130.toml. Magic's resistance extraction runs on it in about
       7 s and gives 18,840 resistors; LVS and DRC pass as before.
     - The pex item of ``signoff run signoff/ldo_sky130.toml``; the load-regulation
       row once its bench runs on the extracted cell.
   * - T13. Magic adds the met4 over met3 inside each MIM unit to Cc
     - The extracted ldo_cc_sky130 holds 8 units of cap_mim_m3_1 and a further
       0.461 pF of wiring between top and bottom, 4.5 % of the 10.15 pF of the units.
     - low
     - Stated where Cc is chosen (doc/sizing.md, Miller capacitor). The sweep of step 4
       chooses Cc on the schematic, so the extracted Cc is about 4.5 % higher than the
       one chosen.
     - The extracted netlist of the sign-off run (build/signoff/ldo_sky130/netlists).
   * - T14. One fact in several places
     - MP fingers and the M14 width were typed into design/sky130.tcl from the sizer's
       output; the schematic drew two fixed M14 devices while the layout looped over
       the stack count; the sizer simulated its own pass-cell netlist; corners lived in
       sizer/kit.tcl and the limits files; the loads were typed in four places; seven
       procs wrote decks and three parsed figures.
     - medium
     - ``bin/size_ldo`` writes design/KIT.params.tcl (every count, width, K, the
       M13:M12 ratio, the Cc units and the predicted figures). design/KIT.tcl keeps
       choices only. ``xschem/draw.tcl`` types out every schematic and symbol from
       the parameter file, one instance for each device of a series stack, and the
       Magic scripts read the same file. The sizer simulates the pass cell and the
       bias block from their drawn schematics. Corners, passive corners and the two
       loads come from the limits files; one proc writes every deck and one parses
       every figure.
     - params-committed-sky130 and -ihp, schematics-committed-sky130 and -ihp,
       draw-stack-count (tests/params.test); kit-corner-values, kit-passives-sky130
       and -ihp, kit-mim-corners (tests/kit.test); the loads-* cases of
       tests/limits.test; the deck and parser cases of tests/spice.test.
   * - U1. PSR at 10 kHz fails on the ss corners at 10 mA
     - The model gives -37.0 dB at ss_hot and -42.9 dB at ss_cold at 10 mA and 100 pF; with
       its 4 dB optimism at tt, ss_hot lands near -33 dB against -40 dB. The ratio of 6
       halves the full-load stage-2 gain (0.54 at ss_hot). Cm costs nothing at 10 kHz.
     - high
     - Size the ratio, IB2 and K together against ss_hot at 10 mA and ff_cold at 0.5 mA. In
       the model, K doubled, a ratio of 4 and IB2 of 4.5 uA gave -46.0 dB and 52.2 degrees,
       with 2.7 uA less at 10 mA; the M14 mismatch must then be rechecked. An IB2 that
       tracks the load is refused (13.9 degrees at ff_cold).
     - The sizer's compensation search runs PSR at 10 kHz and 10 mA on every corner with
       the MIM high and M14 widened so that I13 sits at +3 sigma, and refuses a Cc or a
       ratio that misses -41 dB (the row less 1 dB); the psr_10k row on all five corners
       of both kits. The stage-2 gain floor that stood in for PSR is gone.
   * - U2. Phase margin at ff_cold and 0.5 mA below 45 degrees
     - At the M11-gate break, 0.5 mA and 100 pF the model gives 49.8 (tt), 56.7, 56.8, 50.5
       and 39.1 degrees (ff_cold; 36.3 with the MIM 10 % low). ff_cold has the highest IB2
       and the lowest I13 (0.34 uA), so the light-load stage-2 gain rises from 21 to 33.
       The first rebound gives a same-sign ratio near 0.057.
     - high
     - A ratio of 4 restores 52.5 degrees at ff_cold, at a cost in full-load PSR unless K
       and IB2 move as in U1.
     - The compensation search at every corner (ff_cold and ff_hot run at the highest
       input of the limits file) and the phase_margin and ringing rows. Open: ff_cold at
       0.5 mA and 100 pF is the least margin of the drawn SKY130 design (37.0 degrees in
       the search with the MIM low, 44.34 degrees in the sign-off run), ff_hot that of
       SG13G2 (22.1 degrees in the search, 12.0 once M15 was drawn, row V8);
       doc/stability_psr.md lists every candidate tried.
   * - U3. The vfb probe can't see the problem, in the Cc rule either
     - The model's vfb probe reads 80.3 degrees (tt) and 77.6 degrees (ff_cold) where the
       M11 gate reads 49.8 and 39.1. With Cc at 5 pF (the quarter_cc fault) vfb reads 48.7
       and 22.0 degrees, the M11 gate 24.1 and 7.9. A Cc rule on the vfb probe alone would
       accept about 5 pF.
     - high
     - The loop-gain bench no longer judges at vfb. It breaks the loop in series with the
       M13 drain, which the outer loop and the loop through Cc both pass (with the loop
       around MP closed), and the phase-margin rows and the sizer's sweep take the lesser
       of that margin and the margin of the loop around MP. The vfb break is only printed.
     - The phase_margin rows and the search's records (doc/stability_psr.md); the
       quarter_cc fault is not built: a fault entry waits for its row to pass on the
       schematic, and phase_margin does not.
   * - U4. The Cm loop is seen by neither break
     - Broken at the gate side of Cm, the model's loop crosses at 9.6 MHz (tt, 0.5 mA, 100
       pF) to 794 MHz (ff_cold, 10 mA, 10 pF) with 65 to 105 degrees. The right-half-plane
       zero gmP/(2 pi Cm) sits near 1.1 GHz. 100 ohm of gate bus in front of 2 pF of MP
       gate would add a pole near 800 MHz.
     - medium
     - Join Cm's gate plate at the M14 end of the gate bus with wide metal, and feed the MP
       gate bus from several points.
     - Open for the layout step. The loop-gain bench's break in series with the MP drain
       opens the Cm loop too (Cm joins vout on the load side of the break), so the margin
       around MP includes it: 97 to 114 degrees with crossovers up to 1.1 GHz at 10 mA and
       10 pF in the search. On the extracted netlist the Cm-loop return ratio at 10 pF and
       10 mA and one load step with a maximum step of 0.1 ns are still to run, once Cm
       and the gate bus are laid out together.
   * - U5. The quiescent budget table is out of date
     - The plan's table has IB2 at 2 uA; the design runs 2.98 uA at tt, about 4.0 uA at ff,
       which puts the worst-corner total at 29.8 uA against 30 uA. I13 at 10 mA is highest
       at ff_hot (10.3 uA).
     - medium
     - Redo the table from per-corner operating points; a larger K gives back about 4 uA.
     - The quiescent_current row at both loads on every corner (doc/results.md) and the
       sizer's budget points (build/KIT/sizes.txt), which now carry the drawn ratio.
   * - U6. Bottom plates of Cm and Cc
     - The bottom plate (met3 of cap_mim_m3_1, Metal5 of cap_cmim) sees the substrate and
       the wires below. On the gate it adds to the subtractor's error and couples nets into
       the gate; on x1 it lowers Cc/(Cc + Cx1). The value was not computed.
     - medium
     - Both bottom plates are on vout and the top plates on x1 and the gate, in the
       schematics of both kits and in the SKY130 arrays (met3 bottom plate to the port
       bottom). The vss shield under the arrays comes with the layout of the amplifier.
     - Open for the layout step: pex capacitance of gate and x1 to vss against a bound,
       and the psr and loop benches on the extracted netlist.
   * - U7. PSR above 100 kHz
     - The model gives -29.3 dB (tt) and -16.4 dB (ss_hot) at 100 kHz and 10 mA against the
       -50 dB stretch row; Cm costs 2.4 dB to 2.6 dB there and 13 dB to 18 dB at 1 MHz.
     - low
     - None. psr_100k stays an open stretch row.
     - The compensation search prints PSR at 100 kHz at the drawn point on every corner
       (doc/stability_psr.md); the psr_100k row is wired by the benches issue.
   * - U8. Load step
     - For 0.5 mA to 10 mA in 1 us with 100 pF the model undershoots by 27 mV to 69 mV
       (ss_hot worst) and overshoots by 88 mV to 157 mV on release, because only M14 pulls
       the gate up against Cm.
     - low
     - None.
     - Open: the loadstep bench, with its overshoot, is not built yet (benches issue).
   * - U9. Start-up
     - With a 10 us ramp the model settles within 1 % by 10 us to 19 us; at ff_cold and 0.5
       mA vout peaks at 1.59 V (6 %), because M14 supplies Cm times dvin/dt (3 uA) and MP
       mirrors it. A 1 ms ramp overshoots by 17 mV at most.
     - low
     - None.
     - The startup bench, which prints the lowest vout of the run and the lowest and
       highest after the ramp (vout_low_v, vout_high_v).
   * - U10. Phase dip near 100 kHz
     - The lowest phase below crossover is -163.1 degrees at tt, -160 at ss_hot and -167.0
       at ff_cold with 48 dB of gain; it never reaches -180 degrees.
     - high
     - None found. Once drawn, the search reads the dip as the least clearance, 10.3
       degrees at ff_cold on SKY130 and 9.3 degrees on SG13G2; the clearance rises with Cc,
       and no candidate within the PSR bound on Cc reaches the 20 degrees of the row.
     - The phase_clearance rows (own, binding): the phase at least 20 degrees from -180
       degrees wherever the gain is above 0 dB below the crossover, at both breaks of the
       successive closure and every phase-margin point.
   * - U11. Area
     - 35 pF of MIM takes 17,500 um2 on SKY130 and 23,300 um2 on SG13G2, three to four
       times the amplifier, so the arrays no longer fit over it; with MP the total is about
       20,000 um2 and 25,800 um2 before rings, within 40,000 um2. 16 units give 15 pF only
       on SG13G2, which needs about 22.
     - low
     - Update the area budget and the floorplan, with the unit count per kit. Drawn: 28
       units (17,500 um2) on SKY130 and 40 units (25,000 um2) on SG13G2.
     - Open: the area row on the SKY130 layout, which is not laid out whole.
   * - V1. M11 at ff_hot and 0.5 mA is back at the edge
     - With M11 one unit by six and M15 two units, the reviewer's stage-2 bench (ideal
       bias, IB2 3 uA) put d at 0.39 V against 0.40 V of VDSsat for M11: 10 mV in
       triode, because M12 at VDS = out2 carries 12.6 nA, not I13 / 9.
     - high
     - M15 is one unit, whose higher VSG lifts d, and IB2 is 3.5 uA on SG13G2 (M11 one
       unit by six, gm/ID target of stage 2 at 8).
     - The operating-point report (``make op``, doc/operating_point.md): M11 at ff_hot
       and 0.5 mA in saturation with 13 mV of spare; the sizer's headroom_ff_hot_M11
       checks (the one at 0.5 mA is listed in design/ihp.unmet: by the tables it falls
       23 mV short of its 50 mV margin).
   * - V2. M15's body on its source would undo the fix
     - The body on d lowers d by 35 mV to 135 mV. In a study copy of the netlist with
       the body on d (M11 one unit by four), M11 at ff_hot and 0.5 mA was 42 mV short.
     - medium
     - M15's body is on vin, so it can share the n-well of the other pfets of the
       amplifier.
     - The operating-point report; LVS of the amplifier once it is laid out (not yet).
   * - V3. x1 under the NMOS cascode's need at 10 mA on the ff corners
     - The reviewer's bench gave x1 of 0.47 V at 10 mA on ff_cold and ff_hot, under the
       0.52 V that M8 needs on ff_hot.
     - medium
     - IB2 of 3.5 uA raises M11's current at 10 mA and with it x1. With 3 uA M8 was 11
       mV short at ff_hot and 10 mA in the operating-point run; with M11 two units wide,
       54 mV to 111 mV short on the hot corners.
     - The operating-point report: M8 and M10 on every corner at 10 mA (M8 at least 46
       mV of spare, at ff_hot; M10 at least 6 mV, at ss_cold).
   * - V4. The largest sink at ss_cold with x1 at zero
     - d rises to 0.98 V, which leaves MB2 17 mV of saturation (reviewer's bench). I12
       at most is 2.81 uA, and I13 at most 27 uA against the 11.3 uA that 10 mA needs.
     - low
     - None needed: the sink is 2.4 times the need.
     - The sizer's sink check takes IB2 times the ratio at -3 sigma and does not model
       d; not run with x1 forced to zero here.
   * - V5. The stage-2 sink collapses at a higher input
     - With M15, I12 reaches 90 % of IB2 at vin = 1.15 V on ss_cold (0.73 V without it),
       50 mV under the lowest input of the specification.
     - medium
     - None: the specification's input starts at 1.2 V.
     - The dropout_accuracy row at 1.2 V and 10 mA on every corner (met on the
       schematic, at most 0.017 % at ff_hot).
   * - V6. Start-up from vin = 0
     - The pass device gets its drive later on the ramp (0.83 V against 0.49 V on
       ss_cold); no latched state was found.
     - low
     - None.
     - The start_up row on every corner of the SG13G2 schematic (met on the schematic,
       at most 0.023 % at 100 us).
   * - V7. Recovery when I11 exceeds IB2
     - M15 turns off, d falls to 0.07 V to 0.13 V and out2 to near zero; I13 is back to
       90 % in 31 ns to 34 ns at 10 mA and 130 ns to 310 ns at 0.5 mA (stage 2 alone).
     - low
     - None.
     - Open: the load-step bench is not built (U8).
   * - V8. The pole at d at light load
     - In the reviewer's macro-model (ideal stage 1), 0, 10, 25 and 50 fF added at d
       take the phase margin at ff_hot, 0.5 mA and 100 pF from 47.5 to 45.9, 42.8 and
       33.9 degrees.
     - high
     - None found within the PSR bound on Cc. The search on the drawn design takes the
       candidate short by the least (12.0 degrees at ff_hot, 0.5 mA and 100 pF with the
       MIM low); a weaker M11 lowers the margin further (one unit by eight: 3.8 degrees
       in the search).
     - The compensation search and the phase_margin rows: 18.0 degrees at ff_hot, 0.5 mA
       and 100 pF in the sign-off run of the schematic, against 22.5 before M15; listed
       in signoff/pending.
   * - V9. 10 pF at light load, and full load
     - The macro-model gives 54 to 48.5 degrees at 0.5 mA and 10 pF over the same sweep,
       and 57 to 81 degrees at 10 mA, with a stage-2 gain of 0.65 to 0.70 at 10 mA.
     - low
     - None.
     - The phase_margin_10pf rows (20.0 degrees at ff_hot, 0.5 mA and 10 pF; 9 of 19
       points under 45 degrees).
   * - V10. PSR at 10 kHz and 10 mA
     - -45.5 dB at ss_hot in the macro-model, which has no supply path through stage 1
       or the bias.
     - medium
     - The compensation search holds -41 dB with the MIM high and I13 at +3 sigma.
     - The psr_10k row on every corner of the schematic (met on the schematic, at most
       -43.56 dB at ss_hot).
   * - V11. Mismatch of M15
     - Its threshold only moves d; the offset is not affected, but a shift of d at
       ff_hot and 0.5 mA eats M11's spare.
     - low
     - None.
     - The offset row (40 samples at tt and 0.5 mA); M11's region per sample is not
       logged.
   * - V12. DC convergence of d and out2
     - With M15 off (zero load, or I11 above IB2) out2 is held only by M12 and M15 at
       leakage currents. The iq bench, which swept the load from zero (row B2), lost its
       operating point at ss_cold and ff_cold and 0.5 mA.
     - medium
     - See B9.
     - The quiescent_current row at every corner of both schematics.
   * - V13. M15 sized at full load
     - The sizer sizes M15 at IB2 / 2, while its pole at d follows I12 at 0.5 mA, which
       is near I13 / 9 or below.
     - medium
     - M15 is the smallest device, one unit, on SG13G2.
     - The compensation search, which simulates the drawn M15 at every light-load point.
   * - B1. The load's kink at 0.2 V left the loop-gain deck without an operating point
     - SG13G2, ss_cold, 0.5 mA, every Cc count of the sweep: dynamic gmin, true gmin and
       source stepping all fail with the load scaled by min(max(vout / 0.2 V, 0), 1). The
       same deck with an ideal sink, or with the scaling made smooth, finds vout at
       0.99999 V.
     - medium
     - The load falls as 3u^2 - 2u^3 of u = vout / 0.2 V in every bench, still zero below
       0 V and whole above 0.2 V, without a kink.
     - The Cc sweep, which runs every loop-gain deck at ss_cold, and the phase-margin rows
       at ss_cold.
   * - B2. Benches that read an operating point alone found none at ss_cold
     - SG13G2, ss_cold, 0.5 mA: the iq, dropout and offset decks find no operating point
       at the full load, with either form of the load. Reached by a dc sweep of the load
       from zero, each step converges; in twenty steps the step from zero to 0.5 mA of a
       10 mA sweep failed in the kit's default mode, in fifty steps it did not.
     - medium
     - The three benches sweep the load from zero in a hundred steps and read the last
       point; the load-regulation sweep starts from zero too. Since M15 was drawn, the iq
       bench takes its point directly (B9).
     - The quiescent_current, dropout_accuracy and offset rows at every corner, and the
       benches-KIT-iq test against the operating-point run.
   * - B3. The sizer and sign-off ran SG13G2 in different compatibility modes
     - The sizer's decks set hsa on both kits, while sign-off runs SG13G2 without one, as
       the kit's own start-up file leaves it. The iq deck at ss_cold and 10 mA converged
       in hsa and not without it.
     - medium
     - The sizer sets each kit's own mode: hsa on SKY130, none on SG13G2.
     - kit-spiceinit-behavior in tests/kit.test.
   * - B4. An operating point taken from a transient is a snapshot
     - When gmin and source stepping fail, ngspice runs a transient and keeps its last
       state as the operating point. In an oscillating loop that is not a DC solution: on
       the iq deck at ss_cold and 0.5 mA it gave vout at 0.989 V, 1.013 V and 1.035 V with
       three sets of options, where the DC solution is 1.000 V.
     - high
     - Every deck runs with ``optran 1 1 1 0 0 0`` (signoff/benches.toml for sign-off,
       sizer/kit.tcl for the sizer), which keeps the three DC methods and drops the
       transient, so such a point fails.
     - kit-spiceinit-behavior checks the sizer's line; no test plants a deck whose only
       operating point is a transient's.
   * - B5. Long load-step records stopped on a time step too small
     - SG13G2, the long record of the loop-gain bench (Cc 2 units at tt and ff_cold with
       10 pF, 4 units at ff_cold with 100 pF): the step collapses near 12 us to 38 us with
       trouble at the bias core's node ncore. Gear alone, trapezoidal, a maximum order of
       2, vntol of 1e-7 V, itl4 of 100, a relative tolerance of 1e-4 or an absolute
       tolerance of 1e-15 A without a charge tolerance, and a charge tolerance of 1e-16 C
       alone or with that absolute tolerance all still stopped at some of these points
       (tried in the hsa mode that the sizer then used).
     - medium
     - The records run with Gear, a charge tolerance of 1e-16 C and a truncation-error
       factor of 1, which ran all four points tried in the kit's default mode (those three
       and 4 units at ss_cold with 100 pF) in 54 s to 65 s each. A relative tolerance of
       1e-4 in place of the factor ran them too, but it also holds the record's operating
       point to 1e-4, which then failed at ss_cold once no transient could stand in.
     - The Cc sweep of the sizing run, which stops on any ngspice error.
   * - B6. Gmin stepping fails at tt on every SG13G2 deck
     - Dynamic and true gmin stepping fail at tt and source stepping finds the point. The
       start-up leg MS1, eight devices in series with the gate at vin in the running state,
       leaves seven inner nodes held by leakage alone: the bias cell alone converges by
       gmin stepping once MS1 is left out, and the whole regulator (psr deck, 0.5 mA) once
       MS1 is one device of the same total length.
     - low
     - On SG13G2, MS1 is now one unit (row B8). SKY130 keeps the stack, where source
       stepping finds the point.
     - The benches' runs at tt, which need source stepping.
   * - B7. Operating points on the extracted SKY130 pass cell took minutes each
     - The pass cell is extracted with wire resistance, about 19,000 resistors. With
       ngspice's default sparse solver one operating point of the regulator at tt took
       over ten minutes, and the loop-gain bench needs one for each of its six ac runs and
       each load-step record, at forty points.
     - medium
     - Sign-off of SKY130 runs with the KLU solver: about 25 s for an operating point, the
       same vout within 1e-9 V, and 341 s for a whole loop-gain point at tt, 0.5 mA and
       100 pF.
     - The sign-off wall time that make test prints.
   * - B8. SG13G2 decks lost their operating point at ss_cold and tt once Cm was drawn
     - The loop-gain deck at ss_cold and 3 mA (100 pF and 10 pF): dynamic gmin, true gmin
       and source stepping all fail with the sparse solver (source stepping stops near
       5.5 % of the input); without the Cm instance, or with KLU, vout is 0.99999 V. With
       KLU in turn, PSR decks of the sizer's search at tt and ss_cold (M13:M12 at 7 and 8,
       Cc of 4 units) found no point that the sparse solver finds. Cm draws no DC current,
       so it only reorders the matrix; the point hangs on source stepping alone, the case
       of B6. rshunt of 1e12 ohm, gmin of 1e-11 and itl1 or itl6 of 1000 did not help.
     - medium
     - MS1 of SG13G2 is one unit: in a study copy of the three decks, gmin stepping then
       converges on each with either solver, at the same vout within 1e-7 V. SKY130 keeps
       its stack of eight, whose decks converge; its sizing was not rerun in this change.
     - The phase-margin rows of SG13G2 at ss_cold; the sizer's search, which counts the
       runs that gave no figure.
   * - B9. With M15, the iq bench's sweep from zero load lost its operating point
     - SG13G2 with M15, ss_cold and ff_cold at 0.5 mA: the dc sweep of the load from
       zero stops at its first step. At zero load the loop is out of regulation (vout
       1.17 V, x1 at the rail, M15 off), and out2 is held only by leakage. A direct
       operating point with the smooth load converges at every corner and both loads of
       both kits. The old arrangement also loses its point at ss_cold for some loads
       with an ideal sink (0.3, 0.7 and 3 mA in a study run of the committed netlist),
       while a study copy with M15 and ideal bias voltages in place of the bias block
       converges at each of those loads. In the sign-off run of the drawn design one loop-gain deck (ss_cold, 1 mA,
       both capacitances) still finds no point; the same deck with the input 0.1 mV
       higher converges at vout 1.00003 V, so the point hangs on the path of the solver,
       not on the circuit.
     - medium
     - The iq bench and the operating-point report take the operating point directly,
       with the smooth load of the other benches.
     - The quiescent_current rows at every corner of both schematics and ``make op``.
       Open: the phase-margin, ringing and clearance rows of SG13G2 at ss_cold and 1 mA,
       listed in signoff/pending.
   * - B10. In SKY130's compatibility mode a dc sweep restarts at every point
     - The offset, dropout and loadreg benches on SKY130 raised the load from zero in a
       hundred steps. In the kit's hsa mode each step started dynamic gmin stepping,
       failed it and ended by true gmin stepping, about 95 s a run on the schematic, as
       ngspice in HSPICE compatibility starts every point of a dc sweep from a cold
       operating point. Without hsa, 2 of 10 steps needed gmin stepping.
     - medium
     - In hsa mode the three benches take the loads of their figures alone (half and full
       load, or 0.5 mA and 10 mA). At ss_cold on the SKY130 schematic the offset, dropout
       and load-regulation figures read the same as with the old sweep to the digits
       printed, and vout to ten digits at ff_cold; SG13G2 keeps the sweep.
     - The offset, dropout_accuracy and load_regulation rows of SKY130; doc/flow_time.md.
   * - B11. With the helper, the sweep from zero load lost its point on SG13G2
     - On the SG13G2 schematic with the helper (attempt 4 of doc/stability_study.md), the
       loadreg and dropout benches at ss_cold found no operating point on the way up
       from zero load (gmin and source stepping failed at the second step), while the
       direct points at 0.5 mA and 10 mA were found (0.0021 mV/mA).
     - medium
     - Both kits take the loads of the figures alone, each a direct operating point
       (half and full load, or 0.5 mA and 10 mA); the sweep of row B2 is gone. On SKY130
       the benches run as before.
     - The offset, dropout_accuracy and load_regulation rows of both sign-offs, all five
       SG13G2 corners measured in the sign-off run of the helper repair.
   * - W0. The MP gate's conductance is least where the margin is least
     - At 0.5 mA M14 carries only the load over K (about 0.3 uA to 0.5 uA), so the gate
       pole and the frequency where the loop around MP lifts are lowest at light load:
       SKY130 44.3 degrees and a clearance of 10.7 degrees at ff_cold, SG13G2 18.0
       degrees and 3.2 degrees. A sink from the gate in parallel with M13 can't raise
       g14, since M14 carries the load over K whatever hangs on the gate.
     - high
     - The helper diode M14A (copies of the M14 stack from s14a to the gate) fed from
       vin through M14C (pbias-gated stacks of four units), in the pass cell, which
       gains a pbias port, on both kits and in the SKY130 layout. The sizer draws 16
       copies and 16 units on SKY130, 32 copies and 12 units on SG13G2, and its search
       then holds 50 degrees and 25 degrees on SKY130 (M13:M12 8, Cm 8, Cc 13). On
       SG13G2, M12 and M13 are single units and M14 is drawn for 8.5 uA of I13 (K of
       1,327), which leaves the helper more of the quiescent budget (four attempts in
       doc/stability_study.md).
     - The sizer's report (build/KIT/sizes.txt: the helper's budget, screen and
       currents); the phase-margin, ringing and phase-clearance rows of both
       sign-offs; doc/stability_study.md.
   * - W1. Two more axes would multiply the search by about 12
     - The helper's copies and M14C's units as axes of the compensation search would
       take about 5 hours on 8 cores.
     - high
     - M14C's units come from the quiescent budget at the heavy load (I13 at +3 sigma,
       less 1 uA kept back), the copies from a screen of one and doubled up to 32 at
       the light load with both output capacitances at two corners, with the other
       counts held (24 AC runs a kit). Neither is an axis of the search.
     - tests/helper.test (the budget's units and the screen's pick, with the cases
       past each edge and in both orders); the run counts of the sizer's report and
       doc/flow_time.md.
   * - W0.1. Light load at ff_cold and ss_hot
     - M14C is in triode at 0.5 mA and costs part of the helper's conductance in
       series; more copies buy little once M14C limits, least at ss_hot.
     - medium
     - As reasoned: the screen runs ff_cold and ss_hot on SKY130 and ff_hot and ff_cold
       on SG13G2. The sizer's mirror rows with the helper give M14C 32 mV to 81 mV at
       0.5 mA on SKY130 and 49 mV to 74 mV on SG13G2. On SKY130 the clearance at ss_hot
       rose from 23.6 to 24.0 degrees from 8 to 16 copies and fell to 23.5 at 32, so
       the screen drew 16.
     - The sizer's report (helper lines and screen); the phase_clearance rows.
   * - W0.2. The helper fades between 1 mA and 3 mA
     - The screen runs 0.5 mA only, and 3 mA is a row point where M14C leaves triode.
     - low
     - The compensation search runs every load of the phase-margin rows (0.5 mA to 10
       mA, both output capacitances, every corner) on each candidate that holds at
       the light load, and sign-off runs them all.
     - doc/stability_psr.md (the search's records); the phase rows of both
       sign-offs at 3 mA.
   * - W0.3. The helper's share of the quiescent row at ff_hot
     - With the helper near 4 uA at full load, the 30 uA row keeps only 0.6 uA to 1.9
       uA at +3 sigma of I13.
     - medium
     - M14C's units are the spare at the worst corner less 1 uA, with I13 at +3 sigma
       of the mirror's spread. The sizer's check reads 29.58 uA on SKY130 and 29.03 uA
       on SG13G2 at ff_hot, 10 mA, with I13 and the helper at +3 sigma.
     - The sizer's quiescent_current check; the quiescent_current row of both
       sign-offs on the five corners without mismatch; the regulator at 10 mA over
       mismatch samples in the quiescent_current rows of signoff/pending.
   * - W0.4. The sink must carry the helper's current too
     - A sink limit set near 1.3 times I14 alone leaves 6 % with the helper, and falls
       short at +3 sigma, which puts dropout and load regulation out at ss corners.
     - high
     - The sizer's mirror rows run the pass cell with the helper from a pbias
       reference, so I13 is the current that M13 sinks, M14's and the helper's
       together, in the stage-3 drawings, the budget points, the sink checks and the
       predicted I13. The sink checks hold on every corner (SKY130: at least 19.47 uA
       against 15.95 uA at ss_cold; SG13G2: 15.83 uA against 11.76 uA at ss_cold).
     - The sizer's sink checks; tests/predict.test (I13 and the helper's current at
       10 mA on every corner against the closed regulator); the dropout_accuracy and
       load_regulation rows.
   * - W0.5. PSR at 10 kHz with the helper
     - The helper raises I13, and with it gds13, more than it adds to the gate's
       conductance at 10 mA; with IB2 shared by M11 and M12, stage 2 could lose gain.
     - medium
     - The search judges PSR at 10 kHz and 10 mA with the helper drawn, the MIM high
       and M14 widened to +3 sigma of I13, on every corner.
     - The search's PSR runs (worst -42.7 dB on SKY130, -41.3 dB on SG13G2 at
       ss_hot); the psr_10k rows of both sign-offs.
   * - W0.6. Start-up with the helper
     - The helper can only pull the gate up, so it can hold MP off but not leave it on;
       M13 at its limit during start-up is the link.
     - low
     - None needed.
     - The start_up rows of both sign-offs; the slow ramp stays open (the start_up row
       of signoff/pending).
   * - W0.7. Mismatch of the helper against M14
     - The helper adds to I13's mean more than to its spread; no row judges the
       light-load margin over mismatch.
     - medium
     - The I13 spread is M14's (200 samples at tt: 5.6 % on SKY130, 3.4 % on SG13G2 at
       10 mA), applied to the current with the helper. A light-load loop-gain run
       over mismatch samples was not run.
     - The sizer's sink and quiescent checks; open: loop gain at 0.5 mA over
       mismatch samples (not built, not a row).
   * - W0.8. Load release from 10 mA to 0.5 mA
     - The helper's current speeds the gate's rise, which lowers the overshoot.
     - low
     - None needed.
     - Open: the loadstep bench is not built (release1:bench_loadstep).
   * - W0.9. Load step from 0.5 mA to 10 mA
     - The helper takes part of M13's pull-down, so the gate falls 40 % to 70 % slower
       and the undershoot grows.
     - medium
     - Not changed here.
     - Open: the loadstep bench and the load_step_undershoot stretch row
       (release1:bench_loadstep).
   * - W0.10. The open_subtractor_diode fault
     - Both joints must open, or the helper alone keeps the loop regulating; a cut on
       the gate side leaves a net without a DC path, which ngspice can't solve.
     - medium
     - For the faults issue: the patch cuts the drain side of M14's and M14A's joints,
       and the psr bench prints the DC error beside PSR.
     - Open: release1:fault_open_subtractor_diode.
   * - W0.11. Does the MP-drain break still open every loop around MP?
     - The reviewer found the helper a shunt on the gate, with loops through pbias
       under 5 %. On an SG13G2 screen deck with the helper (4 copies, 8 units, M13:M12
       9, Cm 10, Cc 19, ff_hot, 0.5 mA, 100 pF), the loop around MP read +0.6 dB at 1
       Hz, against about -71 dB without the helper in the search before it.
     - medium
     - A path through pbias: with out2 at AC ground, stage 1 swings x1 by its full DC
       gain, and the amplifier's pbias-gated devices (M3, M4 and MB2) move pbias,
       which M14C turns into gate current. Holding the pass cell's pbias at AC ground
       put the loop at -79 dB at 1 Hz, the amplifier's at -118 dB. Every such loop
       still passes the MP drain, so the break opens it. Below 0 dB, the same loop's
       phase on SKY130 turned through -180 degrees near 20 Hz and a margin read -264
       degrees; the phase is now unwrapped from the first point at 0 dB or more.
     - doc/stability_study.md; tests/loop.test (loop-polar-low, loop-polar-low-margin).
   * - W0.12. Single-unit M12 and M13 on SG13G2
     - Single units raise gds13 about four times and double the M13:M12 mirror's
       sigma, which costs PSR and tightens the sink.
     - low
     - Drawn, with the sizer's checks: the sink holds with the mirror's sigma of single
       units, and PSR is judged at +3 sigma; the stage-1 cascode M8 at ff_hot, 0.5 mA
       falls 10 mV short of its margin by the tables (design/ihp.unmet).
     - The sizer's sink and headroom checks; the psr_10k row; doc/operating_point.md.
   * - W2. 30 minutes on 8 cores is 120 minutes on 2 before any serial part
     - 30 minutes of CI on 8 cores is 240 CPU-minutes; on the 2 cores that a later
       machine may have, that is 120 minutes before any serial part, and the faults,
       CACE and the extracted amplifier and top cell still to come each add runs.
     - high
     - The gate is the projected 2-core time, the serial wall time plus the summed
       ngspice seconds over 2, within 100 minutes, kept by every landing. The flow prints
       each stage's wall time (bin/stage) and bin/flow_time sums the ngspice seconds per
       phase, kit and bench from the run folders; it takes the whole wall time on this
       machine as the serial part, which overstates the projection.
     - doc/flow_time.md from the clean-clone CI run of each landing; tests/flow.test.
   * - W3. A comparison of the coarse pass network must look where the wiring acts
     - A DC drop through MP with its gate held (0.2 V to 0.3 V of channel) and the lesser
       margin near 1 MHz (set by stage 1 and Cc) can't see a coarse network with its
       wires zeroed.
     - high
     - The coarse network is compared with Magic's whole network of the same layout on
       the spine drops at 10 mA (vin port to the mean source of the fingers, their mean
       drain to the vout port) within 10 %, and on the margin and crossover of the loop
       around MP at tt, 10 mA and 10 pF, where the gate-bus pole sits, within 1 degree
       and 5 %. A copy with its resistances halved must fail, and so must a missing
       netlist. The coarse network is built by the layout target from the GDS.
     - tests/pex.test (pex-pass-coarse, pex-pass-halved, pex-pass-missing and the cases
       of the reduction and the judgement).
