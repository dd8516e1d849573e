# ============================================================================
# bank1.tcl                    Layout of the first resonator's capacitor banks
# ============================================================================

set netlist build/cells/bank1.spice
set outdir  build/layout

# Lengths are integer nanometres on the 5 nm grid.
set unit_size   5720
set unit_dx     9200
set unit_dy     7600
set first_row   38000
set lane        500
set wide_lane   1500
set band_lane   5000
set track       2100
set spine_pitch 2500

# ----------------------------------------------------------------------------
# Capacitor plan
# ----------------------------------------------------------------------------
# Top row first, dummies as --- and empty sites as .... S is Cs1, T is Ct,
# F is Cf1; then the side, P or N (x or y for Cf1), and the bank. Every
# capacitor's units sum to zero in x, in y and in x*y about the centre.
# Mirroring about the vertical axis swaps P and N, and about the horizontal
# axis A and B. The routing channel runs along the horizontal axis, in
# place of the nine middle rows, so every site keeps the 7.6 um row pitch.
#
# A capacitor's units stand in vertical runs, whose bottom plates share one
# Metal5 plate and whose top plates share one TopMetal1 strap. Runs of Cf1
# and Ct end on the centre channel and runs of Cs1 on the outer edge, so
# every run has one short stub to its lane and the units themselves carry
# the net along the run. Ct has seven units, which no set of runs that all
# touch the channel can balance, so its two middle columns stack three runs
# each. Sites between two runs stay empty, since a dummy there could not
# reach the ring.

set plan {
    --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- ---
    --- SNB SPB SNA SPA --- SNB SPB SNA SPA ... SNA SPA SNB SPB --- SNA SPA SNB SPB ---
    --- SNB SPB SNA SPA --- SNB SPB SNA SPA ... SNA SPA SNB SPB --- SNA SPA SNB SPB ---
    --- FNA SPB ... SPA --- SNB ... SNA ... ... ... SPA ... SPB --- SNA ... SNB FPA ---
    --- FNA ... ... ... FNB ... ... ... ... ... ... ... ... ... FPB ... ... ... FPA ---
    --- FNA ... FPA ... FNB ... ... ... ... ... ... ... ... ... FPB ... FNA ... FPA ---
    --- FNA ... FPA ... FNB ... FNB ... ... ... ... ... FPB ... FPB ... FNA ... FPA ---
    --- FNA FPB FPA FPA FNB ... FNB ... ... ... ... ... FPB ... FPB FNA FNA FNB FPA ---
    --- FNA FPB FPA FPA FNB ... FNB ... ... ... ... ... FPB ... FPB FNA FNA FNB FPA ---
    --- FNA FPB FPA FPA FNB FPB FNB ... TPB ... TNB ... FPB FNB FPB FNA FNA FNB FPA ---
    --- FNA FPB FPA FPA FNB FPB FNB TNB TPB ... TNB TPB FPB FNB FPB FNA FNA FNB FPA ---
    --- FNA FPB FPA FPA FNB FPB FNB TPA TNA ... TPA TNA FPB FNB FPB FNA FNA FNB FPA ---
    --- FNA FPB FPA FPA FNB FPB FNB TNA TPA ... TNA TPA FPB FNB FPB FNA FNA FNB FPA ---
    --- FNB FPA FPB FPB FNA FPA FNA TNB TPB ... TNB TPB FPA FNA FPA FNB FNB FNA FPB ---
    --- FNB FPA FPB FPB FNA FPA FNA TPB TNB ... TPB TNB FPA FNA FPA FNB FNB FNA FPB ---
    --- FNB FPA FPB FPB FNA FPA FNA TNA TPA ... TNA TPA FPA FNA FPA FNB FNB FNA FPB ---
    --- FNB FPA FPB FPB FNA FPA FNA ... TPA ... TNA ... FPA FNA FPA FNB FNB FNA FPB ---
    --- FNB FPA FPB FPB FNA ... FNA ... ... ... ... ... FPA ... FPA FNB FNB FNA FPB ---
    --- FNB FPA FPB FPB FNA ... FNA ... ... ... ... ... FPA ... FPA FNB FNB FNA FPB ---
    --- FNB ... FPB ... FNA ... FNA ... ... ... ... ... FPA ... FPA ... FNB ... FPB ---
    --- FNB ... FPB ... FNA ... ... ... ... ... ... ... ... ... FPA ... FNB ... FPB ---
    --- FNB ... ... ... FNA ... ... ... ... ... ... ... ... ... FPA ... ... ... FPB ---
    --- FNB SPA ... SPB --- SNA ... SNB ... ... ... SPB ... SPA --- SNB ... SNA FPB ---
    --- SNA SPA SNB SPB --- SNA SPA SNB SPB ... SNB SPB SNA SPA --- SNB SPB SNA SPA ---
    --- SNA SPA SNB SPB --- SNA SPA SNB SPB ... SNB SPB SNA SPA --- SNB SPB SNA SPA ---
    --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- --- ---
}

