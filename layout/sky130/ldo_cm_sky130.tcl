# Cm, the nested Miller capacitor, from vout (bottom plate) to the MP gate (top plate)
proc draw_ldo_cm_sky130 {} {
    global param
    draw_mim_array $param(cm_unit_w) $param(cm_unit_l) $param(cm_units)
}
