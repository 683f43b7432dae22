# PASS DEVICE AND SUBTRACTOR DIODE
set choice(mp_l)           0.13
set choice(mp_finger_w)    5.0
set choice(m14_stack)      2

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
set choice(m11_series)     4
set choice(min_intrinsic_gain) 25

# CURRENTS AT TT
set choice(ib1)            4e-6
set choice(branch)         2e-6
set choice(ib2)            2e-6
set choice(bias_core)      1e-6
set choice(bias_legs)      1e-6

# Every corner but tt takes the plan's worst bias spread until the bias block is
# simulated on its own.
set choice(bias_spread)    1.375

# GM/ID TARGETS
set choice(gmid_pair)      18
set choice(gmid_source)    8
set choice(gmid_cascode)   20
set choice(gmid_stage2)    12

# MARGINS AND BUDGETS
set choice(headroom_margin) 0.05
set choice(sink_margin)    1.3
set choice(i13_target)     10e-6
set choice(i13_budget)     12e-6
set choice(offset_budget)  6.5e-3
set choice(offset_systematic) 1.5e-3
set choice(offset_sigma)   1.65e-3
set choice(offset_pair)    1.0e-3
set choice(offset_loads)   1.3e-3
set choice(noise_pair)     20e-6
set choice(noise_loads)    20e-6
