# ============================================================================
# merge.test                   Known-answer tests of the finger merge
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts merge_fingers.tcl]

proc merged {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return [merge::netlist $text]
}

proc device {netlist name} {
    foreach line [split $netlist \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

test mos-1.1 {four fingers with drain and source exchanged become one device} -body {
    device [merged merge_fingers.spice] X0
} -result {X0 A G B VSS sg13_lv_nmos ad=1e-12 pd=4e-06 as=1.5e-12 ps=6e-06 w=5u l=0.3u pre_layout=0 m=4}

test mos-1.2 {junction area is kept per node, not per terminal} -body {
    # node A: 1 + 1 + 1 + 1 = 4 pF um, node B: 2 + 1 + 1 + 2 = 6; over 4 fingers
    set line [device [merged merge_fingers.spice] X0]
    regexp {ad=(\S+).*as=(\S+)} $line -> ad as
    list [expr {4 * $ad}] [expr {4 * $as}]
} -result {4e-12 6e-12}

test mos-1.3 {another length stays a device of its own} -body {
    device [merged merge_fingers.spice] X4
} -result {X4 A G B VSS sg13_lv_nmos ad=1e-12 pd=4e-06 as=1e-12 ps=4e-06 w=5u l=0.2u pre_layout=0 m=2}

test mos-1.4 {a given m counts its copies, and a shorted device splits its node} -body {
    device [merged merge_fingers.spice] X9
} -result {X9 VSS VSS VSS VSS sg13_lv_pmos ad=2e-12 pd=5e-06 as=2e-12 ps=5e-06 w=2u l=0.3u pre_layout=0 m=2}

test mos-1.5 {merged members leave no line behind} -body {
    set netlist [merged merge_fingers.spice]
    list [device $netlist X1] [device $netlist X2] [device $netlist X3] [device $netlist X5]
} -result {{} {} {} {}}

# ----------------------------------------------------------------------------
# Capacitors and wiring
# ----------------------------------------------------------------------------

test mim-1.1 {units between the same plates merge, with the top plate first} -body {
    set netlist [merged merge_fingers.spice]
    list [device $netlist X6] [device $netlist X8]
} -result {{X6 OUT A cap_cmim l=5.72u w=5.72u m=2} {X8 A OUT cap_cmim l=5.72u w=5.72u m=1}}

test wiring-1.1 {wiring capacitances and the subcircuit lines pass through} -body {
    set netlist [merged merge_fingers.spice]
    list [device $netlist C0] [device $netlist C1] [lindex [split $netlist \n] 1]
} -result {{C0 A VSS 1.5f} {C1 OUT B 0.25f} {.subckt cell A B G OUT VDD VSS}}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test bad-1.1 {a size that is not a number} -body {
    merged merge_garbled.spice
} -returnCodes error -match glob -result {*'one' is not a number}

test bad-1.2 {a transistor without its drain area} -body {
    merged merge_noarea.spice
} -returnCodes error -match glob -result {*X0 has no ad}

test bad-1.3 {no subcircuit} -body {
    merge::netlist "X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.3u"
} -returnCodes error -match glob -result {*holds 0 subcircuits, not one}

test bad-1.4 {missing netlist} -body {
    merge::main [list [file join $cases no_such.spice] /tmp/merge_never_written.spice]
} -returnCodes error -match glob -result {*does not exist}

cleanupTests
