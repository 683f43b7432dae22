source [file join [file dirname [info script]] common.tcl]

# THE NOISE BENCH'S PARTS
# Each device's integrated output noise, and the input pair's share of it.

set cases [file join $root tests cases noise]
proc text_of {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}
set sky130 [list [sizer::kit::get sky130 nfet] [sizer::kit::get sky130 pfet]]
set ihp [list [sizer::kit::get ihp nfet] [sizer::kit::get ihp pfet]]

test noise-parts-sky130 {each SKY130 device is the root-sum-square of its generators} -body {
    set parts [sizer::noise::parts [text_of [file join $cases parts_sky130.txt]] $sky130]
    lmap path [lsort [dict keys $parts]] {format "%s %.3g" [lindex [split $path .] 3] [dict get $parts $path]}
} -result {{xm1 5e-06} {xm2 1.2e-05} {xm3_1 9e-06}}

test noise-parts-ihp {an SG13G2 device is its generators, not the total OSDI prints} -body {
    set parts [sizer::noise::parts [text_of [file join $cases parts_ihp.txt]] $ihp]
    lmap path [lsort [dict keys $parts]] {format "%s %.3g" [lindex [split $path .] 3] [dict get $parts $path]}
} -result {{xm11_1 7e-06} {xm1_1 1e-05} {xm2_1 5e-06}}

# 5 uV and 12 uV give 13 uV; M3 is left out
test noise-share-pair {the pair's share takes M1 and M2 alone} -body {
    set parts [sizer::noise::parts [text_of [file join $cases parts_sky130.txt]] $sky130]
    format %.3g [sizer::noise::share $parts [sizer::noise::pair_patterns]]
} -result 1.3e-05

test noise-share-ihp {the pair's units on SG13G2, M11 left out} -body {
    set parts [sizer::noise::parts [text_of [file join $cases parts_ihp.txt]] $ihp]
    format %.4g [sizer::noise::share $parts [sizer::noise::pair_patterns]]
} -result 1.118e-05

test noise-share-none {no device of the pattern fails} -body {
    set parts [sizer::noise::parts [text_of [file join $cases parts_sky130.txt]] $sky130]
    sizer::noise::share $parts {*xm99*}
} -returnCodes error -match glob -result "no device of the noise parts*"

test noise-parts-garbled {an onoise line without a value fails} -body {
    sizer::noise::parts "onoise_total.m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8.id =" $sky130
} -returnCodes error -match glob -result "noise parts line 1 does not read*"

test noise-parts-word {a word for a value fails} -body {
    sizer::noise::parts "onoise_total.m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8.id = lots" $sky130
} -returnCodes error -match glob -result "*is not a noise voltage: lots"

test noise-parts-wrong-kit {parts of another kit name no device} -body {
    sizer::noise::parts [text_of [file join $cases parts_ihp.txt]] $sky130
} -returnCodes error -match glob -result "the noise parts name no device*"

test noise-generators {the thermal generators alone, on both kits} -body {
    set a [sizer::noise::generators [text_of [file join $cases parts_sky130.txt]] $sky130 {id idid}]
    set b [sizer::noise::generators [text_of [file join $cases parts_ihp.txt]] $ihp {id idid}]
    list [lmap v [dict values $a] {format %.3g $v}] [lmap v [dict values $b] {format %.3g $v}]
} -result {{3e-06 9e-06} {8e-06 5e-06 7e-06}}

test noise-generators-none {no generator of the names fails} -body {
    sizer::noise::generators [text_of [file join $cases parts_sky130.txt]] $sky130 {shot}
} -returnCodes error -match glob -result "the noise parts hold no generator shot"

test noise-bin-missing {the post script fails on a folder without its file} -body {
    exec tclsh [file join $root bin noise] [scratch noise_empty]
} -returnCodes error -match glob -result "noise: no noise parts*"

cleanupTests
