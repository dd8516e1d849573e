# ============================================================================
# resonator.test               Known-answer tests of the resonator fit
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ----------------------------------------------------------------------------
# Synthetic resonator
# ----------------------------------------------------------------------------

set bank_a [dict create feedback {1.004 0.997} previous -0.010 input 0.401 \
    slope -1.2e-10 square 0.0 dac -0.399 offset {2.0e-4 -1.5e-4}]
set bank_b [dict create feedback {0.995 1.006} previous -0.008 input 0.398 \
    slope -1.0e-10 square 0.0 dac -0.402 offset {-3.0e-4 0.5e-4}]

# Records {y x r d s} of a resonator that follows the fitted equation
# exactly from period FIRST on, with pseudo-random inputs, slopes and bits
proc synthetic {bank_a bank_b count input_delay bit_delay first} {
    expr {srand(5)}
    set records {}
    for {set n 0} {$n < $count} {incr n} {
        set input [expr {0.4 * rand() - 0.2}]
        set slope [expr {1.6e8 * rand() - 0.8e8}]
        set dac   [expr {rand() < 0.5 ? 0.4 : -0.4}]
        set state [expr {1 - ($n / 2) % 2}]
        if {$n < $first} {
            set y [expr {0.2 * rand() - 0.1}]
        } else {
            set bank [expr {$n % 2 ? $bank_b : $bank_a}]
            set before   [lindex $records [expr {$n - 2}] 0]
            set previous [lindex $records [expr {$n - 1}] 0]
            lassign [lindex $records [expr {$n - $input_delay}]] - x r
            set d [lindex $records [expr {$n - $bit_delay}] 3]
            set y [expr {-[lindex [dict get $bank feedback] $state] * $before
                + [dict get $bank previous] * $previous + [dict get $bank input] * $x
                + [dict get $bank slope] * $r + [dict get $bank square] * $x * $x * $r
                + [dict get $bank dac] * $d
                + [lindex [dict get $bank offset] $state]}]
        }
        lappend records [list $y $input $slope $dac $state]
    }
    return $records
}

# 1 for each coefficient of BANK within 1 ppm of EXPECTED, else 0, in the
# order previous, input, slope, dac, offset and feedback at states 0 and 1
proc recovered {fit bank expected} {
    set coefficients [dict get $fit $bank]
    set result {}
    foreach key {previous input slope dac} {
        set value  [dict get $coefficients $key]
        set target [dict get $expected $key]
        lappend result [expr {$target == 0.0 ? $value == 0.0 : [near $value $target 1e-6]}]
    }
    foreach key {offset feedback} {
        foreach value [dict get $coefficients $key] target [dict get $expected $key] {
            lappend result [near $value $target 1e-6]
        }
    }
    return $result
}

# Exchange state of every period of BANK (0 for A, 1 for B) set to STATE,
# and to the other state at the periods in OTHER
proc restate {records bank state other} {
    set n 0
    set result {}
    foreach record $records {
        if {$n % 2 == $bank} {
            lset record 4 [expr {$n in $other ? 1 - $state : $state}]
        }
        lappend result $record
        incr n
    }
    return $result
}

# ----------------------------------------------------------------------------
# spice_number
# ----------------------------------------------------------------------------

test spice_number-1.1 {scale suffixes, m as milli and meg as mega} -body {
    lmap text {25.77u 1meg 3M 40f 2.5 1e-3k 7pF} {format %.6g [measure::spice_number $text]}
} -result {2.577e-05 1e+06 0.003 4e-14 2.5 1 7e-12}

test spice_number-2.1 {garbled number} -body {
    measure::spice_number 2..5u
} -returnCodes error -match glob -result {*'2..5u' is not a SPICE number}

# ----------------------------------------------------------------------------
# mim_capacitance
# ----------------------------------------------------------------------------

set netlist [file join $cases mim_bank.spice]

test mim_capacitance-1.1 {area and perimeter terms} -body {
    format %.6g [measure::mim_capacitance $netlist pair XC1]
} -result 3.024e-13

