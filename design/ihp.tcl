# PASS DEVICE AND SUBTRACTOR DIODE
set choice(mp_l)           0.13
set choice(mp_finger_w)    5.0
set choice(m14_stack)      2

# HELPER DIODE
# M14A, copies of the M14 stack beside it from s14a to the gate, fed from vin
# through M14C, a pbias-gated stack of load_series units: in triode at light load,
# where it adds its conductance to M14's (only the load over K there), and a cap of
# about one bias unit each at full load, which M13 sinks too. The sizer takes
# M14C's units from the quiescent budget at the heavy load (I13 at +3 sigma, less
# helper_reserve) and the copies, one and doubled up to m14a_most, from a short
# screen at the light load with both output capacitances at helper_corners, with
# M13:M12 (M12 one unit) and the counts of Cm and Cc held at the values below,
# the point of a study with single-unit M12 and M13; then M14C's units fall while
# the screen still holds. Neither is an axis of the compensation search.
set choice(m14a_most)      32  ;# more copies lower M14A's VSG at the cap current, which M14C needs as VSD at 10 mA
set choice(helper_reserve) 1e-6
set choice(helper_corners) {ff_hot ff_cold}
set choice(helper_ratio)   9
set choice(helper_cm)      10
set choice(helper_cc)      19

# MILLER CAPACITORS
# Cc (vout to x1) and Cm (the nested Miller capacitor, vout to the MP gate) are
# arrays of one MIM unit. The sizer screens candidates by AC runs: the M13:M12
# drawings whose sink holds, least ratio first; for each, the counts of Cm from the
# least up in steps, and for each Cm the least count of Cc, by bisection, whose loop
# gain holds the phase-margin and phase-clearance rows with the margins below at
# every corner and load of the phase-margin rows with the MIM low, and whose PSR at
# 10 kHz and 10 mA holds the psr_10k row with its margin with the MIM high and I13
# at +3 sigma. It draws the pair of least area, or, where none holds, the candidate
# whose PSR holds that is short of the margins by the least.
set choice(cc_unit_w)      25.0
set choice(cc_unit_l)      25.0
set choice(cm_unit_w)      25.0
set choice(cm_unit_l)      25.0
set choice(cc_least)       4
set choice(cc_most)        32
set choice(cm_least)       4
set choice(cm_most)        24
set choice(cm_step)        4
set choice(ratio_candidates) 4
set choice(stability_margin) 5   ;# degrees over the phase_margin row
set choice(clearance_margin) 5   ;# degrees over the phase_clearance row
set choice(psr_margin)     1     ;# dB under the psr_10k row

# UNIT TRANSISTOR
# One W and L for every error-amplifier device, NMOS and PMOS. The lv devices of
# this kit have a low intrinsic gain, so the unit takes 1 um rather than the
# shortest length that meets the gain.
set choice(unit_w)         1.0
set choice(unit_l)         1.0
# The input pair is a stack of two, so that its source sits low enough under the
# folding node at ff_hot, where the pair's VGS falls to about 0.1 V.
set choice(pair_series)    2
set choice(load_series)    4
# M11 is a stack too, so that its gate (x1) sits high enough for the NMOS cascode of
# stage 1 when stage 2 passes most of its current to M12 at full load.
set choice(m11_series)     6
set choice(m15_gate)       nbias ;# the stage-2 cascode on nbias holds the M11 drain near 0.5 V at ff_hot
set choice(min_intrinsic_gain) 25

# CURRENTS AT TT
set choice(ib1)            4e-6
set choice(branch)         2e-6
set choice(ib2)            3.5e-6 ;# M11 keeps x1 above the stage-1 cascode floor at 10 mA on ff_hot
set choice(bias_core)      1e-6
set choice(bias_legs)      1e-6

