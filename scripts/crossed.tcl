# ============================================================================
# crossed.tcl                  Block benches at the crossed corners
# ============================================================================

package require Tcl 8.6

namespace eval crossed {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable config benches/crossed.toml
    variable out    build/crossed
    variable record doc/crossed_corners.rst
    variable slots  3

    # Longest first, so that the three slots run out of work together
    variable benches {startup clkgen stability settle sampling ratio quant}

    variable queue   {}
    variable running 0
    variable done    0
    variable results
    array set results {}
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

proc crossed::read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc crossed::corners {file} {
    set corners {}
    set corner  {}
    foreach line [split [read_text $file] \n] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {[dict size $corner]} {
                lappend corners $corner
            }
            set corner {res typ cap typ hbt typ}
        } elseif {[dict size $corner]
                  && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set corner $key $value
        }
    }
    if {[dict size $corner]} {
        lappend corners $corner
    }
    return $corners
}

proc crossed::passives {corner} {
    set parts [lmap part {res cap hbt} {dict get $corner $part}]
    if {[llength [lsort -unique $parts]] == 1} {
        return [lindex $parts 0]
    }
    return [join [lmap part {res cap hbt} value $parts {list $part $value}] ", "]
}

# ----------------------------------------------------------------------------
# Record lines
# ----------------------------------------------------------------------------

proc crossed::row_lines {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[string match "row *" $line]} {
            lappend rows $line
        }
    }
    return $rows
}

# An empty failure means that signoff sim exited 0. Otherwise it is a
# sentence such as "signoff sim exited with status 1".
proc crossed::record_lines {bench output failure folder} {
    set rows  [row_lines $output]
    set facts {}
    if {![llength $rows]} {
        lappend facts "no row line was printed"
    }
    if {$failure ne ""} {
        lappend facts $failure
    }

    set lines {}
    if {![llength $facts]} {
        lappend lines "${bench}::"
    } else {
        lappend lines "$bench: [join $facts {, and }]. The run folder is ``$folder``."
        if {[llength $rows]} {
            lappend lines "" "::"
        }
    }
    if {[llength $rows]} {
        lappend lines ""
        foreach row $rows {
            lappend lines "    $row"
        }
    }
    lappend lines ""
    return $lines
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc crossed::folder {corner bench} {
    variable out
    return [file join $out $corner $bench]
}

proc crossed::start_next {} {
    variable config
    variable queue
    variable running
    variable slots
    variable output

    while {$running < $slots && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job corner bench
        set folder [folder $corner $bench]
        file mkdir [file dirname $folder]

        # -j 1 keeps signoff to one core; its decks already set num_threads=1
        set command [list signoff sim $config $bench --corner $corner \
                         --out $folder -j 1 2>@1]
        if {[catch {open |$command r} channel]} {
            finish $corner $bench "" "signoff sim could not be started ($channel)"
            continue
        }
        fconfigure $channel -blocking 0
        set output($channel) ""
        fileevent $channel readable [list crossed::collect $channel $corner $bench]
        incr running
    }
}

proc crossed::collect {channel corner bench} {
    variable output
    variable running

    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }

    # Blocking again, so that close waits for signoff and returns its status
    fconfigure $channel -blocking 1
    set failure ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set failure "signoff sim exited with status [lindex $code 2]" }
            CHILDKILLED { set failure "signoff sim was ended by [lindex $code 2]" }
            default     { set failure "signoff sim failed ($message)" }
        }
    }
    set text $output($channel)
    unset output($channel)
    incr running -1

    finish $corner $bench $text $failure
    start_next
}

