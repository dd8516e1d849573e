# ============================================================================
# bench.tcl                    Run environment of the command benches
# ============================================================================

namespace eval bench {
    namespace export environment
}

# Returns the run folder, the supply and the kit's ngspice folder that signoff
# gives a command bench, and raises an error that names what is missing.
proc bench::environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is not a supply voltage ($vdd)"
    }
    return [dict create dir $::env(SIGNOFF_DIR) vdd $vdd \
                kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]]
}
