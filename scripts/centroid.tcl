# ============================================================================
# centroid.tcl                 Bank1's ratio mismatch under a capacitance gradient
# ============================================================================

package require Tcl 8.6

namespace eval centroid {
    namespace export read_figures read_units extract_units mismatch

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Figure of the deck for each capacitor, and its top plate's net
    variable capacitors {
        cs1_pa csp_ta   cs1_pb csp_tb   cs1_na csn_ta   cs1_nb csn_tb
        ct_pa  ctp_ta   ct_pb  ctp_tb   ct_na  ctn_ta   ct_nb  ctn_tb
        cf1_xa cfx_oa   cf1_xb cfx_ob   cf1_ya cfy_oa   cf1_yb cfy_ob
    }

    # Rise of capacitance per area from one edge of the array to the other
    variable gradient 0.01
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# Reads the "name = number" lines of a bench log into a dict
proc centroid::read_figures {file} {
    variable number
    if {![file isfile $file]} {
        error "log $file does not exist"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [regexp $number $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Reads the unit capacitors of a flat Magic extraction. Returns a dict from
# each top plate's net to the list of its units' centres {x y} in um.
proc centroid::read_units {file} {
    variable number
    if {![file isfile $file]} {
        error "extraction $file does not exist"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set units [dict create]
    set step ""
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[regexp {^scale\s+\S+\s+\S+\s+(\S+)\s*$} $line -> centimicrons]} {
            if {![regexp $number $centimicrons]} {
                error "$file:$line_number: scale '$centimicrons' is not a number"
            }
            set step [expr {$centimicrons / 100.0}]
            continue
        }
        if {![regexp {^device\s+\S+\s+cap_cmim\s} $line]} {
            continue
        }
        if {$step eq ""} {
            error "$file:$line_number: device before the scale line"
        }
        set pattern {^device\s+\S+\s+cap_cmim\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+w=(\d+)\s+l=(\d+)\s+"[^"]*"\s+"([^"]+)"\s+\S+\s+\S+\s+"([^"]+)"}
        if {![regexp $pattern $line -> x y w l top bottom]} {
            error "$file:$line_number: cannot read the capacitor '$line'"
        }
        dict lappend units $top [list [expr {($x + $w / 2.0) * $step}] [expr {($y + $l / 2.0) * $step}]]
    }
    if {[dict size $units] == 0} {
        error "$file holds no cap_cmim"
    }
    return $units
}

# Extracts a layout flat with Magic into dir and returns the extraction file
proc centroid::extract_units {layout dir} {
    global env
    if {![file isfile $layout]} {
        error "layout $layout does not exist"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set cell [file rootname [file tail $layout]]
    file mkdir $dir
    set script [file join $dir extract.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "crashbackups stop" "drc off" \
        "addpath [file normalize [file dirname $layout]]" \
        "load $cell" "flatten ${cell}_flat" "load ${cell}_flat" \
        "extract no all" "extract all" "quit -noprompt"] \n]
    close $channel

    set here [pwd]
    cd $dir
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile extract.tcl >& extract.log}]
    cd $here
    set ext [file join $dir ${cell}_flat.ext]
    if {$failed || ![file isfile $ext]} {
        error "Magic did not extract $layout; see [file join $dir extract.log]"
    }
    return $ext
}

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

proc centroid::mean {points} {
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set count [llength $points]
    return [list [expr {$sx / $count}] [expr {$sy / $count}]]
}

# Worst A/B mismatch in ppm of Cs1/Cf1 and of Ct/Cf1, over both sides, both
# feedback capacitors and a gradient along x and along y. Each capacitor as
# simulated is scaled by the gradient at its units' centroid. Returns a
# dict with keys cs1 and ct.
proc centroid::mismatch {figures units} {
    variable capacitors
    variable gradient

    set everything [concat {*}[dict values $units]]
    lassign [mean $everything] x0 y0
    set xs [lsort -real [lmap point $everything {lindex $point 0}]]
    set ys [lsort -real [lmap point $everything {lindex $point 1}]]
    set span_x [expr {[lindex $xs end] - [lindex $xs 0]}]
    set span_y [expr {[lindex $ys end] - [lindex $ys 0]}]
    if {$span_x <= 0 || $span_y <= 0} {
        error "the units do not span an area"
    }

    foreach {name net} $capacitors {
        if {![dict exists $figures ${name}_ff]} {
            error "the bench printed no ${name}_ff"
        }
        if {![dict exists $units $net]} {
            error "no unit capacitor has its top plate on $net"
        }
        set simulated($name) [dict get $figures ${name}_ff]
        set centre($name) [mean [dict get $units $net]]
    }

    set worst [dict create cs1 0.0 ct 0.0]
    foreach {gx gy} [list [expr {$gradient / $span_x}] 0.0 0.0 [expr {$gradient / $span_y}]] {
        foreach name [array names simulated] {
            lassign $centre($name) x y
            set c($name) [expr {$simulated($name) * (1 + $gx * ($x - $x0) + $gy * ($y - $y0))}]
        }
        foreach kind {cs1 ct} {
            foreach side {p n} {
                foreach feedback {x y} {
                    set a [expr {$c(${kind}_${side}a) / $c(cf1_${feedback}a)}]
                    set b [expr {$c(${kind}_${side}b) / $c(cf1_${feedback}b)}]
                    set ppm [expr {abs($a / $b - 1) * 1e6}]
                    if {$ppm > [dict get $worst $kind]} {
                        dict set worst $kind $ppm
                    }
                }
            }
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Post-processing of the centroid bench
# ----------------------------------------------------------------------------
# tclsh scripts/centroid.tcl LAYOUT, in the project's root, after each run

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || ![info exists env(SIGNOFF_DIR)]} {
        puts stderr "usage: tclsh scripts/centroid.tcl LAYOUT, with SIGNOFF_DIR set"
        exit 2
    }
    set layout [lindex $argv 0]
    if {[catch {
        set figures [centroid::read_figures [file join $env(SIGNOFF_DIR) run.log]]
        set ext [centroid::extract_units $layout [file join $env(SIGNOFF_DIR) units]]
        set worst [centroid::mismatch $figures [centroid::read_units $ext]]
    } problem]} {
        puts stderr "centroid: $problem"
        exit 1
    }
    puts [format "cs1_ratio_ppm = %.2f" [dict get $worst cs1]]
    puts [format "ct_ratio_ppm = %.2f" [dict get $worst ct]]
    puts [format "ratio_mismatch_ppm = %.2f" [tcl::mathfunc::max {*}[dict values $worst]]]
}