proc crossed::finish {corner bench text failure} {
    variable results
    variable done
    variable total

    set results($corner,$bench) [list $text $failure]
    set log [open [folder $corner $bench].log w]
    puts -nonewline $log $text
    close $log

    incr done
    set how [expr {$failure eq "" ? "exit 0" : $failure}]
    puts "crossed: $done of $total, $bench at $corner, $how"
    if {$done == $total} {
        set crossed::finished 1
    }
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

proc crossed::rule {widths} {
    return [join [lmap width $widths {string repeat = $width}] "  "]
}

proc crossed::line {widths cells} {
    set parts [lmap width $widths cell $cells {format %-*s $width $cell}]
    return [string trimright [join $parts "  "]]
}

proc crossed::write_record {corners} {
    variable benches
    variable results
    variable record
    variable config
    variable out

    # corner table
    set header {Corner Process {VDD (V)} {Temp (C)} Passives}
    set rows {}
    foreach corner $corners {
        lappend rows [list [dict get $corner name] [dict get $corner process] \
                          [dict get $corner vdd] [dict get $corner temp] [passives $corner]]
    }
    set widths [lmap column $header {string length $column}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }

    set title "Crossed Corners"
    set doc {}
    lappend doc ".. Generated by ``make crossed`` from scripts/crossed.tcl. Edit the script, not this file."
    lappend doc ""
    lappend doc [string repeat = [string length $title]]
    lappend doc $title
    lappend doc [string repeat = [string length $title]]
    lappend doc ""
    lappend doc "1. Conditions"
    lappend doc "============="
    lappend doc ""
    lappend doc "The locked corners pair the slow process with the low supply and the fast"
    lappend doc "process with the high supply, and move the passives with the MOS process."
    lappend doc "The corners below lie within the specified 1.14 to 1.26 V and -20 to 85 C"
    lappend doc "and cross those pairings. Each block bench ran once at each corner with"
    lappend doc "``signoff sim $config BENCH --corner CORNER``, and the passives"
    lappend doc "column gives the kit's res, cap and hbt sections."
    lappend doc ""
    lappend doc [rule $widths]
    lappend doc [line $widths $header]
    lappend doc [rule $widths]
    foreach row $rows {
        lappend doc [line $widths $row]
    }
    lappend doc [rule $widths]
    lappend doc ""
    lappend doc "The row lines are copied as signoff sim printed them, and signoff judged"
    lappend doc "each figure against its limit. signoff sim exits with a non-zero status"
    lappend doc "when a run fails or a row is not met, so a bench whose command did so, or"
    lappend doc "that printed no row line, is listed with that fact and its run folder. The"
    lappend doc "whole output of each run is kept beside its folder as ``$out/CORNER/BENCH.log``."
    lappend doc ""
    lappend doc "2. Results"
    lappend doc "=========="
    lappend doc ""

    set number 0
    foreach corner $corners {
        set name [dict get $corner name]
        set heading "2.[incr number] $name"
        lappend doc $heading [string repeat - [string length $heading]] ""
        foreach bench $benches {
            if {[info exists results($name,$bench)]} {
                lassign $results($name,$bench) text failure
            } else {
                lassign {"" "signoff sim did not run"} text failure
            }
            lappend doc {*}[record_lines $bench $text $failure [folder $name $bench]]
        }
    }

    set channel [open $record w]
    puts -nonewline $channel [join $doc \n]
    close $channel
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc crossed::main {} {
    variable root
    variable config
    variable out
    variable benches
    variable queue
    variable total
    variable results
    variable record

    cd $root
    set corners [corners $config]
    if {![llength $corners]} {
        puts stderr "crossed: $config names no corner"
        exit 1
    }

    # Runs of an earlier call must not be read as this one's
    file delete -force $out
    file mkdir $out

    foreach bench $benches {
        foreach corner $corners {
            lappend queue [list [dict get $corner name] $bench]
        }
    }
    set total [llength $queue]
    set started [clock seconds]
    start_next
    if {$crossed::done < $total} {
        vwait crossed::finished
    }
    write_record $corners

    set failed 0
    foreach key [array names results] {
        if {[lindex $results($key) 1] ne ""} {
            incr failed
        }
    }
    set minutes [expr {([clock seconds] - $started) / 60.0}]
    puts [format "crossed: %d runs in %.1f min, %d exited non-zero; wrote %s" \
              $total $minutes $failed $record]
    exit [expr {$failed > 0}]
}

if {[info exists ::argv0]
    && [file normalize $::argv0] eq [file normalize [info script]]} {
    crossed::main
}