# Top plate first, as the schematic has it
array set plates {
    SPA {csp_ta csp_ba}   SPB {csp_tb csp_bb}   SNA {csn_ta csn_ba}   SNB {csn_tb csn_bb}
    TPA {ctp_ta ctp_ba}   TPB {ctp_tb ctp_bb}   TNA {ctn_ta ctn_ba}   TNB {ctn_tb ctn_bb}
    FPA {cfx_oa cfx_sa}   FPB {cfx_ob cfx_sb}   FNA {cfy_oa cfy_sa}   FNB {cfy_ob cfy_sb}
}

# Array spines from the array outwards on the P side; the N side mirrors
# them. A capacitor's two plates are six spines apart, and VSS is last.
set array_spines {
    cfx_oa cfx_ob ctp_ta ctp_tb csp_ta csp_tb
    cfx_sa cfx_sb ctp_ba ctp_bb csp_ba csp_bb VSS
}

# Channel tracks above the axis, from the axis outwards in the centre
# channel and from the ring outwards in the outer ones. Top plates come
# first and bottom plates second, so that a capacitor's two plates are
# eight tracks apart in the centre channel and four in the outer ones.
set centre_tracks {
    cfx_oa ctp_ta cfy_oa ctn_ta cfx_ob ctp_tb cfy_ob ctn_tb
    cfx_sa ctp_ba cfy_sa ctn_ba cfx_sb ctp_bb cfy_sb ctn_bb
}
set outer_tracks {csp_ta csn_ta csp_tb csn_tb csp_ba csn_ba csp_bb csn_bb}

# ----------------------------------------------------------------------------
# Switch rows
# ----------------------------------------------------------------------------
# Rows of the P side from the top: kind, switches from the array outwards,
# then the gates of the P side and of the N side at the outer end. The N
# side mirrors the switches (Mp to Mn, Mx to My). Bank B's rows repeat bank
# A's in the same order, so that both banks' wiring is alike. Cf1's
# switches stand nearest the spines, which keeps the lanes of its plates
# and of the outputs short. A trailing ~ turns a device so that its source
# goes up, which keeps a series node in one half channel.

set rows {
    p  {Mxo0ap Mxo1ap Mpgap Mpkap Mpaap Mpbap}
       {Msinapa Msinapb Msinnap Mscmapa Mscmapb Mscmnap}
       {Mtenbp Mtppa Mtppb Mtpnp}
    p  {Mpiap Mpcap Mprap}
       {}
       {}
    n  {Mptsa Mptva Mpian Mpcan Mpran Mpma}
       {Msinana Msinanb~ Msinnan Mscmana Mscmanb~ Mscmnan}
       {Mtenbn Mtpna Mtpnb~ Mtpnn}
    n  {Mxo0an Mxs0a Mxo1an Mxs1a Mpxa Mpya~ Mpva Mpha Mpgan Mpkan Mpaan Mpban Mpda Mpea~}
       {}
       {}
    p  {Mxo0bp Mxo1bp Mpgbp Mpkbp Mpabp Mpbbp}
       {Msinbpa Msinbpb Msinnbp Mscmbpa Mscmbpb Mscmnbp}
       {Mtonebp Mtnpa Mtnpb Mtnnp}
    p  {Mpibp Mpcbp Mprbp}
       {}
       {}
    n  {Mptsb Mptvb Mpibn Mpcbn Mprbn Mpmb}
       {Msinbna Msinbnb~ Msinnbn Mscmbna Mscmbnb~ Mscmnbn}
       {Mtonebn Mtnna Mtnnb~ Mtnnn}
    n  {Mxo0bn Mxs0b Mxo1bn Mxs1b Mpxb Mpyb~ Mpvb Mphb Mpgbn Mpkbn Mpabn Mpbbn Mpdb Mpeb~}
       {}
       {}
}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

