# ============================================================================
# all.tcl                      Runs every test file under tests/
# ============================================================================

set here  [file dirname [file normalize [info script]]]
set shell [info nameofexecutable]

set passed 0
set failed 0

foreach test_file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $test_file]

    # Each file runs in its own shell, so one that dies cannot hide the rest
    if {[catch {exec $shell $test_file 2>@1} output]} {
        set output [string trimright $output]
    }
    puts $output

    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total file_passed skipped file_failed]} {
        incr passed $file_passed
        incr failed $file_failed
    } else {
        puts "$name: no summary, counted as one failure"
        incr failed
    }
}

if {$passed + $failed == 0} {
    puts "no test ran"
    incr failed
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
