# ============================================================================
# centroid.test                Known-answer tests of the bank1 centroid script
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts centroid.tcl]

proc fixed {worst} {
    dict map {kind ppm} $worst {format %.2f $ppm}
}

proc equal_figures {} {
    set figures [dict create]
    foreach {name net} $centroid::capacitors {
        dict set figures ${name}_ff [dict get {cs1 1000.0 ct 350.0 cf1 2500.0} [lindex [split $name _] 0]]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# read_figures
# ----------------------------------------------------------------------------

test read_figures-1.1 {figures among the other lines of a bench log} -body {
    set figures [centroid::read_figures [file join $cases centroid_run.log]]
    list [dict size $figures] [dict get $figures cs1_pa_ff] [dict get $figures cf1_yb_ff]
} -result {12 1.000100000e+03 2.500000000e+03}

test read_figures-2.1 {missing log} -body {
    centroid::read_figures [file join $cases no_such_run.log]
} -returnCodes error -match glob -result {*does not exist}

# ----------------------------------------------------------------------------
# read_units
# ----------------------------------------------------------------------------

test read_units-1.1 {units of each top plate, centres in um} -body {
    set units [centroid::read_units [file join $cases centroid_units.ext]]
    list [dict size $units] [llength [dict get $units csp_ta]] [dict get $units csp_ta] \
        [dict get $units VSS]
} -result {13 2 {{-10.0 10.0} {10.0 -10.0}} {{0.0 20.0} {0.0 -20.0}}}

test read_units-2.1 {missing extraction} -body {
    centroid::read_units [file join $cases no_such_units.ext]
} -returnCodes error -match glob -result {*does not exist}

test read_units-2.2 {garbled coordinate} -body {
    centroid::read_units [file join $cases centroid_garbled.ext]
} -returnCodes error -match glob -result {*:10: cannot read the capacitor*}

test read_units-2.3 {no scale line} -body {
    centroid::read_units [file join $cases centroid_noscale.ext]
} -returnCodes error -match glob -result {*:7: device before the scale line}

test read_units-2.4 {no capacitor at all} -body {
    centroid::read_units [file join $cases centroid_run.log]
} -returnCodes error -match glob -result {*holds no cap_cmim}

# ----------------------------------------------------------------------------
# mismatch
# ----------------------------------------------------------------------------

test mismatch-1.1 {common centroids leave only the simulated 100 ppm} -body {
    fixed [centroid::mismatch [centroid::read_figures [file join $cases centroid_run.log]] \
        [centroid::read_units [file join $cases centroid_units.ext]]]
} -result {cs1 100.00 ct 0.00}

test mismatch-1.2 {Cs1 of bank A 10 um above bank B's, 1 % over 40 um} -body {
    fixed [centroid::mismatch [equal_figures] \
        [centroid::read_units [file join $cases centroid_swapped.ext]]]
} -result [list cs1 [format %.2f [expr {(1.0025 / 0.9975 - 1) * 1e6}]] ct 0.00]

test mismatch-2.1 {a capacitor that the bench did not print} -body {
    centroid::mismatch [dict remove [equal_figures] ct_nb_ff] \
        [centroid::read_units [file join $cases centroid_units.ext]]
} -returnCodes error -match glob -result {*printed no ct_nb_ff}

test mismatch-2.2 {a capacitor with no units} -body {
    centroid::mismatch [equal_figures] \
        [dict remove [centroid::read_units [file join $cases centroid_units.ext]] cfy_ob]
} -returnCodes error -match glob -result {*top plate on cfy_ob}

cleanupTests
