# ============================================================================
# measure.tcl                  Waveform measurements for the IFDSM benches
# ============================================================================

package require Tcl 8.6

namespace eval measure {
    namespace export read_wrdata sample bits tone_fs4 error_db headroom average
    namespace export psp_devices transient_iterations triangle_power falling_edges

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# Reads a file written by ngspice's wrdata without vector names. Returns a
# list of two items: the time column and the list of value columns.
proc measure::read_wrdata {file} {
    variable number

    if {![file isfile $file]} {
        error "wrdata file $file does not exist"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set times {}
    set width 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$file:$line_number: '$field' is not a number"
            }
        }

        # Every vector brings its own copy of the time column
        set count [llength $fields]
        if {$width == 0} {
            if {$count < 2 || $count % 2} {
                error "$file:$line_number: expected time and value pairs, found $count fields"
            }
            set width $count
        } elseif {$count != $width} {
            error "$file:$line_number: expected $width fields, found $count"
        }

        set time [expr {double([lindex $fields 0])}]
        for {set i 2} {$i < $count} {incr i 2} {
            if {[expr {double([lindex $fields $i])}] != $time} {
                error "$file:$line_number: time columns disagree"
            }
        }
        if {[llength $times] && $time < [lindex $times end]} {
            error "$file:$line_number: time runs backwards"
        }
        lappend times $time
        for {set i 1} {$i < $count} {incr i 2} {
            lappend column($i) [expr {double([lindex $fields $i])}]
        }
    }

    if {![llength $times]} {
        error "wrdata file $file holds no data"
    }
    set columns {}
    for {set i 1} {$i < $width} {incr i 2} {
        lappend columns $column($i)
    }
    return [list $times $columns]
}

# Linear interpolation of VALUES at every time in AT
proc measure::sample {times values at} {
    set size [llength $times]
    if {$size == 0 || $size != [llength $values]} {
        error "sample needs equal, non-empty time and value lists"
    }
    set first [lindex $times 0]
    set last  [lindex $times end]

    set result {}
    foreach time $at {
        if {$time < $first || $time > $last} {
            error "sample time $time lies outside the record ($first to $last)"
        }

        # Last index whose time is at or before the sample time
        set low  0
        set high [expr {$size - 1}]
        while {$low < $high} {
            set middle [expr {($low + $high + 1) / 2}]
            if {[lindex $times $middle] <= $time} {
                set low $middle
            } else {
                set high [expr {$middle - 1}]
            }
        }

        set t0 [lindex $times $low]
        set v0 [lindex $values $low]
        if {$t0 == $time || $low == $size - 1} {
            lappend result $v0
            continue
        }
        set t1 [lindex $times [expr {$low + 1}]]
        set v1 [lindex $values [expr {$low + 1}]]
        lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Bitstream
# ----------------------------------------------------------------------------

proc measure::bits {values threshold} {
    set result {}
    foreach value $values {
        lappend result [expr {$value > $threshold ? 1 : -1}]
    }
    return $result
}

# Amplitude of the fs/4 component, one sample per clock. The periodic Hann
# window cancels the image at fs/2 exactly for an even length, so a full
# scale fs/4 sine reads 1.0 at any phase.
proc measure::tone_fs4 {samples} {
    set size [llength $samples]
    if {$size < 4 || $size % 2} {
        error "tone_fs4 needs an even number of samples, at least 4 (got $size)"
    }
    set pi [expr {acos(-1.0)}]
    set in_phase   0.0
    set quadrature 0.0
    set weights    0.0
    set cosine {1 0 -1 0}
    set sine   {0 1 0 -1}
    set n 0
    foreach x $samples {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $size)}]
        set in_phase   [expr {$in_phase   + $weight * $x * [lindex $cosine [expr {$n % 4}]]}]
        set quadrature [expr {$quadrature + $weight * $x * [lindex $sine   [expr {$n % 4}]]}]
        set weights    [expr {$weights + $weight}]
        incr n
    }
    return [expr {2.0 * hypot($in_phase, $quadrature) / $weights}]
}

proc measure::error_db {measured applied} {
    if {$measured <= 0 || $applied <= 0} {
        error "error_db needs positive values (measured $measured, applied $applied)"
    }
    return [expr {abs(20.0 * log10(double($measured) / $applied))}]
}

# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

