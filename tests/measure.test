# ============================================================================
# measure.test                 Known-answer tests of the measurement library
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts measure.tcl]

# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

proc fs4_sine {amplitude phase size} {
    set samples {}
    for {set n 0} {$n < $size} {incr n} {
        lappend samples [expr {$amplitude * cos(acos(-1.0) / 2.0 * $n + $phase)}]
    }
    return $samples
}

# Ideal loop of the modulator from rest, driven by an fs/4 sine
proc ideal_bits {amplitude phase size} {
    set k1 0.4
    set k2 0.25
    set input [fs4_sine $amplitude $phase $size]
    set y1 {0.0 0.0}
    set y2 {0.0 0.0}
    set v  {1 1}
    set u  {0.0 0.0}
    for {set n 0} {$n < $size} {incr n} {
        set next_y1 [expr {-[lindex $y1 end-1] + $k1 * ([lindex $u end-1] - [lindex $v end])}]
        set next_y2 [expr {-[lindex $y2 end-1] - $k2 / $k1 * [lindex $y1 end] + $k2 * [lindex $v end-1]}]
        lappend y1 $next_y1
        lappend y2 $next_y2
        lappend v [expr {$next_y2 >= 0 ? 1 : -1}]
        lappend u [lindex $input $n]
    }
    return [lrange $v 2 end]
}

proc fixed {value} {
    format %.6f $value
}

# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------

test read_wrdata-1.1 {time column and two value columns of an ngspice record} -body {
    lassign [measure::read_wrdata [file join $cases wrdata_ramp.txt]] times columns
    list [llength $times] [llength $columns] [lindex $times 0] [lindex $times end] \
        [lindex $columns 0 end] [lindex $columns 1 end]
} -result {62 2 0.0 2e-9 1.0 0.1}

test read_wrdata-1.2 {columns keep their order} -body {
    lassign [measure::read_wrdata [file join $cases wrdata_ramp.txt]] times columns
    list [lindex $columns 0 33] [lindex $columns 1 33]
} -result {1.0 0.5}

