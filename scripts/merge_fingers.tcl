# ============================================================================
# merge_fingers.tcl            Extracted netlist with parallel fingers merged
# ============================================================================
# tclsh scripts/merge_fingers.tcl EXTRACTED MERGED
#
# Magic extracts every finger of a transistor as a device of its own, which
# more than doubles the PSP devices that a transient evaluates. Fingers that
# share gate, bulk, model and every size become one device with m = count.
# The kit scales mismatch by m * w * l, so the merged device draws as the
# whole. Junction areas and perimeters are kept per node: each node's total
# over the group is divided by the count, so that m restores it. Unit MIM
# capacitors between the same plates merge the same way. Wiring
# capacitances pass through unchanged.

namespace eval merge {}

proc merge::fail {message} {
    return -code error "merge_fingers: $message"
}

proc merge::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum])$} $text -> number unit]} {
        return [expr {$number * [dict get $scale [string tolower $unit]]}]
    }
    merge::fail "'$text' is not a number"
}

# Logical lines, with continuations joined
proc merge::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc merge::params {words line} {
    set params {}
    foreach word $words {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
            merge::fail "cannot read '$word' in: $line"
        }
        dict set params [string tolower $key] $value
    }
    return $params
}

# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

proc merge::netlist {text} {
    set out     {}
    set groups  {}
    set subckts 0

    foreach line [merge::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        if {$first eq ".subckt"} {
            incr subckts
        }
        if {![string match x* $first]} {
            lappend out [list line $line]
            continue
        }

        set model [lindex $words 5]
        if {[regexp {^sg13_(lv|hv)_(n|p)mos$} $model]} {
            if {[llength $words] < 6} {
                merge::fail "a transistor needs four nodes and a model: $line"
            }
            lassign $words name drain gate source bulk
            set params [merge::params [lrange $words 6 end] $line]
            set count [expr {[dict exists $params m] ? [merge::value [dict get $params m]] : 1}]
            foreach key {ad as pd ps} {
                if {![dict exists $params $key]} {
                    merge::fail "$name has no $key"
                }
                set $key [expr {$count * [merge::value [dict get $params $key]]}]
            }
            set rest [dict remove $params m ad as pd ps]
            set pair [lsort [list $drain $source]]
            set key [list mos $model $gate $bulk $pair [lsort -stride 2 $rest]]
        } elseif {[lindex $words 3] eq "cap_cmim"} {
            lassign $words name top bottom model
            set params [merge::params [lrange $words 4 end] $line]
            set count [expr {[dict exists $params m] ? [merge::value [dict get $params m]] : 1}]
            set rest [dict remove $params m]
            set key [list mim $model $top $bottom [lsort -stride 2 $rest]]
        } else {
            lappend out [list line $line]
            continue
        }

        if {![dict exists $groups $key]} {
            if {[lindex $key 0] eq "mos"} {
                dict set groups $key [dict create name $name model $model \
                    drain $drain gate $gate source $source bulk $bulk rest $rest \
                    count 0 area {} perimeter {}]
            } else {
                dict set groups $key [dict create name $name model $model \
                    top $top bottom $bottom rest $rest count 0]
            }
            lappend out [list group $key]
        }
        set group [dict get $groups $key]
        dict set group count [expr {[dict get $group count] + $count}]
        if {[lindex $key 0] eq "mos"} {
            foreach {node a p} [list $drain $ad $pd $source $as $ps] {
                dict set group area $node [expr {[merge::get [dict get $group area] $node] + $a}]
                dict set group perimeter $node [expr {[merge::get [dict get $group perimeter] $node] + $p}]
            }
        }
        dict set groups $key $group
    }

    if {$subckts != 1} {
        merge::fail "the netlist holds $subckts subcircuits, not one"
    }

    set lines {}
    foreach item $out {
        lassign $item kind body
        if {$kind eq "line"} {
            lappend lines $body
            continue
        }
        set group [dict get $groups $body]
        set count [dict get $group count]
        set words [list [dict get $group name]]
        if {[lindex $body 0] eq "mos"} {
            dict with group {
                lappend words $drain $gate $source $bulk $model
                if {$drain eq $source} {
                    set ad [expr {[dict get $area $drain] / (2.0 * $count)}]
                    set as $ad
                    set pd [expr {[dict get $perimeter $drain] / (2.0 * $count)}]
                    set ps $pd
                } else {
                    set ad [expr {[dict get $area $drain] / $count}]
                    set as [expr {[dict get $area $source] / $count}]
                    set pd [expr {[dict get $perimeter $drain] / $count}]
                    set ps [expr {[dict get $perimeter $source] / $count}]
                }
                foreach {key value} [list ad $ad pd $pd as $as ps $ps] {
                    lappend words $key=[format %.6g $value]
                }
            }
        } else {
            dict with group {
                lappend words $top $bottom $model
            }
        }
        dict for {key value} [dict get $group rest] {
            lappend words $key=$value
        }
        lappend words m=[format %.6g $count]
        lappend lines [join $words " "]
    }
    return [join $lines \n]
}

proc merge::get {table key} {
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return 0.0
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        merge::fail "usage: merge_fingers.tcl EXTRACTED MERGED"
    }
    lassign $arguments source target
    if {![file isfile $source]} {
        merge::fail "$source does not exist"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel

    set merged [merge::netlist $text]

    file mkdir [file dirname $target]
    set channel [open $target w]
    puts $channel "* Generated by scripts/merge_fingers.tcl from $source; do not edit"
    puts $channel $merged
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {merge::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