# Least distance from either rail. LOWS and HIGHS hold each node's minimum
# and maximum, in the same node order.
proc measure::headroom {vdd lows highs} {
    if {![llength $lows] || [llength $lows] != [llength $highs]} {
        error "headroom needs equal, non-empty lists of lows and highs"
    }
    set least [lindex $lows 0]
    foreach low $lows high $highs {
        set least [expr {min($least, $low, $vdd - $high)}]
    }
    return $least
}

# Time average from FROM to TO by the trapezoid rule
proc measure::average {times values from to} {
    if {$from >= $to} {
        error "average needs FROM before TO ($from, $to)"
    }
    lassign [sample $times $values [list $from $to]] start end

    set area  0.0
    set t0    $from
    set v0    $start
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($v0 + $value) * ($time - $t0)}]
        set t0 $time
        set v0 $value
    }
    set area [expr {$area + 0.5 * ($v0 + $end) * ($to - $t0)}]
    return [expr {$area / ($to - $from)}]
}

# ----------------------------------------------------------------------------
# Simulation cost
# ----------------------------------------------------------------------------

# PSP transistors under one instance of subcircuit TOP, counted through the
# hierarchy of the SPICE FILES. Each instance of a kit MOSFET wrapper is one
# PSP device whatever its m or ng, and subcircuits that no file defines
# (capacitors, wire loads) hold none.
# Logical lines of a SPICE netlist, trimmed, with continuations joined
proc measure::netlist_lines {file} {
    if {![file isfile $file]} {
        error "netlist $file does not exist"
    }
    set channel [open $file r]
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

proc measure::psp_devices {files top} {
    set devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    set lines {}
    foreach file $files {
        lappend lines {*}[measure::netlist_lines $file]
    }

    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} {
            continue
        }
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "subcircuit [lindex $words 1] starts inside $current"
                }
                set current [lindex $words 1]
                set children($current) {}
            }
            .ends {
                if {$current eq ""} {
                    error ".ends outside a subcircuit"
                }
                set current ""
            }
            x* {
                if {$current ne ""} {
                    set names [lsearch -all -inline -not [lrange $words 1 end] *=*]
                    lappend children($current) [lindex $names end]
                }
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }

    set top [string tolower $top]
    if {![info exists children($top)]} {
        error "subcircuit $top is not defined"
    }
    return [psp_count $top children $devices {}]
}

proc measure::psp_count {name table devices path} {
    upvar 1 $table children
    if {$name in $devices} {
        return 1
    }
    if {![info exists children($name)]} {
        return 0
    }
    if {$name in $path} {
        error "subcircuit $name instantiates itself"
    }
    set count 0
    foreach child $children($name) {
        incr count [psp_count $child children $devices [concat $path $name]]
    }
    return $count
}

# Transient Newton iterations from the output of ngspice's rusage
proc measure::transient_iterations {log} {
    set found [regexp -all -inline -line {^Transient iterations = (\d+)\s*$} $log]
    if {[llength $found] != 2} {
        error "expected one line of transient iterations in the log, found [expr {[llength $found] / 2}]"
    }
    set iterations [lindex $found 1]
    if {$iterations <= 0} {
        error "the log gives $iterations transient iterations"
    }
    return $iterations
}

# ----------------------------------------------------------------------------
# Test-mode correlation
# ----------------------------------------------------------------------------

# I^2 + Q^2 of 128 bits (+1 or -1) against the fs/4 sequences (1, 0, -1, 0)
# and (0, 1, 0, -1) with the triangle weights w[k] = min(k + 1, 128 - k), as
# the test logic forms it. A full-scale fs/4 tone gives 2080^2.
proc measure::triangle_power {bits} {
    if {[llength $bits] != 128} {
        error "triangle_power needs 128 bits (got [llength $bits])"
    }
    set in_phase   0
    set quadrature 0
    set k 0
    foreach bit $bits {
        if {$bit != 1 && $bit != -1} {
            error "triangle_power: bit $k is $bit, not +1 or -1"
        }
        set weight [expr {min($k + 1, 128 - $k)}]
        switch [expr {$k % 4}] {
            0 {incr in_phase   [expr {$weight * $bit}]}
            1 {incr quadrature [expr {$weight * $bit}]}
            2 {incr in_phase   [expr {-$weight * $bit}]}
            3 {incr quadrature [expr {-$weight * $bit}]}
        }
        incr k
    }
    return [expr {$in_phase * $in_phase + $quadrature * $quadrature}]
}

