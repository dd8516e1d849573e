# ============================================================================
# ota.tcl                      Layout of the first resonator's OTA
# ============================================================================

set netlist build/cells/ota.spice
set outdir  build/layout
set stdcell_gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# Lengths are integer nanometres on the 5 nm grid.
set lane        500
set spine_pitch 500
set well_gap    2200

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the top: kind (p, n, or c for capacitors), the P half's groups
# and the centre's group. A group is its tap net and its devices from left
# to right. The N half mirrors the P half about x = 0 with every name
# exchanged for its twin. Each row has a half channel of lanes above it for
# drains and gates and one below for sources and its tap.
#
# The input pair is split into five units each, ABBAB ABAAB from the left
# with A for M1. Its two halves mirror each other with the devices
# exchanged, and the centroids lie 0.2 unit pitches apart. M0 is split into
# one half per side. Each booster sits at the outer end of its cascode's
# rows.

set rows {
    p {{VDD {MBP1 M3}}}                    {VDD {M15}}
    p {{VDD {MBP9 MBP8 M5 MSP2 MSP5}}}     {VDD {M16}}
    p {{VDD {M0.1}}}                       {}
    p {{btp {MBP3 MBP2}} {cs {M1.1 M2.1 M2.2 M1.2 M2.3}}} {}
    n {{VSS {MBP7 MBP6 M7}}}               {VSS {M13 X1 X2 M17}}
    n {{VSS {MBP5 MBP4 M9}}}               {VSS {M14}}
    n {{VSS {MSP6 MSP4 MSP3 MSP1 M11}}}    {VSS {M18}}
    c {{- {CGP CP2 CP1}}}                  {}
}

set units {M0 2 M1 5 M2 5}

array set twins {
    M0.1 M0.2   M3 M4   M5 M6   M7 M8   M9 M10   M11 M12
    M1.1 M2.4   M1.2 M2.5   M2.1 M1.3   M2.2 M1.4   M2.3 M1.5
    CP1 CN1   CP2 CN2   CGP CGN
    fp fn   tp tn   OUTP OUTN   gp gn   btp btn   bap ban   bbp bbn   bmp bmn
    ap an   bp bn   INP INN
}
foreach {name other} [array get twins] {
    set twins($other) $name
}

# Nets of the P side take the left spine field, their twins the right one
set left_nets {INP fp tp OUTP gp btp bap bbp bmp ap bp}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

proc sizes {words} {
    set size {}
    foreach word $words {
        lassign [split $word =] key value
        dict set size $key [string trimright $value u]
    }
    return $size
}

proc read_netlist {path} {
    global device capacitor inverter ports
    set channel [open $path r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {[regexp {^X(M\S+)$} $first -> name]} {
            lassign $words - d g s b model
            set size [sizes [lrange $words 6 end]]
            dict with size {
                set device($name) [dict create d $d g $g s $s b $b model $model \
                    w [expr {double($w) / $ng}] l $l nf $ng]
            }
        } elseif {[regexp {^X(C\S+)$} $first -> name] && [lindex $words 3] eq "cap_cmim"} {
            lassign $words - top bottom
            set size [sizes [lrange $words 4 end]]
            if {[dict get $size w] != [dict get $size l]} {
                error "$name is not square"
            }
            set capacitor($name) [dict create top $top bottom $bottom w [dict get $size w]]
        } elseif {[lindex $words end] eq "sg13g2_inv_1"} {
            lassign $words - y a vdd vss
            set inverter($first) [dict create A $a Y $y VDD $vdd VSS $vss]
        } elseif {[string match X* $first]} {
            error "$path: $first has no drawing"
        }
    }
    if {![info exists ports]} {
        error "$path holds no subcircuit"
    }
}