test mim_capacitance-1.2 {continued line, m and lower-case names} -body {
    format %.6g [measure::mim_capacitance $netlist PAIR xc2]
} -result 7.66e-14

test mim_capacitance-1.3 {the same name in another subcircuit} -body {
    format %.6g [measure::mim_capacitance $netlist other XC1]
} -result 1.66e-15

test mim_capacitance-1.4 {a capacitor drawn as a bus of units, beside a longer name} -body {
    format %.6g [measure::mim_capacitance $netlist pair XC5]
} -result 1.149e-13

test mim_capacitance-2.1 {a resistor is not a capacitor} -body {
    measure::mim_capacitance $netlist pair XR1
} -returnCodes error -match glob -result {*not a cap_cmim}

test mim_capacitance-2.2 {missing width} -body {
    measure::mim_capacitance $netlist pair XC3
} -returnCodes error -match glob -result {*has no w}

test mim_capacitance-2.3 {garbled width} -body {
    measure::mim_capacitance $netlist pair XC4
} -returnCodes error -match glob -result {*not a SPICE number}

test mim_capacitance-2.4 {missing instance} -body {
    measure::mim_capacitance $netlist pair XC9
} -returnCodes error -match glob -result {*holds no instance XC9}

test mim_capacitance-2.5 {missing subcircuit} -body {
    measure::mim_capacitance $netlist bank1 XC1
} -returnCodes error -match glob -result {*bank1 is not defined*}

test mim_capacitance-2.6 {missing file} -body {
    measure::mim_capacitance [file join $cases no_such_netlist.spice] pair XC1
} -returnCodes error -match glob -result {*does not exist}

# ----------------------------------------------------------------------------
# least_squares
# ----------------------------------------------------------------------------

test least_squares-1.1 {exact solution with columns of very different scale} -body {
    set rows {}
    set values {}
    foreach x {0.1 -0.2 0.3 0.05 -0.15} r {3e7 -5e7 1e7 8e7 -2e7} {
        lappend rows [list $x $r 1.0]
        lappend values [expr {0.4 * $x - 2e-10 * $r + 0.01}]
    }
    lassign [measure::least_squares $rows $values] solution residuals
    list [near [lindex $solution 0] 0.4 1e-9] [near [lindex $solution 1] -2e-10 1e-9] \
        [near [lindex $solution 2] 0.01 1e-9] [expr {[measure::largest_magnitude $residuals] < 1e-15}]
} -result {1 1 1 1}

test least_squares-1.2 {residuals of a mean} -body {
    lassign [measure::least_squares {1 1 1 1} {1 2 3 6}] solution residuals
    list $solution $residuals
} -result {3.0 {-2.0 -1.0 0.0 3.0}}

test least_squares-2.1 {fewer equations than unknowns} -body {
    measure::least_squares {{1 2}} {1}
} -returnCodes error -match glob -result {*1 equations for 2 unknowns}

test least_squares-2.2 {a zero column} -body {
    measure::least_squares {{1 0} {2 0} {3 0}} {1 2 3}
} -returnCodes error -match glob -result {*column 1 is zero}