# Times at which VALUES falls through LEVEL, interpolated, after FROM
proc measure::falling_edges {times values level from} {
    set size [llength $times]
    if {$size < 2 || $size != [llength $values]} {
        error "falling_edges needs equal time and value lists of two points or more"
    }
    set result {}
    for {set i 1} {$i < $size} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 > $level && $v1 <= $level} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            set time [expr {$t0 + ($v0 - $level) * ($t1 - $t0) / ($v0 - $v1)}]
            if {$time > $from} {
                lappend result $time
            }
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Resonator fit
# ----------------------------------------------------------------------------

namespace eval measure {
    namespace export spice_number mim_capacitance least_squares resonator_fit
    namespace export largest_magnitude pole_error_pct gain_mismatch_pct image_dbc
}

# A SPICE number with an optional scale suffix (m is milli, meg is mega)
proc measure::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*$} \
            $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Capacitance of one kit MIM capacitor of subcircuit SUBCKT in a netlist,
# from the drawn w, l and m of instance INSTANCE, or of all its units where
# the schematic draws it as a bus of instances INSTANCE[0], INSTANCE[1] and
# so on, with the kit's typical area and perimeter densities. Only ratios of
# these values are meaningful, since the corners scale the area term.
proc measure::mim_capacitance {file subckt instance} {
    set area_density      1.5e-3
    set perimeter_density 40e-12

    set lines [measure::netlist_lines $file]

    set inside   0
    set found    0
    set units    0
    set capacitance 0.0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $subckt]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        set name [lindex $words 0]
        if {!$inside || !([string equal -nocase $name $instance]
                || [regexp -nocase {^(.*)\[[0-9]+\]$} $name -> base] && [string equal -nocase $base $instance])} {
            continue
        }

        set parameters [dict create m 1]
        set names {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set parameters [string tolower $key] [spice_number $value]
            } else {
                lappend names $word
            }
        }
        if {[string tolower [lindex $names end]] ne "cap_cmim"} {
            error "$name in $subckt is not a cap_cmim"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$name in $subckt has no $key"
            }
        }
        set w [dict get $parameters w]
        set l [dict get $parameters l]
        set capacitance [expr {$capacitance + [dict get $parameters m] * ($area_density * $w * $l
            + $perimeter_density * 2.0 * ($w + $l))}]
        incr units
    }
    if {!$found} {
        error "subcircuit $subckt is not defined in $file"
    }
    if {!$units} {
        error "subcircuit $subckt holds no instance $instance"
    }
    return $capacitance
}

# Least-squares solution of ROWS x = VALUES by Householder QR on columns
# scaled to unit length. Returns the solution and the residuals, VALUES less
# ROWS x. Dependent columns fail rather than give an arbitrary solution.
proc measure::least_squares {rows values} {
    set count [llength $rows]
    if {$count == 0 || $count != [llength $values]} {
        error "least_squares needs equal, non-empty lists of rows and values"
    }
    set width [llength [lindex $rows 0]]
    if {$width == 0} {
        error "least_squares needs at least one column"
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            error "least_squares needs rows of equal length"
        }
    }
    if {$count < $width} {
        error "least_squares has $count equations for $width unknowns"
    }

    # Columns scaled to unit length
    set columns {}
    set scales  {}
    for {set j 0} {$j < $width} {incr j} {
        set column [lmap row $rows {expr {double([lindex $row $j])}}]
        set length 0.0
        foreach x $column {
            set length [expr {$length + $x * $x}]
        }
        set length [expr {sqrt($length)}]
        if {$length == 0.0} {
            error "least_squares: column $j is zero"
        }
        lappend columns [lmap x $column {expr {$x / $length}}]
        lappend scales $length
    }
    set right [lmap x $values {expr {double($x)}}]

    # Householder reflections, applied to the columns to the right and to VALUES
    set diagonal {}
    for {set k 0} {$k < $width} {incr k} {
        set column [lindex $columns $k]
        set norm 0.0
        for {set i $k} {$i < $count} {incr i} {
            set norm [expr {$norm + [lindex $column $i] ** 2}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm < 1e-9} {
            error "least_squares: column $k depends on the columns before it"
        }
        set head  [lindex $column $k]
        set alpha [expr {$head > 0 ? -$norm : $norm}]
        set reflector [lrepeat $count 0.0]
        lset reflector $k [expr {$head - $alpha}]
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            lset reflector $i [lindex $column $i]
        }
        set length 0.0
        foreach x $reflector {
            set length [expr {$length + $x * $x}]
        }
        lappend diagonal $alpha
        lset columns $k $k $alpha
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            lset columns $k $i 0.0
        }

        for {set j [expr {$k + 1}]} {$j <= $width} {incr j} {
            set target [expr {$j < $width ? [lindex $columns $j] : $right}]
            set dot 0.0
            for {set i $k} {$i < $count} {incr i} {
                set dot [expr {$dot + [lindex $reflector $i] * [lindex $target $i]}]
            }
            set factor [expr {2.0 * $dot / $length}]
            for {set i $k} {$i < $count} {incr i} {
                lset target $i [expr {[lindex $target $i] - $factor * [lindex $reflector $i]}]
            }
            if {$j < $width} {
                lset columns $j $target
            } else {
                set right $target
            }
        }
    }

    # Back substitution, then the scales undone
    set solution [lrepeat $width 0.0]
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $right $k]
        for {set j [expr {$k + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - [lindex $columns $j $k] * [lindex $solution $j]}]
        }
        lset solution $k [expr {$sum / [lindex $diagonal $k]}]
    }
    set solution [lmap x $solution scale $scales {expr {$x / $scale}}]

    set residuals {}
    foreach row $rows value $values {
        set fitted 0.0
        foreach x $row coefficient $solution {
            set fitted [expr {$fitted + $x * $coefficient}]
        }
        lappend residuals [expr {$value - $fitted}]
    }
    return [list $solution $residuals]
}

