Design review
=============

The findings below were raised against the plan of the regulator. Each row names the
case that fails, how severe it is, what was changed (or why nothing was), and the test,
run or sign-off row that covers it. Rows R1 to R7 come from the design review of the
architecture. Rows S1 to S3 come from the second review of the plan, whose cases were
first found by reading and then simulated here where the part exists.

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
     - The startup bench and the start_up row (not built yet).
   * - R7. PSR at 10 kHz against phase margin at 0.5 mA
     - With only the outer loop, PSR at 10 kHz is near -31 dB with 20 pF.
     - not accepted as a fault
     - A model that keeps the inner Miller loop gives -59 dB to -79 dB, so the topology
       stays and the first full schematic must show both numbers.
     - The PSR and phase-margin study of the first schematic, then the psr_10k and
       phase_margin rows (not built yet).
   * - S1. The phase-margin bench can't see the inner Miller loop oscillate
     - At 0.5 mA and 100 pF, the inner loop (Cc, stage 2, M13, MP) crosses near 6 MHz
       with little margin, while the outer loop still looks like one pole, so pm_deg
       reads near 90 degrees on a regulator that rings.
     - high
     - Not built yet. Every phase-margin point will also close the loop and apply a
       small load step, and the point fails unless the ringing decays as fast as that
       of a 45 degree loop. The Cc sweep uses the same test.
     - The phase_margin and phase_margin_10pf rows and release1:cc_sweep, whose open
       items carry the rule.
   * - S2. M14 is so small that its mismatch breaks the current budget
     - With MP near 2.2 mm, a single M14 of 0.8 um at L = 0.15 um has I13 at 10 mA
       with a sigma of 8.9 % at tt (200 samples), so the worst corner reaches 13.8 uA at
       3 sigma and the quiescent current about 30.3 uA.
     - high
     - M14 is a series stack of two devices of 2.8 um at minimum L. The sigma of I13
       falls to 5.4 %, and the worst corner at 3 sigma is 11.2 uA, within the 12 uA of
       the budget. Runs of the regulator at 10 mA over mismatch are not built yet.
     - The mismatch part of the mirror run (doc/pass_device.md); the single-device
       case reruns with ``tclsh bin/mirror_run --netlist
       tests/cases/pass_single_m14.spice --jobs 4``. The quiescent_current and
       dropout_accuracy rows carry the mismatch runs as open items.
   * - S3. The fast input ramp can start the bias core when the start-up leg can't
     - A ramp of 10 us pulls the PMOS gate line through its capacitance and starts the
       core, while a 10 ms ramp lets leakage hold the line at vin and the core at zero.
     - medium
     - Not built yet. A start-up run with a 10 ms ramp on every corner, outside the
       short sign-off form, with the same 1 % limit; any failure is listed as a miss.
     - The start_up rows, whose open items carry the slow-ramp run.
