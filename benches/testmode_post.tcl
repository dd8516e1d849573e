# ============================================================================
# testmode_post.tcl            Test-mode tone from DOUT, as the logic sees it
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

proc fail {message} {
    puts stderr "testmode_post: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir $::env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Records of the run
# ----------------------------------------------------------------------------

set log [file join $dir run.log]
if {![file isfile $log]} {
    fail "$log does not exist"
}
set channel [open $log]
set text [read $channel]
close $channel
if {![regexp -line {^test_start_s = (\S+)$} $text -> start] || ![string is double -strict $start]} {
    fail "the run log gives no test start"
}

if {[catch {measure::read_wrdata [file join $dir testmode_dout.txt]} record]} {
    fail $record
}
lassign $record times columns
lassign $columns dout clock

# ----------------------------------------------------------------------------
# Correlation
# ----------------------------------------------------------------------------

# The test logic registers BIT on falling clock edges. TEST_EN is taken on
# the second edge after it rises, and window sample k is the bit that edge
# k + 67 registered.
set half [expr {$::env(SIGNOFF_VDD) / 2.0}]
set edges [measure::falling_edges $times $clock $half $start]
if {[llength $edges] < 67 + 128} {
    fail "the record holds [llength $edges] falling edges after test start, not the 195 that the window needs"
}
set instants [lrange $edges 66 [expr {66 + 127}]]
set bits [measure::bits [measure::sample $times $dout $instants] $half]
set power [measure::triangle_power $bits]
if {$power <= 0} {
    fail "the correlation of DOUT is zero"
}

# Nominal (2080 x 0.495)^2, the centre of the test logic's 1 dB window
set nominal [expr {pow(2080 * 0.495, 2)}]
puts "correlation_power = $power"
puts "correlation_db = [format %.3f [expr {10.0 * log10($power / $nominal)}]]"