# Fits one resonator's held outputs to its loop equation, bank by bank:
#   y[n] = -a(s) y[n-2] + previous * y[n-1] + input * x[n-INPUT_DELAY]
#          + slope * r[n-INPUT_DELAY] + square * x[n-INPUT_DELAY]^2 r[n-INPUT_DELAY]
#          + dac * d[n-BIT_DELAY] + offset(s)
# The loop equations have no term in y[n-1]. It is fitted because charge
# left on the summing nodes by the other bank would otherwise move into the
# other coefficients. The offset is fitted per exchange state because the
# charge that a bank's switches inject depends on the state, and a shared
# offset would read that difference as a pole error. RECORDS holds one item
# a period, {y x r d s}: held output, input, input slope at the sampling
# instant, DAC level and exchange state (0 or 1) of the period's transfer.
# Bank A serves the even periods. The slope term is fitted only with SLOPE
# 1, and the square term, a sampling lag that grows with the square of the
# input, only with SQUARE 1.
#
# A bank needs at least twice as many equations as unknowns, and each of
# its exchange states at least twice its own two, so that a missing term
# shows in the residual rather than in the coefficients.
#
# Returns a dictionary with keys A and B, each holding feedback (a at
# states 0 and 1), previous, input, slope, square, dac, offset (at states 0
# and 1), residual (the largest in magnitude), rms (of the residuals over
# the degrees of freedom) and equations.
proc measure::resonator_fit {records input_delay bit_delay first slope {square 0}} {
    variable number

    foreach {name value} [list input_delay $input_delay bit_delay $bit_delay first $first] {
        if {![string is integer -strict $value] || $value < 1} {
            error "resonator_fit: $name must be a positive integer (got '$value')"
        }
    }
    foreach {name value} [list slope $slope square $square] {
        if {$value ni {0 1}} {
            error "resonator_fit: $name must be 0 or 1 (got '$value')"
        }
    }
    if {$first < 2 || $first < $input_delay || $first < $bit_delay} {
        error "resonator_fit: equations cannot start at period $first"
    }
    set n 0
    foreach record $records {
        if {[llength $record] != 5} {
            error "resonator_fit: period $n holds [llength $record] fields, not 5"
        }
        foreach field $record {
            if {![regexp $number $field]} {
                error "resonator_fit: period $n: '$field' is not a number"
            }
        }
        if {[lindex $record 4] != 0 && [lindex $record 4] != 1} {
            error "resonator_fit: period $n: exchange state [lindex $record 4] is not 0 or 1"
        }
        incr n
    }
    set unknowns [expr {7 + $slope + $square}]

    set result [dict create]
    foreach bank {A B} parity {0 1} {
        set rows   {}
        set values {}
        set counts {0 0}
        for {set n $first} {$n < [llength $records]} {incr n} {
            if {$n % 2 != $parity} {
                continue
            }
            lassign [lindex $records $n] y - - - state
            set state    [expr {$state == 1 ? 1 : 0}]
            set before   [lindex $records [expr {$n - 2}] 0]
            set previous [lindex $records [expr {$n - 1}] 0]
            lassign [lindex $records [expr {$n - $input_delay}]] - input rate
            set dac [lindex $records [expr {$n - $bit_delay}] 3]
            set straight  [expr {$state == 0 ? -$before : 0.0}]
            set exchanged [expr {$state == 1 ? -$before : 0.0}]
            set row [list $straight $exchanged $previous $input]
            if {$slope} {
                lappend row $rate
            }
            if {$square} {
                lappend row [expr {$input * $input * $rate}]
            }
            lappend row $dac [expr {$state == 0 ? 1.0 : 0.0}] [expr {$state == 1 ? 1.0 : 0.0}]
            lappend rows $row
            lappend values $y
            lset counts $state [expr {[lindex $counts $state] + 1}]
        }

        # Overdetermination
        if {[llength $rows] < 2 * $unknowns} {
            error "resonator_fit: bank $bank has [llength $rows] equations for $unknowns unknowns, needs [expr {2 * $unknowns}]"
        }
        foreach state {0 1} {
            if {[lindex $counts $state] < 4} {
                error "resonator_fit: bank $bank has [lindex $counts $state] equations in exchange state $state, needs 4"
            }
        }

        if {[catch {least_squares $rows $values} fit]} {
            error "resonator_fit: bank $bank: $fit"
        }
        lassign $fit solution residuals
        if {!$slope} {
            set solution [linsert $solution 4 0.0]
        }
        if {!$square} {
            set solution [linsert $solution 5 0.0]
        }
        lassign $solution straight exchanged previous input rate lag dac offset0 offset1
        set sum 0.0
        foreach residual $residuals {
            set sum [expr {$sum + $residual * $residual}]
        }
        set freedom [expr {[llength $rows] - $unknowns}]
        dict set result $bank [dict create feedback [list $straight $exchanged] \
            previous $previous input $input slope $rate square $lag dac $dac \
            offset [list $offset0 $offset1] residual [largest_magnitude $residuals] \
            rms [expr {sqrt($sum / $freedom)}] equations [llength $rows]]
    }
    return $result
}