# BIAS BLOCK
# A resistorless beta multiplier: MBR is an nfet stack in triode, whose length the
# sizer sets for the reference current at tt. M3, M4, MB2 and MT mirror one unit
# stack of the block (MBP2 and MBN4), so each carries a whole number of the
# reference. The counts below are units in parallel (_m) and in series (_series).
set choice(bias_reference) 0.25e-6
set choice(MBP1_m)   1 ; set choice(MBP1_series)  4
set choice(MBP2_m)   1 ; set choice(MBP2_series)  4
set choice(MBN1_m)   4 ; set choice(MBN1_series)  2
set choice(MBN2_m)  32 ; set choice(MBN2_series)  2
set choice(MBR_m)    1
set choice(MBP5_m)   1 ; set choice(MBP5_series)  4
set choice(MBG1_m)   1 ; set choice(MBG1_series)  32
# MS1 is one unit, not a stack: in the running state it is off, and the inner nodes
# of a stack are held by leakage alone, so that gmin stepping failed on every deck and
# some decks at tt and ss_cold found no operating point (review rows B6 and B8).
set choice(MS1_m)    1 ; set choice(MS1_series)   1
set choice(MS2_m)    1 ; set choice(MS2_series)   4
set choice(MS3_m)    1 ; set choice(MS3_series)  16
set choice(MS4_m)    1 ; set choice(MS4_series)   2
set choice(MBP4_m)   1 ; set choice(MBP4_series)  4
set choice(MBN4_m)   1 ; set choice(MBN4_series)  4
set choice(MBP3_m)   1 ; set choice(MBP3_series)  4
# The nfet self-cascode MBC1 over MBC2 sets vcn. With 58 units in MBC2 the top units
# of M9 and M10 keep 3 mV to 8 mV on tt, ss_cold and ff_cold, at the cost of M7 and
# M8 on the hot corners.
set choice(MBC1_m)   1 ; set choice(MBC1_series)  8
set choice(MBC2_m)   1 ; set choice(MBC2_series) 58
set choice(MBN3_m)   1 ; set choice(MBN3_series)  4
# The pfet self-cascode MBC3 over MBC4 sets vcp and so the folding node. At 2 over
# 12 units vin less the folding node is about 0.17 V on ss_cold and 0.28 V on
# ff_hot. M3 keeps 6 mV on ss_hot, and the input pair on ff_hot is 19 mV short.
set choice(MBC3_m)   1 ; set choice(MBC3_series)  2
set choice(MBC4_m)   1 ; set choice(MBC4_series) 12

# GM/ID TARGETS
set choice(gmid_pair)      18
set choice(gmid_source)    8
set choice(gmid_cascode)   20
set choice(gmid_stage2)    8   ;# M11 one unit wide, so that x1 stays above the NMOS cascode's floor at 10 mA

# STAGES 2 AND 3
# M12 and M13 are single units. As stacks of four (review row T11), out2 carried
# M13's whole gate area while M12 carried about 0.1 uA at 0.5 mA, and that pole
# set the light-load phase near 1.3 MHz; single units moved it to about 2.5 MHz in
# a study. Stacks were drawn because the loop holds out2 at the VGS of M13 for I13
# (about 0.05 V at 0.5 mA on ff_hot with two units), where M11 in triode pulled x1
# up to 0.85 V; the stage-2 cascode M15 now holds M11's drain, and the sizer's
# headroom checks judge M11 and M15 at every corner.
set choice(m12_series)     1
# The M13:M12 ratio is taken by the compensation search above: PSR at 10 kHz and
# 10 mA is simulated at each candidate, in place of the stage-2 gain floor that
# stood in for it and would drive the ratio back up.

# Mismatch samples of the MP and M14 pair at tt, for the spread of I13
set choice(i13_samples)    200

# MARGINS AND BUDGETS
set choice(headroom_margin) 0.05
set choice(i13_target)     8.5e-6  ;# a larger K leaves the helper the quiescent budget's room (doc/stability_study.md, attempt 4 of the helper)
set choice(i13_budget)     12e-6
set choice(offset_budget)  6.5e-3
set choice(offset_systematic) 1.5e-3
set choice(offset_sigma)   1.65e-3
set choice(offset_pair)    1.0e-3
set choice(offset_loads)   1.3e-3
set choice(noise_pair)     20e-6
set choice(noise_loads)    20e-6