proc read_netlist {path} {
    global device ports
    set channel [open $path r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {[regexp {^X(M\S+)$} [lindex $words 0] -> name]} {
            lassign $words - d g s b model
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key value
                set size($key) [string trimright $value u]
            }
            set device($name) [dict create d $d g $g s $s model $model \
                w [expr {$size(w) / $size(ng)}] l $size(l) nf $size(ng)]
        }
    }
    if {![info exists ports] || [array size device] == 0} {
        error "$path holds no bank1 subcircuit"
    }
}

proc mirrored {name} {
    if {[regexp {^M([px])(.*)$} $name -> first rest]} {
        return M[string map {p n x y} $first]$rest
    }
    return $name
}

proc terminals {name turned} {
    global device
    dict with device($name) {
        if {$turned} {
            return [list $s $g $d]
        }
        return [list $d $g $s]
    }
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# Switch blocks are drawn in the P side's frame, where x grows towards the
# array; side -1 mirrors x for the N side.

set side 1

source layout/draw.tcl

# Generated transistor of a schematic device: {cell bottom top}
proc mos_cell {name} {
    global device mos
    if {![info exists mos($name)]} {
        set kind [expr {[string match *pmos [dict get $device($name) model]] ? "pmos" : "nmos"}]
        dict with device($name) {
            set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $w l $l nf $nf \
                guard 0 topc 1 botc 0 doports 0 conn_gates 1 viagate 0]
        }
        load $cell
        select top cell
        lassign [select bbox] x0 y0 x1 y1
        set mos($name) [list $cell [expr {round($y0 * 1000)}] [expr {round($y1 * 1000)}]]
    }
    return $mos($name)
}

# ----------------------------------------------------------------------------
# Switch blocks
# ----------------------------------------------------------------------------
# Each row has a half channel above it for drains and gates and one below
# for sources and its tap. A net keeps one lane in each half channel that it
# uses; lanes run on Metal3 to the net's Metal4 spine beside the block, and
# device stubs on Metal2. Nets that also reach the array change to Metal5 at
# the transition column, because the array's own Metal3 lanes come to the
# same spines from the other side.

proc side_plan {which} {
    global rows
    set plan {}
    foreach {kind switches p_gates n_gates} $rows {
        set items {}
        foreach token $switches {
            set name [string trimright $token ~]
            lappend items [list [expr {$which eq "N" ? [mirrored $name] : $name}] [string match *~ $token]]
        }
        foreach token [expr {$which eq "N" ? $n_gates : $p_gates}] {
            lappend items [list [string trimright $token ~] [string match *~ $token]]
        }
        lappend plan [list $kind $items]
    }
    return $plan
}

# Lanes of a half channel, from the devices outwards below a row and
# towards them above it. Other nets keep a capacitor's two plates apart, and
# a lower half's tap supply lies next to the following upper half.
proc lane_order {nets tap} {
    global plate_role
    set groups {{} {} {}}
    foreach net [lsort -unique $nets] {
        if {$net eq $tap} {
            continue
        }
        set group [expr {[info exists plate_role($net)] ? 2 * $plate_role($net) : 1}]
        lset groups $group [concat [lindex $groups $group] $net]
    }
    lassign $groups tops others bottoms

    # Summing nodes and outputs alternate with quieter nets
    set loud  {}
    set quiet {}
    foreach net $others {
        if {$net in {SUMP SUMN OUTP OUTN}} {
            lappend loud $net
        } else {
            lappend quiet $net
        }
    }
    set others {}
    foreach net $loud {
        lappend others $net {*}[lrange $quiet 0 0]
        set quiet [lrange $quiet 1 end]
    }
    lappend others {*}$quiet

    if {$tap eq ""} {
        return [concat $tops $others $bottoms]
    }
    return [concat $bottoms $others $tops $tap]
}

