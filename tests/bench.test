# ============================================================================
# bench.test                   Tests of the command benches' environment
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench.tcl]

set names {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT}

proc environment_of {values} {
    global names
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    foreach {name value} $values {
        set ::env($name) $value
    }
    return [bench::environment]
}

set complete {
    SIGNOFF_DIR /tmp/run SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice
    SIGNOFF_VDD 1.14 PDK_ROOT /opt/kits
}

# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

test environment-1 {a complete environment gives folder, supply and kit} -body {
    set result [environment_of $complete]
    list [dict get $result dir] [dict get $result vdd] [dict get $result kit]
} -result {/tmp/run 1.14 /opt/kits/ihp-sg13g2/libs.tech/ngspice}

# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

test environment-2 {a missing supply fails} -body {
    environment_of [dict remove $complete SIGNOFF_VDD]
} -returnCodes error -result {SIGNOFF_VDD is not set}

test environment-3 {an empty netlist path fails} -body {
    environment_of [dict replace $complete SIGNOFF_NETLIST ""]
} -returnCodes error -result {SIGNOFF_NETLIST is not set}

test environment-4 {a supply with its unit fails} -body {
    environment_of [dict replace $complete SIGNOFF_VDD 1.14V]
} -returnCodes error -result {SIGNOFF_VDD is not a supply voltage (1.14V)}

test environment-5 {a negative supply fails} -body {
    environment_of [dict replace $complete SIGNOFF_VDD -1.2]
} -returnCodes error -result {SIGNOFF_VDD is not a supply voltage (-1.2)}

test environment-6 {a missing kit root fails} -body {
    environment_of [dict remove $complete PDK_ROOT]
} -returnCodes error -result {PDK_ROOT is not set}

cleanupTests