proc twin {name} {
    global twins
    if {[info exists twins($name)]} {
        return $twins($name)
    }
    if {[regexp {^M([BS])P(\d+)$} $name -> kind k]} {
        return M${kind}N$k
    }
    return $name
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# Items are drawn in the P half's frame, right edge first; side -1 mirrors
# x for the N half.

set side 1

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Generated cells
# ----------------------------------------------------------------------------
# One cell for each size: {cell bottom top}

proc measure {cell} {
    load $cell
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    return [list $cell [expr {round($y0 * 1000)}] [expr {round($y1 * 1000)}]]
}

proc kind_of {name} {
    global device
    return [expr {[string match *pmos [dict get $device($name) model]] ? "p" : "n"}]
}

proc mos_cell {name} {
    global device generated children
    dict with device($name) {
        set key [kind_of $name],$w,$l,$nf
        if {![info exists generated($key)]} {
            set cell [magic::gencell_makecell sg13g2::sg13_lv_[kind_of $name]mos w $w l $l nf $nf \
                guard 0 topc 1 botc 0 doports 0 conn_gates 1 viagate 0]
            set generated($key) [measure $cell]
            lappend children $cell
        }
    }
    return $generated($key)
}

proc cap_cell {name} {
    global capacitor generated children
    set w [dict get $capacitor($name) w]
    if {![info exists generated(c,$w)]} {
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w doports 0]
        set generated(c,$w) [measure $cell]
        lappend children $cell
    }
    return $generated(c,$w)
}

# Half the MIM side beyond the 5.72 um unit that the strap offsets were
# first drawn for
proc cap_growth {name} {
    global capacitor
    return [expr {round([dict get $capacitor($name) w] * 500) - 2860}]
}

proc item_width {name} {
    global device inverter capacitor
    if {[info exists device($name)]} {
        dict with device($name) {
            return [expr {$nf * (round($l * 1000) + 380) + 1380}]
        }
    } elseif {[info exists inverter($name)]} {
        return 3240
    } else {
        return [expr {9970 + 2 * [cap_growth $name]}]
    }
}

proc item_height {name} {
    global device inverter
    if {[info exists device($name)]} {
        lassign [mos_cell $name] cell bottom top
        return [expr {$top - $bottom}]
    } elseif {[info exists inverter($name)]} {
        return 4280
    } else {
        return [expr {6920 + 2 * [cap_growth $name]}]
    }
}

# Nets that an item takes to the half channel above it and to the one below
proc item_nets {name} {
    global device inverter capacitor
    if {[info exists device($name)]} {
        dict with device($name) {
            return [list [list $d $g] [list $s]]
        }
    } elseif {[info exists inverter($name)]} {
        dict with inverter($name) {
            return [list [list $A $Y $VDD] [list $VSS]]
        }
    } else {
        dict with capacitor($name) {
            return [list [list $top $bottom] {}]
        }
    }
}

# ----------------------------------------------------------------------------
# Items
# ----------------------------------------------------------------------------
# A stub runs from its terminal to the net's lane in the row's half channel;
# stubs are Metal2, except the capacitors' Metal4. Every lane's stubs are
# kept, at their absolute x, for the lanes drawn last.

proc stub {half net x y {layer m2}} {
    global side stubs lane_y row in_centre outer_nets m4_stubs
    set y_lane [dict get $lane_y($row,$half) $net]
    vline $layer $x $y $y_lane
    cut [expr {$layer eq "m2" ? "via2" : "via3"}] $x $y_lane
    dict lappend stubs $row,$half,$net [expr {$side * $x}]
    if {$layer eq "m4"} {
        lappend m4_stubs [list [expr {$side * $x}] $y $y_lane]
    }
    if {!$in_centre} {
        dict set outer_nets $net 1
    }
}

# Even columns are drains and go up, odd ones sources and go down. The gate
# bar is tapped beside the last column, clear of every drain stub.
proc draw_mos {name x row_top} {
    global device
    lassign [mos_cell $name] cell bottom top
    dict with device($name) {
        set pitch [expr {round($l * 1000) + 380}]
        set last  [expr {$x - 1030}]
        set first [expr {$last - $nf * $pitch}]
        set y     [expr {$row_top - $top}]
        place $cell [expr {($first + $last) / 2}] $y

        for {set i 0} {$i <= $nf} {incr i} {
            set column [expr {$first + $i * $pitch}]
            if {$i % 2 == 0} {
                stub up $d $column $y
            } else {
                stub down $s $column $y
            }
        }

        set bar [expr {$row_top - 150}]
        rect m1 [expr {$last - 100}] [expr {$bar - 80}] [expr {$last + 330}] [expr {$bar + 80}]
        rect m1 [expr {$last + 330}] [expr {$bar - 150}] [expr {$last + 730}] [expr {$bar + 150}]
        cut via1 [expr {$last + 530}] $bar
        stub up $g [expr {$last + 530}] $bar
    }
    return [expr {$first - 350}]
}