# Half channels of a side from the top, as a dict {up0 nets down0 nets ...}
proc half_channels {plan} {
    set halves {}
    set index 0
    foreach row $plan {
        lassign $row kind items
        set tap [expr {$kind eq "n" ? "VSS" : "VDD"}]
        set up {}
        set down [list $tap]
        foreach item $items {
            lassign [terminals {*}$item] drain gate source
            lappend up $drain $gate
            lappend down $source
        }
        lappend halves up$index [lane_order $up ""] down$index [lane_order $down $tap]
        incr index
    }
    return $halves
}

proc tallest {items} {
    set height 0
    foreach item $items {
        lassign [mos_cell [lindex $item 0]] cell bottom top
        set height [expr {max($height, $top - $bottom)}]
    }
    return $height
}

# Plates, summing nodes and outputs get wide lanes, because a lane's
# coupling to its neighbours counts against the OTA's load.
proc pitch {net} {
    global lane wide_lane plate_role
    if {[info exists plate_role($net)] || $net in {SUMP SUMN OUTP OUTN}} {
        return $wide_lane
    }
    return $lane
}

proc block_height {plan halves} {
    set height 0
    set index 0
    foreach row $plan {
        lassign $row kind items

        # Lanes, the device row, and draw_block's gaps about them and the tap
        foreach net [concat [dict get $halves up$index] [dict get $halves down$index]] {
            incr height [pitch $net]
        }
        incr height [expr {2200 + [tallest $items]}]
        incr index
    }
    return $height
}

# One transistor with its right edge at x; returns the next device's right
# edge. Even columns go up and odd ones down. The gate bar is tapped beside
# the last column, clear of every drain stub.
proc draw_device {name turned x row_top up down} {
    upvar $up lane_up $down lane_down stubs stubs
    lassign [terminals $name $turned] drain gate source
    lassign [mos_cell $name] cell bottom top
    # Finger pitch of the kit's generator, the gate length plus 380 nm
    set pitch [expr {round([dict get $::device($name) l] * 1000) + 380}]
    set nf    [dict get $::device($name) nf]
    set last  [expr {$x - 1030}]
    set first [expr {$last - $nf * $pitch}]
    set y     [expr {$row_top - $top}]
    place $cell [expr {($first + $last) / 2}] $y

    for {set i 0} {$i <= $nf} {incr i} {
        set column [expr {$first + $i * $pitch}]
        if {$i % 2 == 0} {
            dict lappend stubs up,$drain $column
            vline m2 $column $y [dict get $lane_up $drain]
        } else {
            dict lappend stubs down,$source $column
            vline m2 $column $y [dict get $lane_down $source]
        }
    }

    set bar [expr {$row_top - 150}]
    rect m1 [expr {$last - 100}] [expr {$bar - 80}] [expr {$last + 330}] [expr {$bar + 80}]
    rect m1 [expr {$last + 330}] [expr {$bar - 150}] [expr {$last + 730}] [expr {$bar + 150}]
    cut via1 [expr {$last + 530}] $bar
    dict lappend stubs up,$gate [expr {$last + 530}]
    vline m2 [expr {$last + 530}] $bar [dict get $lane_up $gate]
    return [expr {$first - 350}]
}

# Tap strip under a row, tied to its lane at the spine end
proc draw_tap {kind left right row_top tap_top lane_down} {
    upvar stubs stubs
    set net [expr {$kind eq "n" ? "VSS" : "VDD"}]
    lassign [tap_strip $kind $left $right $row_top $tap_top] x mid
    dict lappend stubs down,$net $x
    vline m2 $x $mid [dict get $lane_down $net]
}

