# ============================================================================
# crossed.test                 Record lines of the crossed-corner runs
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts crossed.tcl]

proc capture {name} {
    crossed::read_text [file join $::cases $name]
}

set delay_row "row comparator_delay, met on the schematic: 0.447373 ns (at most 0.7) at ss_high_cold"
set sign_row  "row comparator_sign, met on the schematic: 0 count (at most 0) at ss_high_cold"
set folder    build/crossed/ss_high_cold/quant

# ----------------------------------------------------------------------------
# row_lines
# ----------------------------------------------------------------------------

test row_lines-1.1 {the row lines of a captured run, as printed} -body {
    crossed::row_lines [capture crossed_quant.txt]
} -result [list $delay_row $sign_row]

test row_lines-2.1 {indented, capitalised and bare row words are not row lines} -body {
    crossed::row_lines [capture crossed_garbled.txt]
} -result {}

test row_lines-2.2 {empty output} -body {
    crossed::row_lines [capture crossed_empty.txt]
} -result {}

# ----------------------------------------------------------------------------
# record_lines
# ----------------------------------------------------------------------------

test record_lines-1.1 {a run that exited 0 gives its rows as a literal block} -body {
    crossed::record_lines quant [capture crossed_quant.txt] "" $folder
} -result [list quant:: "" "    $delay_row" "    $sign_row" ""]

test record_lines-1.2 {a run that exited non-zero keeps its rows and names its folder} -body {
    crossed::record_lines quant [capture crossed_quant.txt] \
        "signoff sim exited with status 1" $folder
} -result [list \
    "quant: signoff sim exited with status 1. The run folder is ``$folder``." \
    "" :: "" "    $delay_row" "    $sign_row" ""]

test record_lines-2.1 {garbled output is recorded as giving no row} -body {
    crossed::record_lines quant [capture crossed_garbled.txt] "" $folder
} -result [list "quant: no row line was printed. The run folder is ``$folder``." ""]

test record_lines-2.2 {empty output of a failed run} -body {
    crossed::record_lines quant [capture crossed_empty.txt] \
        "signoff sim exited with status 1" $folder
} -result [list \
    "quant: no row line was printed, and signoff sim exited with status 1. The run folder is ``$folder``." ""]

test record_lines-2.3 {a run that never started} -body {
    crossed::record_lines quant "" "signoff sim did not run" $folder
} -result [list \
    "quant: no row line was printed, and signoff sim did not run. The run folder is ``$folder``." ""]

cleanupTests
