# PASS DEVICE AND SUBTRACTOR DIODE
# MP is drawn as equal fingers at minimum L. Its width is set by the
# edge-of-saturation sweep (VSD = 0.2 V, 10 mA) on ss_cold and ss_hot, and ss_hot
# needs the larger width because its VDSsat reaches 0.2 V at a lower current density.
set choice(mp_l)           0.15
set choice(mp_finger_w)    5.0
set choice(mp_fingers)     441

# M14 is a series stack of equal devices at the same L as MP, so that it carries
# the same current as one narrow device with several times the gate area.
set choice(m14_w)          2.8
set choice(m14_stack)      2        ;# the schematic draws this many devices

# MILLER CAPACITOR
set choice(cc_unit_w)      25.0
set choice(cc_unit_l)      25.0
set choice(cc_units)       8

# BUDGETS
# Bias, stage 1 and stage 2 at their worst corner; I13 comes on top.
set choice(iq_rest_worst)  16.5e-6