proc draw_block {which plan halves y} {
    global link spine_x transition_x block_right lane_ends

    set index 0
    foreach row $plan {
        lassign $row kind items

        # Rows and lanes from the top
        incr y -200
        set up {}
        foreach net [dict get $halves up$index] {
            dict set up $net [expr {$y - [pitch $net] / 2}]
            incr y -[pitch $net]
        }
        set row_top [expr {$y - 400}]
        set tap_top [expr {$row_top - [tallest $items] - 500}]
        set y [expr {$tap_top - 1100}]
        set down {}
        foreach net [dict get $halves down$index] {
            dict set down $net [expr {$y - [pitch $net] / 2}]
            incr y -[pitch $net]
        }

        # Devices from the spines outwards
        set stubs {}
        set x $block_right
        foreach item $items {
            set x [draw_device {*}$item $x $row_top up down]
        }
        draw_tap $kind $x $block_right $row_top $tap_top $down

        # Lanes to their spines, or through the transition column in Metal5
        dict for {key xs} $stubs {
            lassign [split $key ,] half net
            set y_lane [dict get [expr {$half eq "up" ? $up : $down}] $net]
            set xs [lsort -integer $xs]
            foreach x $xs {
                cut via2 $x $y_lane
            }
            if {[info exists link($which,$net)]} {
                set turn [expr {$transition_x - 400}]
                hline m3 $y_lane [lindex $xs 0] $turn
                cut via3 $turn $y_lane
                hline m4 $y_lane $turn $transition_x
                cut via4 $transition_x $y_lane
                hline m5 $y_lane $transition_x $spine_x($which,$net)
                cut via4 $spine_x($which,$net) $y_lane
                lappend lane_ends($which,$net) $y_lane
            } elseif {[info exists spine_x($which,$net)]} {
                hline m3 $y_lane [lindex $xs 0] $spine_x($which,$net)
                cut via3 $spine_x($which,$net) $y_lane
                lappend lane_ends($which,$net) $y_lane
            } else {
                hline m3 $y_lane [lindex $xs 0] [lindex $xs end]
            }
        }
        incr index
    }
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Column i runs from the left edge to the right, row j from the axis
# outwards, negative below it. A run's end unit takes a TopMetal1 tab out to
# a TopVia1 on its own Metal5 island, and a Metal5 tab off the bottom plate;
# both drop on Metal4 stubs in the gap on the centre side of the column and
# run to the net's lane. Vias stay 0.81 um from the MIM (Magic's MIM.i) and
# TopVia1 1.17 um from the MIM contact. With f = 1 the island lies above the
# unit's centre and the tab below it. Columns right of the axis are drawn
# mirrored, so that every stub gap faces the centre.
#
# A run's bottom plates are joined by a narrow Metal5 strip on the stub side
# only, because a full joint under the TopMetal1 strap adds 0.13 fF per unit
# between the plates. A stacked run turns its stubs under the runs below it.

# Stub columns of a run's top and bottom plate, by the row its end is in
set stub_x {{4210 4810} {1800 2400} {-600 0} {-3000 -2400}}

proc unit_y {j} {
    global first_row unit_dy
    set sign [expr {$j < 0 ? -1 : 1}]
    return [expr {$sign * ($first_row + (abs($j) - 1) * $unit_dy)}]
}

proc dummy_tie {cx cy f} {
    rect m6   [expr {$cx + 2000}] [expr {$cy + $f * 1000}] [expr {$cx + 4840}] [expr {$cy + $f * 2640}]
    rect m5   [expr {$cx + 3400}] [expr {$cy - $f * 3460}] [expr {$cx + 4520}] [expr {$cy + $f * 2130}]
    rect via5 [expr {$cx + 3900}] [expr {$cy + $f * 1510}] [expr {$cx + 4520}] [expr {$cy + $f * 2130}]
}

proc run_end {cx cy f} {
    rect m6   [expr {$cx - 820}]  [expr {$cy + $f * 1000}] [expr {$cx + 4840}] [expr {$cy + $f * 2640}]
    rect m5   [expr {$cx + 3900}] [expr {$cy + $f * 900}]  [expr {$cx + 4520}] [expr {$cy + $f * 2130}]
    rect via5 [expr {$cx + 3900}] [expr {$cy + $f * 1510}] [expr {$cx + 4520}] [expr {$cy + $f * 2130}]
    rect m5   [expr {$cx + 3400}] [expr {$cy - $f * 3460}] [expr {$cx + 5010}] [expr {$cy - $f * 2760}]
    cut via4 [expr {$cx + 4210}] [expr {$cy + $f * 1100}]
    cut via4 [expr {$cx + 4810}] [expr {$cy - $f * 3100}]
}

# Lane of a net in a channel. Runs above the axis use the tracks as listed
# and runs below it their mirror image, with bank A and bank B exchanged, so
# that no stub crosses the axis.
proc twin {net} {
    return [string replace $net end end [string map {a b b a} [string index $net end]]]
}

proc track_y {tracks base net sign} {
    global track
    set k [lsearch -exact $tracks [expr {$sign > 0 ? $net : [twin $net]}]]
    if {$k < 0} {
        error "no channel track for $net"
    }
    return [expr {$sign * ($base + $k * $track)}]
}

proc draw_array {} {
    global plan plates unit_cell unit_dx side centre_tracks outer_tracks
    global centre_base outer_base channel_stubs ring ring_x stub_x
    set grid [lmap line [split [string trim $plan] \n] {regexp -all -inline {\S+} $line}]
    set ring   [expr {[llength $grid] / 2}]
    set middle [expr {([llength [lindex $grid 0]] - 1) / 2}]
    set ring_x [expr {$middle * $unit_dx}]

    for {set i -$middle} {$i <= $middle} {incr i} {
        set side [expr {$i > 0 ? -1 : 1}]
        set cx   [expr {-abs($i) * $unit_dx}]
        foreach sign {1 -1} {

            # Runs of one token from the axis outwards
            set runs {}
            for {set j 1} {$j <= $ring} {incr j} {
                set row [expr {$sign > 0 ? $ring - $j : $ring - 1 + $j}]
                set token [lindex $grid $row [expr {$i + $middle}]]
                if {$token eq "..."} {
                    continue
                }
                if {[llength $runs] > 0 && [lindex $runs end 0] eq $token
                        && [lindex $runs end 2] == $j - 1} {
                    lset runs end 2 $j
                } else {
                    lappend runs [list $token $j $j]
                }
            }

            foreach run $runs {
                lassign $run token low high
                set y_low  [unit_y [expr {$sign * $low}]]
                set y_high [unit_y [expr {$sign * $high}]]
                set bottom [expr {min($y_low, $y_high)}]
                set top    [expr {max($y_low, $y_high)}]
                for {set j $low} {$j <= $high} {incr j} {
                    place $unit_cell $cx [unit_y [expr {$sign * $j}]]
                }
                rect m5 [expr {$cx + 2400}] $bottom [expr {$cx + 3460}] $top
                # The centre column ties below the centre, clear of the
                # TopVia1 of its neighbour on the right.
                if {$token eq "---"} {
                    set f [expr {$i == 0 ? -$sign : $sign}]
                    for {set j $low} {$j <= $high} {incr j} {
                        dummy_tie $cx [unit_y [expr {$sign * $j}]] $f
                    }
                    continue
                }
                rect m6 [expr {$cx - 820}] [expr {$bottom - 2000}] [expr {$cx + 820}] [expr {$top + 2000}]

                # Cs1 ends on the outer channel, Cf1 and Ct on the centre
                # one. A run stacked on others drops its stubs under them.
                if {$high == $ring - 1} {
                    set end $high
                    set level 1
                    set tracks $outer_tracks
                    set base $outer_base
                    set f [expr {-$sign}]
                } elseif {$low <= [llength $stub_x]} {
                    set end $low
                    set level $low
                    set tracks $centre_tracks
                    set base $centre_base
                    set f $sign
                } else {
                    error "the run of $token in column $i ends on no channel"
                }
                set y_end [unit_y [expr {$sign * $end}]]
                run_end $cx $y_end $f
                lassign $plates($token) top_net bottom_net
                foreach net [list $top_net $bottom_net] via {4210 4810} x [lindex $stub_x $level-1] \
                        from [list [expr {$y_end + $f * 1100}] [expr {$y_end - $f * 3100}]] {
                    set y [track_y $tracks $base $net $sign]
                    if {$x != $via} {
                        hline m4 $from [expr {$cx + $via}] [expr {$cx + $x}]
                    }
                    vline m4 [expr {$cx + $x}] $from $y
                    cut via3 [expr {$cx + $x}] $y
                    dict lappend channel_stubs $net [list [expr {$side * ($cx + $x)}] $y]
                }
            }
        }
    }
    set side 1

    # Ring: its rows joined across the gaps, its columns through the channel
    foreach sign {1 -1} {
        set y [unit_y [expr {$sign * $ring}]]
        rect m5 -$ring_x [expr {$y - 3460}] $ring_x [expr {$y + 3460}]
    }
    set reach [expr {[unit_y $ring] + 3460}]
    foreach x [list -$ring_x $ring_x] {
        rect m5 [expr {$x - 3460}] -$reach [expr {$x + 3460}] $reach
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

crashbackups stop
drc off
read_netlist $netlist
# Only bank1.mag goes, so that a run that stops early leaves none behind
# while the other cells drawn into the same folder stay.
file mkdir $outdir
cd $outdir
file delete -force bank1.mag
load bank1

foreach token [array names plates] {
    foreach net $plates($token) role {0 1} {
        set plate_side($net)  [string index $token 1]
        set plate_token($net) $token
        set plate_role($net)  $role
    }
}

set unit_cell [magic::gencell_makecell sg13g2::cap_cmim \
    w [expr {$unit_size / 1000.0}] l [expr {$unit_size / 1000.0}] doports 0]

# Half channels of each side
foreach which {P N} {
    set side_plan($which) [side_plan $which]
    set halves($which) [half_channels $side_plan($which)]
    set uses($which) {}
    dict for {half nets} $halves($which) {
        foreach net $nets {
            dict lappend uses($which) $net $half
        }
    }
}

# Array spines, beyond the ring of dummies
set grid_rows    [llength [split [string trim $plan] \n]]
set grid_columns [llength [regexp -all -inline {\S+} [lindex [split [string trim $plan] \n] 0]]]
set first_spine  [expr {($grid_columns - 1) / 2 * $unit_dx + 3460 + 3040}]
set k 0
foreach net $array_spines {
    set x [expr {-$first_spine - $k * $spine_pitch}]
    if {$net eq "VSS"} {
        set mirror VSS
    } else {
        set mirror [lindex $plates([string map {P N} $plate_token($net)]) $plate_role($net)]
    }
    foreach which {P N} name [list $net $mirror] {
        set spine_x($which,$name) $x
        set link($which,$name) 1
    }
    incr k
}
set transition_x [expr {-$first_spine - $k * $spine_pitch - 1000}]

# Switch spines: ports, and nets that leave their half channel
foreach which {P N} other {N P} {
    set offset 0
    foreach net [lsort [dict keys $uses($which)]] {
        if {[info exists spine_x($which,$net)]} {
            continue
        }
        if {$net in $ports || [llength [dict get $uses($which) $net]] > 1
                || [dict exists $uses($other) $net]} {
            set step [expr {$net in {SUMP SUMN OUTP OUTN} ? $band_lane : $lane}]
            set spine_x($which,$net) [expr {$transition_x - 1000 - $offset - ($step - $lane) / 2}]
            incr offset $step
        }
    }
    set right_edge($which) [expr {$transition_x - 2000 - $offset}]
}

# Channels: the centre one on the axis, the outer ones beyond the ring
set centre_base 1500
set outer_base  [expr {$first_row + ($grid_rows / 2 - 1) * $unit_dy + 3460 + 1500}]
set array_top   [expr {$outer_base + ([llength $outer_tracks] - 1) * $track}]

# Switch blocks, centred on the array
set block_top 0
foreach which {P N} {
    set block_top [expr {max($block_top, [block_height $side_plan($which) $halves($which)] / 2)}]
}
load bank1
foreach which {P N} {
    set side [expr {$which eq "P" ? 1 : -1}]
    set block_right $right_edge($which)
    draw_block $which $side_plan($which) $halves($which) $block_top
}
set side 1
set channel_stubs {}
draw_array

# Channel lanes from the far stub to the net's spine
dict for {net stubs} $channel_stubs {
    set which $plate_side($net)
    foreach y [lsort -unique [lmap stub $stubs {lindex $stub 1}]] {
        set xs [lsort -integer [lmap stub $stubs {
            if {[lindex $stub 1] != $y} continue
            lindex $stub 0
        }]]
        if {$which eq "P"} {
            hline m3 $y $spine_x(P,$net) [lindex $xs end]
            cut via3 $spine_x(P,$net) $y
        } else {
            hline m3 $y [lindex $xs 0] [expr {-$spine_x(N,$net)}]
            cut via3 [expr {-$spine_x(N,$net)}] $y
        }
        lappend lane_ends($which,$net) $y
    }
}

# The ring meets VSS at its top and bottom rows, on both sides
foreach which {P N} sign {1 -1} {
    set x [expr {-$sign * $ring_x}]
    set out [expr {$x - $sign * 600}]
    foreach y [list [unit_y $ring] [unit_y -$ring]] {
        cut via4 $x $y
        hline m4 $y $x $out
        cut via3 $out $y
        hline m3 $y $out [expr {$sign * $spine_x($which,VSS)}]
        cut via3 [expr {$sign * $spine_x($which,VSS)}] $y
        lappend lane_ends($which,VSS) $y
    }
}

# Crossing lanes above and below, one for each net that both sides use
set top_band    [expr {max($array_top, $block_top) + 1500}]
set bottom_band [expr {-$top_band}]
foreach net [lsort [dict keys $uses(P)]] {
    if {![dict exists $uses(N) $net]} {
        continue
    }
    set sum 0
    foreach y [concat $lane_ends(P,$net) $lane_ends(N,$net)] {
        incr sum $y
    }
    set step [expr {$net in {SUMP SUMN OUTP OUTN} ? $band_lane : $lane}]
    if {$sum >= 0} {
        set y [expr {$top_band + $step / 2}]
        incr top_band $step
    } else {
        set y [expr {$bottom_band - $step / 2}]
        incr bottom_band -$step
    }
    set left  $spine_x(P,$net)
    set right [expr {-$spine_x(N,$net)}]
    hline m3 $y $left $right
    cut via3 $left $y
    cut via3 $right $y
    lappend lane_ends(P,$net) $y
    lappend lane_ends(N,$net) $y
}

# Spines, each as long as its own lanes need
foreach key [array names spine_x] {
    if {![info exists lane_ends($key)]} {
        continue
    }
    set side [expr {[string match P,* $key] ? 1 : -1}]
    set ends [lsort -integer $lane_ends($key)]
    vline m4 $spine_x($key) [lindex $ends 0] [lindex $ends end]
    set spine_top($key) [lindex $ends end]
}
set side 1

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports in the schematic's order, each once on a spine. The capacitor nets
# are labelled too, so that an extraction names their plates.

foreach net [concat $ports [lsort [array names plate_side]]] {
    foreach which {P N} {
        if {[info exists spine_top($which,$net)]} {
            set x [expr {$which eq "P" ? $spine_x($which,$net) : -$spine_x($which,$net)}]
            label_at $net metal4 $x [expr {$spine_top($which,$net) + 120}] [expr {$net in $ports}]
            break
        }
    }
}

select top cell
writeall force
quit -noprompt
