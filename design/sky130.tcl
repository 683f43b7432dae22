# PASS DEVICE AND SUBTRACTOR DIODE
# MP is drawn as equal fingers at minimum L. Its width is set by the
# edge-of-saturation sweep (VSD = 0.2 V, 10 mA) on ss_cold and ss_hot, and ss_hot
# needs the larger width because its VDSsat reaches 0.2 V at a lower current density.
set choice(mp_l)           0.15
set choice(mp_finger_w)    5.0

# M14 is a series stack of equal devices at the same L as MP, so that it carries
# the same current as one narrow device with several times the gate area. The
# sizer sets their width; two keep the mismatch of I13 near 5 %.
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
# the point drawn before the helper; then M14C's units fall while the screen
# still holds. Neither is an axis of the compensation search.
set choice(m14a_most)      32  ;# more copies lower M14A's VSG at the cap current, which M14C needs as VSD at 10 mA
set choice(helper_reserve) 1e-6
set choice(helper_corners) {ff_cold ss_hot}
set choice(helper_ratio)   7
set choice(helper_cm)      12
set choice(helper_cc)      16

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
# One W and L for every error-amplifier device, NMOS and PMOS. The current sources
# and mirrors are stacks of units in series, because their offset and flicker noise
# referred to the input fall with length.
set choice(unit_w)         1.0
set choice(unit_l)         1.0
set choice(pair_series)    1
set choice(load_series)    4
# M11 is a stack too, so that its gate (x1) sits high enough for the NMOS cascode of
# stage 1 when stage 2 passes most of its current to M12 at full load.
set choice(m11_series)     4
set choice(m15_gate)       none  ;# out2 stays above 0.41 V here; the cascode costs light-load margin (doc/t11_headroom.md)
set choice(min_intrinsic_gain) 50

# CURRENTS AT TT
set choice(ib1)            4e-6
set choice(branch)         2e-6
set choice(ib2)            3e-6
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
set choice(MBG1_m)   1 ; set choice(MBG1_series)  33
set choice(MS1_m)    1 ; set choice(MS1_series)   8
set choice(MS2_m)    1 ; set choice(MS2_series)   4
set choice(MS3_m)    1 ; set choice(MS3_series)  16
set choice(MS4_m)    1 ; set choice(MS4_series)   2
set choice(MBP4_m)   1 ; set choice(MBP4_series)  4
set choice(MBN4_m)   1 ; set choice(MBN4_series)  4
set choice(MBP3_m)   1 ; set choice(MBP3_series)  4
set choice(MBC1_m)   1 ; set choice(MBC1_series)  8
set choice(MBC2_m)   1 ; set choice(MBC2_series) 60
set choice(MBN3_m)   1 ; set choice(MBN3_series)  4
set choice(MBC3_m)   1 ; set choice(MBC3_series)  3
set choice(MBC4_m)   1 ; set choice(MBC4_series) 19

# GM/ID TARGETS
set choice(gmid_pair)      20
set choice(gmid_source)    10
set choice(gmid_cascode)   12
set choice(gmid_stage2)    12

# STAGES 2 AND 3
# M12 and M13 are single units, not stacks. A stack of two lowers the mirror's
# mismatch, but M13 then loads out2 with more gate, and the least out2 pole at
# 0.5 mA fell from 1.08 MHz to 0.80 MHz.
set choice(m12_series)     1
# The M13:M12 ratio is taken by the compensation search above: PSR at 10 kHz and
# 10 mA is simulated at each candidate, in place of the stage-2 gain floor that
# stood in for it and would drive the ratio back up.

# Mismatch samples of the MP and M14 pair at tt, for the spread of I13
set choice(i13_samples)    200

# MARGINS AND BUDGETS
set choice(headroom_margin) 0.05
set choice(i13_target)     9.6e-6   ;# keeps the 3 sigma spread of the mirror run within i13_budget
set choice(i13_budget)     12e-6
set choice(offset_budget)  6.5e-3
set choice(offset_systematic) 1.5e-3
set choice(offset_sigma)   1.65e-3
set choice(offset_pair)    1.0e-3
set choice(offset_loads)   1.3e-3
set choice(noise_pair)     20e-6
set choice(noise_loads)    20e-6
