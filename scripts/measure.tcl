# ============================================================================
# measure.tcl                  Waveform measurements for the IFDSM benches
# ============================================================================

package require Tcl 8.6

namespace eval measure {
    namespace export read_wrdata sample bits tone_fs4 error_db headroom average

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