test least_squares-2.3 {dependent columns} -body {
    measure::least_squares {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {*column 1 depends*}

test least_squares-2.4 {rows of unequal length} -body {
    measure::least_squares {{1 2} {2} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {*rows of equal length}

# ----------------------------------------------------------------------------
# resonator_fit
# ----------------------------------------------------------------------------

set flat_a $bank_a
set flat_b $bank_b
dict set flat_a slope 0.0
dict set flat_b slope 0.0

set all   {1 1 1 1 1 1 1 1}
set r1    {2 1 2 1}
set r2    {1 2 2 0}

test resonator_fit-1.1 {R1's delays: each bank's coefficients come back} -body {
    set fit [measure::resonator_fit [synthetic $bank_a $bank_b 34 2 1 2] {*}$r1]
    list [recovered $fit A $bank_a] [recovered $fit B $bank_b]
} -result [list $all $all]

test resonator_fit-1.2 {R2's delays without a slope term} -body {
    set fit [measure::resonator_fit [synthetic $flat_a $flat_b 30 1 2 2] {*}$r2]
    list [recovered $fit A $flat_a] [recovered $fit B $flat_b]
} -result [list $all $all]

test resonator_fit-1.3 {banks swapped in the data give swapped coefficients} -body {
    set fit [measure::resonator_fit [synthetic $bank_b $bank_a 34 2 1 2] {*}$r1]
    list [recovered $fit A $bank_a] [recovered $fit B $bank_b] \
        [recovered $fit A $bank_b] [recovered $fit B $bank_a]
} -result [list [lrepeat 8 0] [lrepeat 8 0] $all $all]

test resonator_fit-1.4 {exact records leave no residual, and the equations are counted} -body {
    set fit [measure::resonator_fit [synthetic $bank_a $bank_b 34 2 1 2] {*}$r1]
    list [expr {[dict get $fit A residual] < 1e-12}] [expr {[dict get $fit B rms] < 1e-12}] \
        [dict get $fit A equations] [dict get $fit B equations]
} -result {1 1 16 16}

test resonator_fit-1.5 {a disturbed output shows as the residual of its bank only, either bank} -body {
    set result {}
    foreach period {33 32} {
        set records [synthetic $bank_a $bank_b 34 2 1 2]
        lset records $period 0 [expr {[lindex $records $period 0] - 5e-4}]
        set fit [measure::resonator_fit $records {*}$r1]
        foreach bank {A B} {
            lappend result [expr {[dict get $fit $bank residual] > 1e-4}] \
                [expr {[dict get $fit $bank rms] > 1e-5}]
        }
    }
    set result
} -result {0 0 1 1 1 1 0 0}

test resonator_fit-1.6 {a factor of two on the input shows} -body {
    set doubled $bank_a
    dict set doubled input 0.802
    set fit [measure::resonator_fit [synthetic $doubled $bank_b 34 2 1 2] {*}$r1]
    list [recovered $fit A $bank_a] [format %.4f [dict get $fit A input]]
} -result {{1 0 1 1 1 1 1 1} 0.8020}

test resonator_fit-1.7 {a DAC of the wrong sign shows} -body {
    set flipped $bank_b
    dict set flipped dac 0.402
    set fit [measure::resonator_fit [synthetic $bank_a $flipped 34 2 1 2] {*}$r1]
    list [recovered $fit A $bank_a] [recovered $fit B $bank_b] [format %.4f [dict get $fit B dac]]
} -result [list $all {1 1 1 0 1 1 1 1} 0.4020]

test resonator_fit-1.8 {exchange states swapped in the data swap feedback and offsets} -body {
    set records [synthetic $bank_a $bank_b 34 2 1 2]
    set swapped [lmap record $records {lreplace $record 4 4 [expr {1 - [lindex $record 4]}]}]
    set fit [measure::resonator_fit $swapped {*}$r1]
    list [lmap value [dict get $fit A feedback] {format %.4f $value}] \
        [lmap value [dict get $fit A offset] {format %.2e $value}] \
        [lmap value [dict get $fit B offset] {format %.2e $value}]
} -result {{0.9970 1.0040} {-1.50e-04 2.00e-04} {5.00e-05 -3.00e-04}}

test resonator_fit-1.9 {an input delay one period off leaves a residual} -body {
    set fit [measure::resonator_fit [synthetic $bank_a $bank_b 34 2 1 2] 1 1 2 1]
    list [expr {[dict get $fit A residual] > 1e-4}] [expr {[dict get $fit B residual] > 1e-4}]
} -result {1 1}

test resonator_fit-1.10 {without a slope term the slope reads zero} -body {
    set fit [measure::resonator_fit [synthetic $flat_a $flat_b 34 2 1 2] 2 1 2 0]
    list [dict get $fit A slope] [dict get $fit A equations]
} -result {0.0 16}

test resonator_fit-1.11 {a factor of two on one state's offset shows in that state only} -body {
    set result {}
    foreach state {0 1} {
        set offsets [dict get $bank_b offset]
        lset offsets $state [expr {2.0 * [lindex $offsets $state]}]
        set doubled [dict replace $bank_b offset $offsets]
        set fit [measure::resonator_fit [synthetic $bank_a $doubled 34 2 1 2] {*}$r1]
        lappend result [recovered $fit B $bank_b]
    }
    set result
} -result {{1 1 1 1 0 1 1 1} {1 1 1 1 1 0 1 1}}

test resonator_fit-1.12 {an offset of the wrong sign shows, and the pole stays exact} -body {
    set flipped $bank_a
    dict set flipped offset {-2.0e-4 -1.5e-4}
    set fit [measure::resonator_fit [synthetic $flipped $bank_b 34 2 1 2] {*}$r1]
    list [recovered $fit A $bank_a] [lmap value [dict get $fit A offset] {format %.2e $value}]
} -result {{1 1 1 1 0 1 1 1} {-2.00e-04 -1.50e-04}}

test resonator_fit-1.13 {offsets that differ by state leave the feedback exact} -body {
    set split $bank_a
    dict set split offset {4.0e-3 -4.0e-3}
    set fit [measure::resonator_fit [synthetic $split $bank_b 34 2 1 2] {*}$r1]
    list [recovered $fit A $split] [expr {[dict get $fit A residual] < 1e-12}]
} -result [list $all 1]

test resonator_fit-1.14 {exchange states written as reals} -body {
    set records [synthetic $bank_a $bank_b 34 2 1 2]
    set reals [lmap record $records {lreplace $record 4 4 [format %.1f [lindex $record 4]]}]
    set fit [measure::resonator_fit $reals {*}$r1]
    list [recovered $fit A $bank_a] [recovered $fit B $bank_b]
} -result [list $all $all]

test resonator_fit-2.1 {a record with a missing field} -body {
    set records [synthetic $bank_a $bank_b 34 2 1 2]
    lset records 7 [lrange [lindex $records 7] 0 3]
    measure::resonator_fit $records {*}$r1
} -returnCodes error -match glob -result {*period 7 holds 4 fields, not 5}

test resonator_fit-2.2 {a garbled number} -body {
    set records [synthetic $bank_a $bank_b 34 2 1 2]
    lset records 9 1 0.1O3
    measure::resonator_fit $records {*}$r1
} -returnCodes error -match glob -result {*period 9: '0.1O3' is not a number}

test resonator_fit-2.3 {an exchange state other than 0 or 1} -body {
    set records [synthetic $bank_a $bank_b 34 2 1 2]
    lset records 4 4 2
    measure::resonator_fit $records {*}$r1
} -returnCodes error -match glob -result {*exchange state 2 is not 0 or 1}

test resonator_fit-2.4 {R1 with one equation short in bank A} -body {
    measure::resonator_fit [synthetic $bank_a $bank_b 32 2 1 2] {*}$r1
} -returnCodes error -match glob -result {*bank A has 15 equations for 8 unknowns, needs 16}

test resonator_fit-2.5 {an input that never moves cannot be told from the offsets} -body {
    set records [synthetic $bank_a $bank_b 34 2 1 2]
    for {set n 0} {$n < 34} {incr n} {
        lset records $n 1 0.1
    }
    measure::resonator_fit $records {*}$r1
} -returnCodes error -match glob -result {*bank A:*depends on the columns before it}

test resonator_fit-2.6 {equations that would reach before period 0} -body {
    measure::resonator_fit [synthetic $bank_a $bank_b 34 2 1 2] 3 1 2 1
} -returnCodes error -match glob -result {*equations cannot start at period 2}

test resonator_fit-2.7 {a slope flag other than 0 or 1} -body {
    measure::resonator_fit [synthetic $bank_a $bank_b 34 2 1 2] 2 1 2 yes
} -returnCodes error -match glob -result {*slope must be 0 or 1*}

test resonator_fit-2.8 {a slope term with slopes that are all zero} -body {
    set records [synthetic $flat_a $flat_b 34 2 1 2]
    set records [lmap record $records {lreplace $record 2 2 0.0}]
    measure::resonator_fit $records {*}$r1
} -returnCodes error -match glob -result {*bank A:*column 4 is zero}

test resonator_fit-2.9 {a delay that is not a positive integer} -body {
    measure::resonator_fit [synthetic $bank_a $bank_b 34 2 1 2] 2 one 2 1
} -returnCodes error -match glob -result {*bit_delay must be a positive integer*}

test resonator_fit-2.10 {no records} -body {
    measure::resonator_fit {} {*}$r1
} -returnCodes error -match glob -result {*bank A has 0 equations for 8 unknowns, needs 16}

test resonator_fit-2.11 {R2 with one equation short in bank B} -body {
    measure::resonator_fit [synthetic $flat_a $flat_b 29 1 2 2] {*}$r2
} -returnCodes error -match glob -result {*bank B has 13 equations for 7 unknowns, needs 14}

test resonator_fit-2.12 {too few equations in one exchange state of bank A} -body {
    set records [restate [synthetic $bank_a $bank_b 40 2 1 2] 0 1 {4 8 12}]
    measure::resonator_fit $records {*}$r1
} -returnCodes error -match glob -result {*bank A has 3 equations in exchange state 0, needs 4}

test resonator_fit-2.13 {too few equations in one exchange state of bank B} -body {
    set records [restate [synthetic $bank_a $bank_b 40 2 1 2] 1 0 {3 7 11}]
    measure::resonator_fit $records {*}$r1
} -returnCodes error -match glob -result {*bank B has 3 equations in exchange state 1, needs 4}

# ----------------------------------------------------------------------------
# resonator_fit with the square lag
# ----------------------------------------------------------------------------

set lag_a $bank_a
set lag_b $bank_b
dict set lag_a square -2.0e-10
dict set lag_b square -1.1e-10

set r1_lag {2 1 2 1 1}

proc squares {fit} {
    lmap bank {A B} {format %.4e [dict get $fit $bank square]}
}

test resonator_fit-3.1 {each bank's square lag and gains come back} -body {
    set fit [measure::resonator_fit [synthetic $lag_a $lag_b 38 2 1 2] {*}$r1_lag]
    list [recovered $fit A $lag_a] [recovered $fit B $lag_b] [squares $fit] \
        [format %.4f [measure::gain_mismatch_pct [dict get $fit A input] [dict get $fit B input]]] \
        [dict get $fit A equations] [dict get $fit B equations]
} -result [list $all $all {-2.0000e-10 -1.1000e-10} 0.7509 18 18]

test resonator_fit-3.2 {banks swapped in the data give swapped square lags} -body {
    set fit [measure::resonator_fit [synthetic $lag_b $lag_a 38 2 1 2] {*}$r1_lag]
    list [recovered $fit A $lag_b] [recovered $fit B $lag_a] [squares $fit]
} -result [list $all $all {-1.1000e-10 -2.0000e-10}]

test resonator_fit-3.3 {a square lag of the other sign, or twice as large, shows} -body {
    set other $lag_a
    dict set other square 2.0e-10
    set double $lag_b
    dict set double square -2.2e-10
    set fit [measure::resonator_fit [synthetic $other $double 38 2 1 2] {*}$r1_lag]
    list [recovered $fit A $lag_a] [squares $fit]
} -result [list $all {2.0000e-10 -2.2000e-10}]

test resonator_fit-3.4 {records without the term read a square lag near zero} -body {
    set fit [measure::resonator_fit [synthetic $bank_a $bank_b 38 2 1 2] {*}$r1_lag]
    list [recovered $fit A $bank_a] [recovered $fit B $bank_b] \
        [expr {abs([dict get $fit A square]) < 1e-17}] [expr {abs([dict get $fit B square]) < 1e-17}]
} -result [list $all $all 1 1]

test resonator_fit-3.5 {the square lag left out of the fit moves into each bank's gains} -body {
    set fit [measure::resonator_fit [synthetic $lag_a $lag_b 38 2 1 2] {*}$r1]
    list [lindex [recovered $fit A $lag_a] 1] [lindex [recovered $fit B $lag_b] 1] \
        [expr {[dict get $fit A rms] > 1e-6}] [expr {[dict get $fit B rms] > 1e-6}] \
        [dict get $fit A square] [dict get $fit B square]
} -result {0 0 1 1 0.0 0.0}

test resonator_fit-3.6 {R2's delays with the square lag and no slope term} -body {
    set flat_lag_a $flat_a
    set flat_lag_b $flat_b
    dict set flat_lag_a square 3.0e-10
    dict set flat_lag_b square -1.5e-10
    set fit [measure::resonator_fit [synthetic $flat_lag_a $flat_lag_b 34 1 2 2] 1 2 2 0 1]
    list [recovered $fit A $flat_a] [recovered $fit B $flat_b] [squares $fit]
} -result [list $all $all {3.0000e-10 -1.5000e-10}]

test resonator_fit-4.1 {R1 with the square lag and the equations of 34 periods} -body {
    measure::resonator_fit [synthetic $lag_a $lag_b 34 2 1 2] {*}$r1_lag
} -returnCodes error -match glob -result {*bank A has 16 equations for 9 unknowns, needs 18}

test resonator_fit-4.2 {R1 with the square lag and one equation short in bank B} -body {
    measure::resonator_fit [synthetic $lag_a $lag_b 37 2 1 2] {*}$r1_lag
} -returnCodes error -match glob -result {*bank B has 17 equations for 9 unknowns, needs 18}

test resonator_fit-4.3 {too few equations in one exchange state with the square lag} -body {
    set records [restate [synthetic $lag_a $lag_b 40 2 1 2] 1 0 {5 9 13}]
    measure::resonator_fit $records {*}$r1_lag
} -returnCodes error -match glob -result {*bank B has 3 equations in exchange state 1, needs 4}

test resonator_fit-4.4 {a square flag other than 0 or 1} -body {
    measure::resonator_fit [synthetic $lag_a $lag_b 38 2 1 2] 2 1 2 1 2
} -returnCodes error -match glob -result {*square must be 0 or 1 (got '2')}

test resonator_fit-4.5 {an input of one magnitude makes the square lag a copy of the slope} -body {
    set records [synthetic $lag_a $lag_b 38 2 1 2]
    set records [lmap record $records {
        lreplace $record 1 1 [expr {[lindex $record 1] < 0 ? -0.1 : 0.1}]
    }]
    measure::resonator_fit $records {*}$r1_lag
} -returnCodes error -match glob -result {*bank A: least_squares: column 5 depends on the columns before it}

test resonator_fit-4.6 {a record with a missing input} -body {
    set records [synthetic $lag_a $lag_b 38 2 1 2]
    lset records 11 [lreplace [lindex $records 11] 1 1]
    measure::resonator_fit $records {*}$r1_lag
} -returnCodes error -match glob -result {*period 11 holds 4 fields, not 5}

test resonator_fit-4.7 {a garbled input} -body {
    set records [synthetic $lag_a $lag_b 38 2 1 2]
    lset records 12 1 -0.O52
    measure::resonator_fit $records {*}$r1_lag
} -returnCodes error -match glob -result {*period 12: '-0.O52' is not a number}

test resonator_fit-4.8 {an empty input} -body {
    set records [synthetic $lag_a $lag_b 38 2 1 2]
    lset records 12 1 {}
    measure::resonator_fit $records {*}$r1_lag
} -returnCodes error -match glob -result {*period 12: '' is not a number}

# ----------------------------------------------------------------------------
# largest_magnitude
# ----------------------------------------------------------------------------

test largest_magnitude-1.1 {negative worst, first and last} -body {
    list [measure::largest_magnitude {-3e-4 1e-4 2e-4}] [measure::largest_magnitude {1e-4 2e-4 -3e-4}]
} -result {0.0003 0.0003}

test largest_magnitude-1.2 {positive worst, first and last} -body {
    list [measure::largest_magnitude {3e-4 -1e-4}] [measure::largest_magnitude {-1e-4 3e-4}]
} -result {0.0003 0.0003}

test largest_magnitude-2.1 {no values} -body {
    measure::largest_magnitude {}
} -returnCodes error -match glob -result {*at least one value}

test largest_magnitude-2.2 {a value that is not a number} -body {
    measure::largest_magnitude {1e-4 n/a}
} -returnCodes error -match glob -result {*'n/a' is not a number}

# ----------------------------------------------------------------------------
# pole_error_pct, gain_mismatch_pct, image_dbc
# ----------------------------------------------------------------------------

test pole_error_pct-1.1 {poles outside and inside the unit circle} -body {
    list [format %.4f [measure::pole_error_pct 1.01]] [format %.4f [measure::pole_error_pct 0.99]] \
        [format %.4f [measure::pole_error_pct 1.0]]
} -result {0.4988 0.5013 0.0000}

test pole_error_pct-2.1 {a coefficient that is not positive} -body {
    measure::pole_error_pct -1.0
} -returnCodes error -match glob -result {*positive coefficient*}

test pole_error_pct-2.2 {a coefficient that is not a number} -body {
    measure::pole_error_pct {}
} -returnCodes error -match glob -result {*positive coefficient*}

test gain_mismatch_pct-1.1 {larger gain first and last} -body {
    list [format %.4f [measure::gain_mismatch_pct 0.402 0.398]] \
        [format %.4f [measure::gain_mismatch_pct 0.398 0.402]]
} -result {1.0000 1.0000}

test gain_mismatch_pct-2.1 {a gain of the wrong sign} -body {
    measure::gain_mismatch_pct 0.4 -0.4
} -returnCodes error -match glob -result {*positive gains*}

set skew_5ps [expr {acos(-1.0) * 21e6 * 5e-12}]

test image_dbc-1.1 {ratio mismatch alone: 0.2% is -60 dBc} -body {
    format %.3f [measure::image_dbc 0.4004 0.4 0.3996 0.4 0.0 21e6 22]
} -result -60.000

test image_dbc-1.2 {a common error of both gains is suppressed by the loop} -body {
    format %.3f [measure::image_dbc 0.4004 0.4004 0.3996 0.3996 0.0 21e6 22]
} -result -82.000

test image_dbc-1.3 {a DAC mismatch alone counts as ratio and as common error} -body {
    format %.3f [measure::image_dbc 0.4 0.4004 0.4 0.3996 0.0 21e6 22]
} -result [format %.3f [expr {20.0 * log10(0.001 * (1.0 + 10.0 ** -1.1))}]]

test image_dbc-1.4 {skew alone, either sign: 5 ps at 21 MHz} -body {
    list [format %.3f [measure::image_dbc 0.4 0.4 0.4 0.4 5e-12 21e6 22]] \
        [format %.3f [measure::image_dbc 0.4 0.4 0.4 0.4 -5e-12 21e6 22]]
} -result [lrepeat 2 [format %.3f [expr {20.0 * log10($skew_5ps)}]]]

test image_dbc-1.5 {ratio mismatch and skew, banks in either order} -body {
    list [format %.3f [measure::image_dbc 0.4004 0.4 0.3996 0.4 5e-12 21e6 22]] \
        [format %.3f [measure::image_dbc 0.3996 0.4 0.4004 0.4 -5e-12 21e6 22]]
} -result [lrepeat 2 [format %.3f [expr {20.0 * log10(hypot(1e-3, $skew_5ps))}]]]

test image_dbc-1.6 {identical banks read the floor} -body {
    format %.1f [measure::image_dbc 0.4 0.4 0.4 0.4 0.0 21e6 22]
} -result -200.0

test image_dbc-2.1 {a gain that is not positive} -body {
    measure::image_dbc 0.4 0.4 0.0 0.4 1e-12 21e6 22
} -returnCodes error -match glob -result {*positive gains*}

test image_dbc-2.2 {a DAC gain of the wrong sign} -body {
    measure::image_dbc 0.4 -0.4 0.4 0.4 1e-12 21e6 22
} -returnCodes error -match glob -result {*positive gains*}

test image_dbc-2.3 {a skew that is not a number} -body {
    measure::image_dbc 0.4 0.4 0.4 0.4 nan 21e6 22
} -returnCodes error -match glob -result {*'nan' is not a number}

test image_dbc-2.4 {a missing argument} -body {
    measure::image_dbc 0.4 0.4 0.4 0.4 1e-12 21e6
} -returnCodes error -match glob -result {wrong # args*}

cleanupTests