# The kit's inverter, top rail at the row's top. Both rails are carried
# 0.8 um to the right, where their vias clear the A and Y stubs.
proc draw_inverter {name x row_top} {
    global inverter side
    if {$side != 1} {
        error "$name can only be drawn unmirrored"
    }
    set x0 [expr {$x - 2440}]
    set y0 [expr {$row_top - 4000}]
    place sg13g2_inv_1 $x0 $y0
    rect m1 [expr {$x0 + 1440}] [expr {$y0 + 3560}] [expr {$x0 + 2240}] [expr {$y0 + 4000}]
    rect m1 [expr {$x0 + 1440}] [expr {$y0 - 220}]  [expr {$x0 + 2240}] [expr {$y0 + 220}]
    dict with inverter($name) {
        foreach {half net dx dy} [list up $A 470 1685 up $Y 970 1700 up $VDD 2000 3780 down $VSS 2000 0] {
            cut via1 [expr {$x0 + $dx}] [expr {$y0 + $dy}]
            stub $half $net [expr {$x0 + $dx}] [expr {$y0 + $dy}]
        }
    }
    return [expr {$x0 - 800}]
}

# A MIM capacitor, top-aligned. Its top plate goes out through a TopMetal1
# strap to a TopVia1 on its own Metal5 island and its bottom plate through
# a Metal5 tab, both on the side towards the centre; Metal4 stubs take them
# up to the lanes. Vias stay 0.81 um from the MIM (Magic's MIM.i) and
# TopVia1 1.17 um from the MIM contact.
proc draw_capacitor {name x row_top} {
    global capacitor
    lassign [cap_cell $name] cell
    set d  [cap_growth $name]
    set cx [expr {$x - 5510 - $d}]
    set cy [expr {$row_top - 3460 - $d}]
    # A MIM below the unit moves the strap down with its top edge, so
    # that no TopMetal1 sliver under 1.64 um sticks out above it
    set ty [expr {$cy + min($d, 0)}]
    place $cell $cx $cy
    rect m6   [expr {$cx + 2000 + $d}] [expr {$ty + 1000}] [expr {$cx + 4840 + $d}] [expr {$ty + 2640}]
    rect m5   [expr {$cx + 3900 + $d}] [expr {$ty + 900}]  [expr {$cx + 4520 + $d}] [expr {$ty + 2130}]
    rect via5 [expr {$cx + 3900 + $d}] [expr {$ty + 1510}] [expr {$cx + 4520 + $d}] [expr {$ty + 2130}]
    rect m5   [expr {$cx + 3400 + $d}] [expr {$cy - 3460 - $d}] [expr {$cx + 5010 + $d}] [expr {$cy - 2760 - $d}]
    cut via4 [expr {$cx + 4210 + $d}] [expr {$ty + 1100}]
    cut via4 [expr {$cx + 4810 + $d}] [expr {$cy - 3100 - $d}]
    dict with capacitor($name) {
        stub up $top    [expr {$cx + 4210 + $d}] [expr {$ty + 1100}] m4
        stub up $bottom [expr {$cx + 4810 + $d}] [expr {$cy - 3100 - $d}] m4
    }
    return [expr {$cx - 3460 - $d - 1000}]
}

proc draw_item {name x row_top} {
    global device inverter
    if {[info exists device($name)]} {
        return [draw_mos $name $x $row_top]
    } elseif {[info exists inverter($name)]} {
        return [draw_inverter $name $x $row_top]
    }
    return [draw_capacitor $name $x $row_top]
}

# Tap strip under a group, and the group's own well on a p row
proc draw_tap {kind net left right row_top tap_top} {
    lassign [tap_strip $kind $left $right $row_top $tap_top] x mid
    stub down $net $x $mid
}