test read_wrdata-2.1 {missing file} -body {
    measure::read_wrdata [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*does not exist}

test read_wrdata-2.2 {empty file} -body {
    measure::read_wrdata [file join $cases wrdata_empty.txt]
} -returnCodes error -match glob -result {*holds no data}

test read_wrdata-2.3 {garbled number} -body {
    measure::read_wrdata [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*:5: '1.6O000000e-03' is not a number}

test read_wrdata-2.4 {truncated line} -body {
    measure::read_wrdata [file join $cases wrdata_ragged.txt]
} -returnCodes error -match glob -result {*:4: expected 4 fields, found 3}

test read_wrdata-2.5 {time running backwards} -body {
    measure::read_wrdata [file join $cases wrdata_backwards.txt]
} -returnCodes error -match glob -result {*:4: time runs backwards}

test read_wrdata-2.6 {time columns that disagree} -body {
    measure::read_wrdata [file join $cases wrdata_time_mismatch.txt]
} -returnCodes error -match glob -result {*:5: time columns disagree}

# ----------------------------------------------------------------------------
# sample
# ----------------------------------------------------------------------------

lassign [measure::read_wrdata [file join $cases wrdata_ramp.txt]] ramp_times ramp_columns
lassign $ramp_columns rising falling

test sample-1.1 {rising and falling ramps between record points} -body {
    list [lmap v [measure::sample $ramp_times $rising  {0.3e-9 0.75e-9 1.7e-9}] {fixed $v}] \
         [lmap v [measure::sample $ramp_times $falling {0.5e-9 1.25e-9}] {fixed $v}]
} -result {{0.300000 0.750000 1.000000} {0.700000 0.400000}}

test sample-1.2 {record ends} -body {
    lmap v [measure::sample $ramp_times $falling {0 2e-9}] {fixed $v}
} -result {0.900000 0.100000}

test sample-2.1 {time before the record} -body {
    measure::sample $ramp_times $rising {-1e-12}
} -returnCodes error -match glob -result {*outside the record*}

test sample-2.2 {time after the record} -body {
    measure::sample $ramp_times $rising {1e-9 2.001e-9}
} -returnCodes error -match glob -result {*outside the record*}

test sample-2.3 {lists of different length} -body {
    measure::sample {0 1 2} {0 1} {0.5}
} -returnCodes error -match glob -result {*equal, non-empty*}

# ----------------------------------------------------------------------------
# bits
# ----------------------------------------------------------------------------

test bits-1.1 {signs about the threshold} -body {
    measure::bits {0.10 0.90 0.59 0.61 1.20 0.00} 0.6
} -result {-1 1 -1 1 1 -1}

# ----------------------------------------------------------------------------
# tone_fs4
# ----------------------------------------------------------------------------

test tone_fs4-1.1 {half-scale sine, cosine phase} -body {
    fixed [measure::tone_fs4 [fs4_sine 0.5 0.0 256]]
} -result 0.500000

test tone_fs4-1.2 {half-scale sine, phase 1 rad} -body {
    fixed [measure::tone_fs4 [fs4_sine 0.5 1.0 256]]
} -result 0.500000

test tone_fs4-1.3 {quarter-scale sine reads 0.25, not 0.5} -body {
    fixed [measure::tone_fs4 [fs4_sine 0.25 2.2 256]]
} -result 0.250000

test tone_fs4-1.4 {sign of the sequence does not matter} -body {
    fixed [measure::tone_fs4 [lmap x [fs4_sine 0.5 0.4 256] {expr {-$x}}]]
} -result 0.500000

test tone_fs4-1.5 {dc sequence reads zero} -body {
    expr {[measure::tone_fs4 [lrepeat 256 1]] < 1e-9}
} -result 1

test tone_fs4-1.6 {fs/2 sequence reads zero} -body {
    set samples {}
    for {set n 0} {$n < 256} {incr n} {
        lappend samples [expr {$n % 2 ? -1 : 1}]
    }
    expr {[measure::tone_fs4 $samples] < 1e-9}
} -result 1

test tone_fs4-1.7 {square wave +, +, -, - carries sqrt(2) at fs/4} -body {
    fixed [measure::tone_fs4 [concat {*}[lrepeat 64 {1 1 -1 -1}]]]
} -result [fixed [expr {sqrt(2.0)}]]

test tone_fs4-1.8 {ideal loop bitstream at 0.495 of full scale, two phases} -body {
    set errors {}
    foreach phase {0.0 2.0} {
        set bits [lrange [ideal_bits 0.495 $phase 320] 64 end]
        lappend errors [expr {[measure::error_db [measure::tone_fs4 $bits] 0.495] < 0.05}]
    }
    set errors
} -result {1 1}

test tone_fs4-2.1 {odd length} -body {
    measure::tone_fs4 [lrepeat 255 1]
} -returnCodes error -match glob -result {*even number*}

test tone_fs4-2.2 {too short} -body {
    measure::tone_fs4 {1 -1}
} -returnCodes error -match glob -result {*even number*}

# ----------------------------------------------------------------------------
# error_db
# ----------------------------------------------------------------------------

test error_db-1.1 {factor of two either way} -body {
    list [fixed [measure::error_db 0.5 0.25]] [fixed [measure::error_db 0.25 0.5]]
} -result {6.020600 6.020600}

test error_db-1.2 {1 dB and none} -body {
    list [fixed [measure::error_db [expr {0.495 * pow(10, 1 / 20.0)}] 0.495]] \
         [fixed [measure::error_db 0.495 0.495]]
} -result {1.000000 0.000000}

test error_db-2.1 {zero measured} -body {
    measure::error_db 0 0.495
} -returnCodes error -match glob -result {*positive*}

test error_db-2.2 {negative applied} -body {
    measure::error_db 0.495 -0.495
} -returnCodes error -match glob -result {*positive*}

# ----------------------------------------------------------------------------
# headroom
# ----------------------------------------------------------------------------

test headroom-1.1 {high side worst, worst node last} -body {
    fixed [measure::headroom 1.2 {0.40 0.35} {0.80 0.90}]
} -result 0.300000

test headroom-1.2 {high side worst, worst node first} -body {
    fixed [measure::headroom 1.2 {0.35 0.40} {0.90 0.80}]
} -result 0.300000

test headroom-1.3 {low side worst, worst node first} -body {
    fixed [measure::headroom 1.2 {0.20 0.45} {0.80 0.70}]
} -result 0.200000

test headroom-1.4 {low side worst, worst node last} -body {
    fixed [measure::headroom 1.2 {0.45 0.20} {0.70 0.80}]
} -result 0.200000

test headroom-1.5 {supply sets the high side} -body {
    fixed [measure::headroom 1.14 {0.5} {0.9}]
} -result 0.240000

test headroom-2.1 {lists of different length} -body {
    measure::headroom 1.2 {0.4 0.4} {0.8}
} -returnCodes error -match glob -result {*equal, non-empty*}

test headroom-2.2 {empty lists} -body {
    measure::headroom 1.2 {} {}
} -returnCodes error -match glob -result {*equal, non-empty*}

# ----------------------------------------------------------------------------
# average
# ----------------------------------------------------------------------------

test average-1.1 {ramp then flat, whole record} -body {
    fixed [measure::average $ramp_times $rising 0 2e-9]
} -result 0.750000

test average-1.2 {ramp alone, then flat alone} -body {
    list [fixed [measure::average $ramp_times $rising 0 1e-9]] \
         [fixed [measure::average $ramp_times $rising 1e-9 2e-9]]
} -result {0.500000 1.000000}

test average-1.3 {window ends between record points} -body {
    fixed [measure::average $ramp_times $rising 0.5e-9 1.5e-9]
} -result 0.875000

test average-1.4 {falling ramp} -body {
    fixed [measure::average $ramp_times $falling 0.5e-9 2e-9]
} -result 0.400000

test average-2.1 {window reversed} -body {
    measure::average $ramp_times $rising 1e-9 0.5e-9
} -returnCodes error -match glob -result {*FROM before TO*}

test average-2.2 {window past the record} -body {
    measure::average $ramp_times $rising 1e-9 3e-9
} -returnCodes error -match glob -result {*outside the record*}

# ----------------------------------------------------------------------------
# psp_devices
# ----------------------------------------------------------------------------

test psp_devices-1.1 {devices counted through two levels, m and ng do not multiply} -body {
    measure::psp_devices [list [file join $cases netlist_hierarchy.spice]] top
} -result 9

test psp_devices-1.2 {a lower level alone} -body {
    measure::psp_devices [list [file join $cases netlist_hierarchy.spice]] pair
} -result 4

test psp_devices-1.3 {a kit device used directly} -body {
    measure::psp_devices [list [file join $cases netlist_hierarchy.spice]] inv
} -result 2

test psp_devices-2.1 {an undefined top fails} -body {
    measure::psp_devices [list [file join $cases netlist_hierarchy.spice]] nokit_top
} -returnCodes error -match glob -result {*not defined*}

test psp_devices-2.2 {a missing file fails} -body {
    measure::psp_devices [list [file join $cases no_such_netlist.spice]] top
} -returnCodes error -match glob -result {*does not exist*}

test psp_devices-2.3 {a subcircuit without .ends fails} -body {
    measure::psp_devices [list [file join $cases netlist_unterminated.spice]] inv
} -returnCodes error -match glob -result {*no .ends*}

test psp_devices-2.4 {a subcircuit that instantiates itself fails} -body {
    measure::psp_devices [list [file join $cases netlist_recursive.spice]] loop
} -returnCodes error -match glob -result {*instantiates itself*}

# ----------------------------------------------------------------------------
# transient_iterations
# ----------------------------------------------------------------------------

test transient_iterations-1.1 {the transient count, not the total} -body {
    measure::transient_iterations "Total iterations = 20461\nTransient iterations = 20442\nTransient timepoints = 4100\n"
} -result 20442

test transient_iterations-2.1 {a log without the line fails} -body {
    measure::transient_iterations "Total iterations = 20461\n"
} -returnCodes error -match glob -result {*found 0*}

test transient_iterations-2.2 {two runs in one log fail} -body {
    measure::transient_iterations "Transient iterations = 10\nTransient iterations = 12\n"
} -returnCodes error -match glob -result {*found 2*}

test transient_iterations-2.3 {a zero count fails} -body {
    measure::transient_iterations "Transient iterations = 0\n"
} -returnCodes error -match glob -result {*0 transient*}

# ----------------------------------------------------------------------------
# triangle_power
# ----------------------------------------------------------------------------

proc square_fs4 {shift} {
    set bits {}
    for {set k 0} {$k < 128} {incr k} {
        lappend bits [expr {(($k + $shift) % 4) < 2 ? 1 : -1}]
    }
    return $bits
}

test triangle_power-1.1 {the +,+,-,- pattern gives 2 x 2080^2 at any start} -body {
    list [measure::triangle_power [square_fs4 0]] [measure::triangle_power [square_fs4 1]] \
        [measure::triangle_power [square_fs4 3]]
} -result {8652800 8652800 8652800}

test triangle_power-1.2 {a constant input is rejected completely} -body {
    measure::triangle_power [lrepeat 128 1]
} -result 0

test triangle_power-1.3 {the ideal loop at -6.1 dBFS lies within 0.2 dB of (2080 x 0.495)^2} -body {
    set power [measure::triangle_power [lrange [ideal_bits 0.495 0.4 300] 100 227]]
    expr {abs(10.0 * log10($power / pow(2080 * 0.495, 2))) < 0.2}
} -result 1

test triangle_power-2.1 {127 bits fail} -body {
    measure::triangle_power [lrepeat 127 1]
} -returnCodes error -match glob -result {*needs 128 bits*}

test triangle_power-2.2 {a bit that is not +1 or -1 fails} -body {
    measure::triangle_power [lreplace [lrepeat 128 1] 5 5 0]
} -returnCodes error -match glob -result {*bit 5 is 0*}

# ----------------------------------------------------------------------------
# falling_edges
# ----------------------------------------------------------------------------

test falling_edges-1.1 {falling crossings only, interpolated, after the start} -body {
    set times  {0 1 2 3 4 5 6 7 8}
    set values {0 1 1 0 0 1 1 0.5 0}
    lmap time [measure::falling_edges $times $values 0.25 0.5] {format %.2f $time}
} -result {2.75 7.50}

test falling_edges-1.2 {the start time drops earlier edges} -body {
    measure::falling_edges {0 1 2 3 4 5 6 7 8} {0 1 1 0 0 1 1 0.5 0} 0.25 3.0
} -result 7.5

test falling_edges-2.1 {unequal lists fail} -body {
    measure::falling_edges {0 1 2} {0 1} 0.5 0
} -returnCodes error -match glob -result {*equal time and value lists*}

cleanupTests