# Largest magnitude among VALUES
proc measure::largest_magnitude {values} {
    if {![llength $values]} {
        error "largest_magnitude needs at least one value"
    }
    set largest 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "largest_magnitude: '$value' is not a number"
        }
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# Distance in percent of a double-delay pole from the unit circle, for the
# coefficient A of y[n-2]
proc measure::pole_error_pct {a} {
    if {![string is double -strict $a] || $a <= 0} {
        error "pole_error_pct needs a positive coefficient (got '$a')"
    }
    return [expr {100.0 * abs(sqrt($a) - 1.0)}]
}

# Difference of two gains in percent of their mean
proc measure::gain_mismatch_pct {first second} {
    if {$first <= 0 || $second <= 0} {
        error "gain_mismatch_pct needs positive gains ($first, $second)"
    }
    return [expr {200.0 * abs($first - $second) / ($first + $second)}]
}

# Image of a tone at FREQUENCY from two interleaved banks, in dBc. Each
# bank has an input gain and a DAC gain, and SKEW is bank A's sampling time
# less bank B's. The loop nulls a bank's input against its own DAC in band,
# so the ratio of the two gains sets the image, while a common error of a
# bank's gains is only suppressed by the loop gain at the band edge,
# SUPPRESSION_DB. Identical banks read -200 dBc.
proc measure::image_dbc {input_a dac_a input_b dac_b skew frequency suppression_db} {
    variable number

    foreach value [list $input_a $dac_a $input_b $dac_b] {
        if {![regexp $number $value] || $value <= 0} {
            error "image_dbc needs positive gains (got '$value')"
        }
    }
    foreach value [list $skew $frequency $suppression_db] {
        if {![regexp $number $value]} {
            error "image_dbc: '$value' is not a number"
        }
    }
    set ratio_a  [expr {$input_a / $dac_a}]
    set ratio_b  [expr {$input_b / $dac_b}]
    set ratio    [expr {abs($ratio_a - $ratio_b) / ($ratio_a + $ratio_b)}]
    set common   [expr {abs($dac_a - $dac_b) / ($dac_a + $dac_b)}]
    set gain     [expr {$ratio + $common * 10.0 ** (-$suppression_db / 20.0)}]
    set phase    [expr {acos(-1.0) * $frequency * $skew}]
    set image    [expr {max(hypot($gain, $phase), 1e-10)}]
    return [expr {20.0 * log10($image)}]
}
