# ============================================================================
# devices.tcl                  Core device thresholds and switch resistance
# ============================================================================
# Run from the project root (make devices). Writes doc/devices.rst.

set root    [pwd]
set work    [file join $root build devices]
set report  [file join $root doc devices.rst]
set kit     [file join $env(PDK_ROOT) ihp-sg13g2]
set env(PDK) ihp-sg13g2

set lengths {0.13 0.2 0.3 0.5 1.0}
set vdd     1.14
set temp    -20
set width   1.0
set vds     0.1
set icrit   100e-9
set ron_dv  0.01
set ron_bias {n {0.25 0.6} p {0.6 0.8}}

proc tag {length} { return [string map {. p} $length] }

proc fail {message} {
    puts stderr "devices: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

file mkdir $work
set spiceinit [file join $kit libs.tech ngspice .spiceinit]
set in  [open $spiceinit r]
set out [open [file join $work .spiceinit] w]
puts -nonewline $out [read $in]
puts $out "set num_threads=1"
close $in
close $out

set models [file join $kit libs.tech ngspice models cornerMOSlv.lib]
set lines {}
lappend lines "* sg13_lv device sweep at slow_cold"
lappend lines ".lib $models mos_ss"
lappend lines ".temp $temp"
lappend lines ".options reltol=1e-4 method=gear"
lappend lines ""

# threshold devices
# Every NMOS shares the gate sweep vgn and every PMOS vgp. Each device has
# its own drain source, so its current can be read on its own.
lappend lines "vgn gn 0 0"
lappend lines "vgp gp 0 0"
lappend lines "vbn6 bn6 0 -0.6"
lappend lines "vbp6 bp6 0 0.6"
foreach length $lengths {
    set t [tag $length]
    foreach {bias bulk_n bulk_p} {0 0 0 6 bn6 bp6} {
        lappend lines "vdn_${t}_$bias dn_${t}_$bias 0 $vds"
        lappend lines "xn_${t}_$bias dn_${t}_$bias gn 0 $bulk_n sg13_lv_nmos w=${width}u l=${length}u"
        lappend lines "vdp_${t}_$bias dp_${t}_$bias 0 -$vds"
        lappend lines "xp_${t}_$bias dp_${t}_$bias gp 0 $bulk_p sg13_lv_pmos w=${width}u l=${length}u"
    }
}
lappend lines ""

# switch devices
# Source and drain sit ron_dv apart, centred on the named level.
lappend lines "vsup sup 0 $vdd"
set half [expr {$ron_dv / 2.0}]
foreach length $lengths {
    set t [tag $length]
    foreach {type levels} $ron_bias {
        foreach level $levels {
            set name ${type}_${t}_[tag $level]
            set low  [expr {$level - $half}]
            set high [expr {$level + $half}]
            lappend lines "vs_$name s_$name 0 $low"
            lappend lines "vd_$name d_$name 0 $high"
            if {$type eq "n"} {
                lappend lines "xr_$name d_$name sup s_$name 0 sg13_lv_nmos w=${width}u l=${length}u"
            } else {
                lappend lines "xr_$name d_$name 0 s_$name sup sg13_lv_pmos w=${width}u l=${length}u"
            }
        }
    }
}
lappend lines ""

# measures
lappend lines ".control"
lappend lines "op"
foreach length $lengths {
    set t [tag $length]
    foreach {type levels} $ron_bias {
        foreach level $levels {
            set name ${type}_${t}_[tag $level]
            lappend lines "let ron_$name = $ron_dv / abs(vd_$name#branch)"
            lappend lines "echo \"ron_$name = \$&ron_$name\""
        }
    }
}
foreach {type source sweep} [list n vgn "0 $vdd 1m" p vgp "0 -$vdd -1m"] {
    lappend lines "dc $source $sweep"
    foreach length $lengths {
        set t [tag $length]
        set target [expr {$icrit * $width / $length}]
        foreach bias {0 6} {
            set name ${type}_${t}_$bias
            lappend lines "let id_$name = abs(vd${type}_${t}_$bias#branch)"
            lappend lines "meas dc vth_$name when id_$name=$target"
            lappend lines "echo \"vth_$name = \$&vth_$name\""
        }
    }
}
lappend lines "quit"
lappend lines ".endc"
lappend lines ".end"

set deck [file join $work devices.sp]
set fd [open $deck w]
puts $fd [join $lines \n]
close $fd

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

cd $work
if {[catch {exec ngspice -b devices.sp 2>@1} log]} {
    set fd [open devices.log w]; puts $fd $log; close $fd
    fail "ngspice failed, see build/devices/devices.log"
}
set fd [open devices.log w]; puts $fd $log; close $fd
cd $root

# A measure that fails still prints a number, so any error in the log fails
# the run.
foreach line [split $log \n] {
    if {[regexp -nocase {error|fail|not available|no such vector} $line]} {
        fail "ngspice reported \"[string trim $line]\", see build/devices/devices.log"
    }
}

array set value {}
foreach line [split $log \n] {
    if {[regexp {^\s*((?:vth|ron)_\S+)\s*=\s*(\S+)\s*$} $line -> key number]
        && [string is double -strict $number]} {
        set value($key) $number
    }
}

proc get {key} {
    global value
    if {![info exists value($key)]} {
        fail "no value for $key, see build/devices/devices.log"
    }
    return $value($key)
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set all_levels [lsort -real -unique [concat {*}[dict values $ron_bias]]]
set rows {}
foreach type {n p} {
    foreach length $lengths {
        set t [tag $length]
        set levels [dict get $ron_bias $type]
        set row [list sg13_lv_[expr {$type eq "n" ? "nmos" : "pmos"}] $length]
        lappend row [format %.3f [get vth_${type}_${t}_0]]
        lappend row [format %.3f [get vth_${type}_${t}_6]]
        foreach level $all_levels {
            if {$level in $levels} {
                lappend row [format %.0f [get ron_${type}_${t}_[tag $level]]]
            } else {
                lappend row ""
            }
        }
        lappend rows $row
    }
}

set header {Device {L (um)} {Vth (V)} {Vth, Vsb 0.6 V (V)}}
foreach level $all_levels { lappend header "Ron at $level V (ohm)" }
set widths {}
foreach column $header { lappend widths [string length $column] }
foreach row $rows {
    set i 0
    foreach cell $row {
        lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
        incr i
    }
}
proc rule {widths} {
    set parts {}
    foreach w $widths { lappend parts [string repeat = $w] }
    return [join $parts "  "]
}
proc line {widths cells} {
    set parts {}
    foreach w $widths cell $cells { lappend parts [format "%-*s" $w $cell] }
    return [string trimright [join $parts "  "]]
}

set title "Core Device Thresholds and Switch Resistance"
set doc {}
lappend doc ".. Generated by \`\`make devices\`\` from scripts/devices.tcl. Edit the script, not this file."
lappend doc ""
lappend doc [string repeat = [string length $title]]
lappend doc $title
lappend doc [string repeat = [string length $title]]
lappend doc ""
lappend doc "1. Conditions"
lappend doc "============="
lappend doc ""
lappend doc "The figures are simulated at slow_cold (mos_ss, $vdd V, $temp C) on single devices"
lappend doc "of W = $width um. The threshold is the gate voltage at which the drain current"
lappend doc "reaches 100 nA x W/L with $vds V between drain and source, with the bulk at"
lappend doc "the source and then 0.6 V beyond it. The on-resistance is that of a switch with"
lappend doc "its gate at the rail and $ron_dv V across it, centred on 0.25 V and 0.6 V for the"
lappend doc "NMOS and on 0.6 V and 0.8 V for the PMOS."
lappend doc ""
lappend doc "2. Results"
lappend doc "=========="
lappend doc ""
lappend doc "The thresholds and on-resistances are listed below. PMOS thresholds are"
lappend doc "given as gate-source voltages."
lappend doc ""
lappend doc [rule $widths]
lappend doc [line $widths $header]
lappend doc [rule $widths]
foreach row $rows { lappend doc [line $widths $row] }
lappend doc [rule $widths]

file mkdir [file dirname $report]
set fd [open $report w]
puts $fd [join $doc \n]
close $fd
puts "devices: wrote doc/devices.rst"
