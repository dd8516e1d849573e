# ============================================================================
# draw.tcl                     Drawing helpers of the layout scripts
# ============================================================================
# Lengths are integer nanometres. The caller sets side to 1, or to -1 to
# mirror x.

proc um {value} {
    return [format %.3fum [expr {$value / 1000.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    global side
    set x0 [expr {$side * $x0}]
    set x1 [expr {$side * $x1}]
    box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
               [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

# Wires end 150 nm past their last via, for the 50 nm endcap, and are at
# least 800 nm long, for the 0.144 um2 minimum area of Metal2 to Metal5.
proc span {a b} {
    set low   [expr {min($a,$b) - 150}]
    set high  [expr {max($a,$b) + 150}]
    set short [expr {max(0, 800 - ($high - $low))}]
    return [list [expr {$low - $short / 2}] [expr {$high + $short - $short / 2}]]
}

proc vline {layer x y0 y1} {
    lassign [span $y0 $y1] low high
    rect $layer [expr {$x - 100}] $low [expr {$x + 100}] $high
}

proc hline {layer y x0 x1} {
    lassign [span $x0 $x1] low high
    rect $layer $low [expr {$y - 100}] $high [expr {$y + 100}]
}

proc place {cell x y} {
    global side
    set x [expr {$side * $x}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc label_at {text layer x y port} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# Tap strip under a row, with the well of a p row and a via up at its right
# end; returns the via's x and y
proc tap_strip {kind left right row_top tap_top} {
    set mid [expr {$tap_top - 300}]
    if {$kind eq "n"} {
        set diffusion psd
        set contact psc
    } else {
        rect nwell [expr {$left - 1000}] [expr {$tap_top - 1100}] $right [expr {$row_top + 300}]
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion [expr {$left - 300}] $tap_top [expr {$right - 300}] [expr {$tap_top - 600}]
    rect $contact [expr {$left - 200}] [expr {$mid - 150}] [expr {$right - 400}] [expr {$mid + 150}]
    rect m1 [expr {$left - 200}] [expr {$mid - 200}] [expr {$right - 400}] [expr {$mid + 200}]
    cut via1 [expr {$right - 600}] $mid
    return [list [expr {$right - 600}] $mid]
}
