# Cc, from vout (bottom plate) to x1 (top plate)
proc draw_ldo_cc_sky130 {} {
    global param
    draw_mim_array $param(cc_unit_w) $param(cc_unit_l) $param(cc_units)
}