# Devices of a group from its right edge leftwards; returns its left edge
proc draw_group {kind group right row_top tap_top} {
    global device
    lassign $group net items
    set x $right
    foreach name [lreverse $items] {
        if {[info exists device($name)] && [kind_of $name] ne $kind} {
            error "$name is not on a $kind row"
        }
        if {[info exists device($name)] && [dict get $device($name) b] ne $net} {
            error "$name has its bulk on [dict get $device($name) b], not on $net"
        }
        set x [draw_item $name $x $row_top]
    }
    if {$kind ne "c"} {
        draw_tap $kind $net $x $right $row_top $tap_top
    }
    return $x
}

proc group_width {group} {
    set width 0
    foreach name [lindex $group 1] {
        incr width [item_width $name]
    }
    return $width
}

proc mirrored {groups} {
    set result {}
    foreach group $groups {
        lassign $group net items
        set names {}
        foreach name $items {
            lappend names [twin $name]
        }
        lappend result [list [twin $net] $names]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Tracks of a half channel from the top, each one net or a net with its
# twin. A P side net that only the P half uses shares its track with its
# twin, which only the N half uses, so that both see the same neighbours.
# The others are mirrored about the shared nets in the middle, ports
# outermost, with the shared tracks split between the two sides' ports and
# internal nets, which keeps the inputs off the folding nodes' lanes.
proc lane_tracks {p_nets n_nets c_nets} {
    global left_nets ports
    set all [concat $p_nets $n_nets $c_nets]
    set pairs {}
    set shared {}
    foreach part {inner port} {
        set left($part) {}
        set right($part) {}
    }
    foreach net [lsort -unique $all] {
        set other [twin $net]
        set part [expr {$net in $ports ? "port" : "inner"}]
        if {$other eq $net} {
            lappend shared [list $net]
        } elseif {$net in $left_nets} {
            if {$net ni $n_nets && $net ni $c_nets && $other ni $p_nets && $other ni $c_nets} {
                lappend pairs [list $net $other]
            } else {
                lappend left($part) [list $net]
                if {$other in $all} {
                    set right($part) [linsert $right($part) 0 [list $other]]
                }
            }
        } elseif {$other ni $all} {
            lappend right($part) [list $net]
        }
    }
    # The phase lines swing rail to rail next to the common-mode nodes, so
    # they get tracks of their own with two empty tracks on each side.
    set quiet {}
    set clocks {}
    foreach track $shared {
        if {[lindex $track 0] in {HOLD REFRESH holdb refreshb}} {
            lappend clocks $track
        } else {
            lappend quiet $track
        }
    }
    if {[llength $clocks]} {
        set middle [expr {[llength $quiet] / 2}]
        set shared [concat [lrange $quiet 0 $middle-1] {{} {}} $clocks {{} {}} \
                           [lrange $quiet $middle end]]
    }
    set half [expr {([llength $pairs] + 1) / 2}]
    set tracks [concat $left(port) [lrange $pairs 0 $half-1] $left(inner) $shared \
                       $right(inner) [lrange $pairs $half end] $right(port)]

    # The boosters' reference lies between the folding nodes' lanes, and
    # their swing after a large step coupled 36 fF from each onto it. It
    # gets two empty tracks on each side, as the phase lines do.
    set spaced {}
    foreach track $tracks {
        if {"ref" in $track} {
            lappend spaced {} {} $track {} {}
        } else {
            lappend spaced $track
        }
    }
    return $spaced
}

# Draws one row with its top at y; returns the y below its lower half channel
proc draw_row {kind half_groups centre y} {
    global lane lane_y row side in_centre well_gap extent

    set tallest 0
    foreach part {p n c} groups [list $half_groups [mirrored $half_groups] [list $centre]] {
        set nets($part,up) {}
        set nets($part,down) {}
        foreach group $groups {
            lassign $group net items
            if {$kind ne "c" && $net ne ""} {
                lappend nets($part,down) $net
            }
            foreach name $items {
                lassign [item_nets $name] above below
                lappend nets($part,up) {*}$above
                lappend nets($part,down) {*}$below
                set tallest [expr {max($tallest, [item_height $name])}]
            }
        }
    }

    # Lanes from the top
    incr y -200
    set lane_y($row,up) {}
    foreach track [lane_tracks $nets(p,up) $nets(n,up) $nets(c,up)] {
        foreach net $track {
            dict set lane_y($row,up) $net [expr {$y - $lane / 2}]
        }
        incr y -$lane
    }
    set row_top [expr {$y - 400}]
    set tap_top [expr {$row_top - $tallest - 500}]
    set y [expr {$kind eq "c" ? $tap_top : $tap_top - 1100}]
    set lane_y($row,down) {}
    foreach track [lane_tracks $nets(p,down) $nets(n,down) $nets(c,down)] {
        foreach net $track {
            dict set lane_y($row,down) $net [expr {$y - $lane / 2}]
        }
        incr y -$lane
    }

    # Centre, then the P half from the centre outwards, then its mirror
    set side 1
    set half_right -1000
    if {$centre ne ""} {
        set in_centre 1
        set width [group_width $centre]
        set right [expr {$width / 2}]
        draw_group $kind $centre $right $row_top $tap_top
        set half_right [expr {$right - $width - 1000 - $well_gap}]
    }
    set in_centre 0
    foreach side {1 -1} groups [list $half_groups [mirrored $half_groups]] {
        set right $half_right
        foreach group [lreverse $groups] {
            set left [draw_group $kind $group $right $row_top $tap_top]
            set right [expr {$left - 1000 - $well_gap}]
        }
    }
    set side 1
    set extent [expr {max($extent, 1000 - $left)}]
    return $y
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

crashbackups stop
drc off
read_netlist $netlist
foreach {name count} $units {
    set nf [dict get $device($name) nf]
    if {$nf % $count != 0} {
        error "$name has $nf fingers, which do not split into $count units"
    }
    for {set k 1} {$k <= $count} {incr k} {
        set device($name.$k) [dict replace $device($name) nf [expr {$nf / $count}]]
    }
    unset device($name)
}

# Each schematic device is placed once
set drawn {}
foreach {kind half_groups centre} $rows {
    foreach group [concat $half_groups [mirrored $half_groups] [list $centre]] {
        lappend drawn {*}[lindex $group 1]
    }
}
foreach name [concat [array names device] [array names capacitor] [array names inverter]] {
    if {[llength [lsearch -all -exact $drawn $name]] != 1} {
        error "$name is placed [llength [lsearch -all -exact $drawn $name]] times"
    }
}

file mkdir $outdir
cd $outdir
file delete -force ota.mag
gds readonly true
gds read $stdcell_gds
set children {sg13g2_inv_1}
foreach name $drawn {
    if {[info exists capacitor($name)]} {
        cap_cell $name
    }
    item_height $name
}

load ota
set stubs {}
set m4_stubs {}
set outer_nets {}
set extent 0
set y 0
set row 0
foreach {kind half_groups centre} $rows {
    set y [draw_row $kind $half_groups $centre $y]
    incr row
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
# A net with more than one lane, or a port, gets Metal4 spines: one in the
# left field for a P side net, its twin's at the same place in the right
# field, and both for a net shared by the two sides. A net that only the
# centre uses gets one spine at x = 0 instead.

set lanes {}
dict for {key xs} $stubs {
    lassign [split $key ,] index half net
    dict lappend lanes $net [list [dict get $lane_y($index,$half) $net] [lsort -integer $xs]]
}

# The folding nodes and the boosters' own nodes get their spines among
# their stubs instead. Their rows are narrower than the widest one, and the
# lanes out to the edge field were most of their load.
set local_nets {fp gp bap bbp bmp btp}

set field {}
foreach net $left_nets {
    if {$net ni $local_nets} {
        lappend field $net
    }
}
foreach net [lsort [dict keys $lanes]] {
    if {[twin $net] eq $net && ([llength [dict get $lanes $net]] > 1 || $net in $ports)} {
        lappend field $net
    }
}

# The phase lines' spines go outermost, two pitches clear of the rest.
# Among the others they lay on both sides of ref's spine and coupled 14 fF
# onto the boosters' reference.
set clock_nets {HOLD REFRESH holdb refreshb}
set quiet_field {}
set clock_field {}
foreach net $field {
    if {$net in $clock_nets} {
        lappend clock_field $net
    } else {
        lappend quiet_field $net
    }
}
set field [concat $quiet_field {{} {}} $clock_field]

set k 0
foreach net $field {
    if {$net eq ""} {
        incr k
        continue
    }
    if {![dict exists $lanes $net]
            || ([llength [dict get $lanes $net]] < 2 && $net ni $ports)
            || ([twin $net] eq $net && ![dict exists $outer_nets $net] && $net ni $ports)} {
        continue
    }
    set x [expr {-$extent - 1000 - $k * $spine_pitch}]
    set spine_x(L,$net) $x
    set spine_x(R,[twin $net]) [expr {-$x}]
    incr k
}

# Lane length added by a spine at x
proc spine_cost {net x} {
    global lanes
    set cost 0
    foreach item [dict get $lanes $net] {
        set xs [lindex $item 1]
        incr cost [expr {max(0, [lindex $xs 0] - $x) + max(0, $x - [lindex $xs end])}]
    }
    return $cost
}

proc spine_span {net} {
    global lanes
    set ys [lmap item [dict get $lanes $net] {lindex $item 0}]
    return [list [expr {[tcl::mathfunc::min {*}$ys] - 1000}] \
                 [expr {[tcl::mathfunc::max {*}$ys] + 1000}]]
}

# Metal4 already drawn at x over the span, the capacitors' stubs included
proc m4_taken {x span} {
    global m4_used spine_pitch
    lassign $span low high
    foreach item $m4_used {
        lassign $item used_x used_low used_high
        if {abs($used_x - $x) < $spine_pitch && $used_low < $high && $used_high > $low} {
            return 1
        }
    }
    return 0
}

set m4_used {}
foreach item $m4_stubs {
    lassign $item x y0 y1
    lappend m4_used [list $x [expr {min($y0, $y1) - 1000}] [expr {max($y0, $y1) + 1000}]]
}
foreach net $local_nets {
    set best {}
    foreach item [dict get $lanes $net] {
        foreach x [lindex $item 1] {
            set cost [spine_cost $net $x]
            if {$best eq "" || $cost < [lindex $best 1]} {
                set best [list $x $cost]
            }
        }
    }
    lassign [spine_span $net] low high
    set span [list $low $high]
    # Half a pitch off the stub, so that no via3 lands on a via2
    set x0 [expr {min([lindex $best 0] + $spine_pitch / 2, -$spine_pitch)}]
    for {set step 0} {1} {incr step} {
        set x [expr {$x0 + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]
        if {$x <= -$spine_pitch && ![m4_taken $x $span] && ![m4_taken [expr {-$x}] $span]} {
            break
        }
    }
    set spine_x(L,$net) $x
    set spine_x(R,[twin $net]) [expr {-$x}]
    lappend m4_used [list $x $low $high] [list [expr {-$x}] $low $high]
}

foreach net [dict keys $lanes] {
    if {[llength [dict get $lanes $net]] > 1 && ![info exists spine_x(L,$net)]
            && ![info exists spine_x(R,$net)]} {
        set spine_x(C,$net) 0
    }
}

# Lanes out to their spines. A shared net's lanes reach both of its
# spines, so each such lane runs the full width and loads the P and N nets
# beside it alike.
dict for {net net_lanes} $lanes {
    foreach item $net_lanes {
        lassign $item y ends
        foreach which {L R C} {
            if {[info exists spine_x($which,$net)]} {
                lappend ends $spine_x($which,$net)
                cut via3 $spine_x($which,$net) $y
                lappend spine_ends($which,$net) $y
            }
        }
        set ends [lsort -integer $ends]
        hline m3 $y [lindex $ends 0] [lindex $ends end]
    }
}

foreach key [array names spine_ends] {
    set ends [lsort -integer $spine_ends($key)]
    vline m4 $spine_x($key) [lindex $ends 0] [lindex $ends end]
    set spine_top($key) [lindex $ends end]
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports in the schematic's order, each once on a spine. The control node
# and its reference are labelled too, because benches set their levels.

foreach net [concat $ports {ctrl cmref}] {
    foreach which {L R C} {
        if {[info exists spine_top($which,$net)]} {
            label_at $net metal4 $spine_x($which,$net) [expr {$spine_top($which,$net) + 120}] \
                [expr {$net in $ports}]
            break
        }
    }
}

select top cell
writeall force ota {*}[lsort -unique $children]
quit -noprompt
