# ============================================================================
# resonator.tcl                Resonators fitted to the loop equations
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts bench.tcl]

proc fail {message} {
    puts stderr "resonator: $message"
    exit 1
}

if {[catch {bench::environment} environment]} {
    fail $environment
}
dict with environment {}

# ----------------------------------------------------------------------------
# Ideal coefficients
# ----------------------------------------------------------------------------

# Drawn ratios come from the schematics, whichever netlist is simulated
if {[catch {
    set bank1 [file join $root build cells bank1.spice]
    set bank2 [file join $root build cells bank2.spice]
    set cs1 [measure::mim_capacitance $bank1 bank1 XCs1pa]
    set cf1 [measure::mim_capacitance $bank1 bank1 XCf1xa]
    set cs2 [measure::mim_capacitance $bank2 bank2 XCs2pa]
    set cd2 [measure::mim_capacitance $bank2 bank2 XCd2pa]
    set cf2 [measure::mim_capacitance $bank2 bank2 XCf2xa]
} message]} {
    fail $message
}
set k1 [expr {$cs1 / $cf1}]
set k2 [expr {$cd2 / $cf2}]
set c2 [expr {$cs2 / $cf2}]

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

set period   12.5e-9
set edge     50e-12
set periods  38
set first    2

# Period n starts at start + n * period. The offsets are the settle bench's,
# in the phase sequence of the Architecture, section 2.
set start    6.2e-9
set p1_rise  0.2e-9
set p1e_fall 5.8e-9
set p1_fall  6.0e-9
set swap     6.15e-9
set p2_rise  6.3e-9
set p2e_fall 12.2e-9
set p2_fall  12.4e-9
set bit_rise 0.9e-9

# Held outputs are read 0.1 ns before the early phase that ends the hold
set read_r1  12.1e-9
set read_r2  [expr {$period + 5.7e-9}]

# ----------------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------------

set seed         11
set vcm          0.60
set vref         0.40
set limit        0.25
set soft         0.15
set input_range  0.20
set slope_range  0.15e9
set ramp_before  2.0e-9

expr {srand($seed)}

proc uniform {low high} {
    expr {$low + ($high - $low) * rand()}
}

proc shuffled {choices} {
    if {rand() < 0.5} {
        return [lreverse $choices]
    }
    return $choices
}

# Plans both resonators on their ideal equations from the preset state, in
# which every output, input and stored charge is zero:
#   y1[n] = -y1[n-2] + k1 u[n-2] - k1 vref v1[n-1]
#   y2[n] = -y2[n-2] - c2 y1[n-1] + k2 vref v2[n-2]
# Each bit is drawn at random among the levels that keep the output within
# the soft limit, where both levels stay open for the next bit, or else
# within the limit. R2 cannot move its input, so every y1 is also held where one of
# R2's bits can keep the next y2 within the limit. Returns inputs, slopes
# and the bits of both resonators, indexed from period -1 for the bits.
proc plan {count} {
    global k1 k2 c2 vref limit soft input_range slope_range

    foreach n {-2 -1} {
        set u($n)  0.0
        set y1($n) 0.0
        set y2($n) 0.0
    }
    set reach [expr {$limit + $k2 * $vref}]

    for {set n 0} {$n < $count} {incr n} {

        # R2, from the y1 planned before. Its first transfer takes charges
        # that no phase has sampled, which the preset leaves at zero.
        if {$n == 0} {
            set y2(0) 0.0
        } else {
            set partial [expr {-$y2([expr {$n - 2}]) - $c2 * $y1([expr {$n - 1}])}]
            set chosen {}
            foreach bound [list $soft $limit] {
                foreach choice [shuffled {1 -1}] {
                    set value [expr {$partial + $k2 * $vref * $choice}]
                    if {abs($value) <= $bound} {
                        set chosen [list $choice $value]
                        break
                    }
                }
                if {[llength $chosen]} {
                    break
                }
            }
            if {![llength $chosen]} {
                error "no bit keeps y2 of period $n within $limit V"
            }
            lassign $chosen v2([expr {$n - 2}]) y2($n)
        }

        # R1, within the limit and within R2's reach for period n + 1
        set k [expr {$n - 2}]
        set chosen {}
        foreach bound [list $soft $limit] {
            set low  [expr {max(-$bound, (-$y2([expr {$n - 1}]) - $reach) / $c2)}]
            set high [expr {min($bound, (-$y2([expr {$n - 1}]) + $reach) / $c2)}]
            foreach choice [shuffled {1 -1}] {
                set partial [expr {-$y1([expr {$n - 2}]) - $k1 * $vref * $choice}]
                if {$k < 0} {
                    if {$partial >= $low && $partial <= $high} {
                        set chosen [list $choice $u($k)]
                        break
                    }
                    continue
                }
                set from [expr {max(-$input_range, ($low - $partial) / $k1)}]
                set to   [expr {min($input_range, ($high - $partial) / $k1)}]
                if {$from <= $to} {
                    set chosen [list $choice [uniform $from $to]]
                    break
                }
            }
            if {[llength $chosen]} {
                break
            }
        }
        if {![llength $chosen]} {
            error "no input keeps y1 of period $n within $limit V"
        }
        lassign $chosen v1([expr {$n - 1}]) u($k)
        if {$k >= 0} {
            set r($k) [uniform -$slope_range $slope_range]
        }
        set y1($n) [expr {$partial + $k1 * $u($k)}]
    }

    # Inputs and bits that no equation reaches stay at zero and +1
    set result [dict create]
    for {set n 0} {$n < $count} {incr n} {
        foreach name {u r} {
            dict lappend result $name [expr {[info exists ${name}($n)] ? [set ${name}($n)] : 0.0}]
        }
    }
    for {set n -1} {$n < $count} {incr n} {
        foreach name {v1 v2} {
            dict lappend result $name [expr {[info exists ${name}($n)] ? [set ${name}($n)] : 1}]
        }
    }
    return $result
}

if {[catch {plan $periods} sequence]} {
    fail $sequence
}

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

proc at {n offset} {
    global start period
    expr {$start + $n * $period + $offset}
}

# A logic source from its level at t = 0 and the times at which it toggles
proc logic {initial toggles} {
    global edge vdd
    set level $initial
    set points [list 0 [expr {$level ? $vdd : 0}]]
    set last -1.0
    foreach time [lsort -real $toggles] {
        if {$time <= $last + $edge} {
            error "logic edges at [format %.4g $last] and [format %.4g $time] s overlap"
        }
        lappend points [format %.8g $time] [expr {$level ? $vdd : 0}]
        set level [expr {!$level}]
        lappend points [format %.8g [expr {$time + $edge}]] [expr {$level ? $vdd : 0}]
        set last $time
    }
    return "pwl([join $points])"
}

# Level of a logic source entry {initial toggles} at TIME
proc level {entry time} {
    global edge
    lassign $entry level toggles
    foreach toggle $toggles {
        if {$toggle + $edge / 2.0 < $time} {
            set level [expr {!$level}]
        }
    }
    return $level
}

# At t = 0 the bench is in P2 of period -1 with both banks of each resonator
# across its OTA, so every feedback capacitor takes the preset output. Bank
# A leaves both OTAs at 0.5 ns, and bank B leaves each where its window of
# period -1 ends. R1's window of period n spans P1(n) and P2(n), and R2's
# spans P2(n) and P1(n + 1). Each exchange line moves at mid-gap of a period
# in which its bank is in neither resonator.
proc stimulus {count} {
    global p1_rise p1e_fall p1_fall swap p2_rise p2e_fall p2_fall bit_rise sequence

    set toggles(p1)  {}
    set toggles(p1e) {}
    set toggles(p2)  [list [at -1 $p2_fall]]
    set toggles(p2e) [list [at -1 $p2e_fall]]
    set toggles(w1a) {0.5e-9}
    set toggles(w1b) [list [at -1 $p2_fall]]
    set toggles(w2a) {0.5e-9}
    set toggles(w2b) [list [at 0 $p1_fall]]
    set toggles(xa)  {}
    set toggles(xb)  {}
    foreach name {d1 db1 d2 db2} {
        set toggles($name) {}
    }
    for {set n 0} {$n < $count} {incr n} {
        lappend toggles(p1)  [at $n $p1_rise] [at $n $p1_fall]
        lappend toggles(p1e) [at $n $p1_rise] [at $n $p1e_fall]
        lappend toggles(p2)  [at $n $p2_rise] [at $n $p2_fall]
        lappend toggles(p2e) [at $n $p2_rise] [at $n $p2e_fall]
        set bank [expr {$n % 2 ? "b" : "a"}]
        set idle [expr {$n % 2 ? "a" : "b"}]
        lappend toggles(w1$bank) [at $n $p1_rise] [at $n $p2_fall]
        lappend toggles(w2$bank) [at $n $p2_rise] [at [expr {$n + 1}] $p1_fall]
        lappend toggles(x$idle) [at $n $swap]

        # Each bit period n - 1 arrives 0.7 ns into P1(n) and returns to zero
        foreach resonator {1 2} {
            set bit [lindex [dict get $sequence v$resonator] $n]
            set line [expr {$bit > 0 ? "d$resonator" : "db$resonator"}]
            lappend toggles($line) [at $n $bit_rise] [at $n $p2_rise]
        }
    }

    set result [dict create]
    foreach name {p1 p1e xa xb d1 db1 d2 db2} {
        dict set result $name [list 0 $toggles($name)]
    }
    foreach name {p2 p2e w1a w1b w2a w2b} {
        dict set result $name [list 1 $toggles($name)]
    }
    return $result
}

# Differential input of R1. Bank n samples it until P2E(n) falls, so each
# level is set 0.7 ns into P1(n), on the bits' edge, and ramps through that
# instant with its slope until the next P1 rises.
proc input_wave {count} {
    global sequence ramp_before edge p1_rise bit_rise

    set points {0.0 0.0}
    for {set n 0} {$n < $count} {incr n} {
        set level  [lindex [dict get $sequence u] $n]
        set rate   [lindex [dict get $sequence r] $n]
        set moment [instant $n]
        set after  [expr {[at [expr {$n + 1}] $p1_rise] - $moment}]
        set jump   [at $n $bit_rise]
        lappend points $jump [lindex $points end]
        lappend points [expr {$jump + $edge}] [expr {$level - $rate * $ramp_before}]
        lappend points [expr {$moment - $ramp_before}] [expr {$level - $rate * $ramp_before}]
        lappend points [expr {$moment + $after}] [expr {$level + $rate * $after}]
    }
    return $points
}

# Sampling instant of u[n]: the middle of P2E's falling edge in period n
proc instant {n} {
    global p2e_fall edge
    at $n [expr {$p2e_fall + $edge / 2.0}]
}

proc side {points sign} {
    global vcm
    set result {}
    foreach {time value} $points {
        lappend result [format %.8g $time] [format %.7f [expr {$vcm + $sign * $value / 2.0}]]
    }
    return "pwl([join $result])"
}

if {[catch {
    set phases [stimulus $periods]
    dict for {name entry} $phases {
        set source($name) [logic {*}$entry]
    }
    set wave [input_wave $periods]
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set stop [at $periods [expr {$read_r2 - $period + 0.05e-9}]]

set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $init "osdi [file join $kit osdi $model.osdi]"
}
puts $init "setcs sourcepath = ( \$sourcepath $root )"
close $init

set lines {p1a p1a_b p1b p1b_b p2a p2a_b p2b p2b_b p1ea p1eb p2ea p2eb
    dpa dpa_b dna dna_b dpb dpb_b dnb dnb_b wsa wsa_b wsb wsb_b wxa wxa_b wxb wxb_b
    wsa_d wsb_d wxa_d wxb_d}
foreach resonator {1 2} {
    set bus($resonator) [join [lmap line $lines {format %s_%s $line $resonator}]]
}

# R2 samples R1's outputs while R1 transfers, as in the loop, so R1 carries
# its real load and R2's y1 coefficient includes R1's settling at that edge.
# The tolerances are the loop bench's, with steps of up to 1 ns. Against gear
# at reltol 1e-4 with 50 ps steps, which takes five times as long, they read
# the feedback coefficients up to 0.0009 low (0.045% of pole radius) and the
# gains to 0.1% and both banks' sampling times 2 ps early. Without rshunt
# the operating point failed in one mismatch sample at slow_cold. The 1 Tohm
# shunts leak less than 1e-8 of a feedback capacitor's charge in a period.
set deck [open [file join $dir resonator.sp] w]
puts $deck "* IFDSM resonator bench, R1 into R2 from a preset state
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include [file join $root spice res1.spice]
.include [file join $root spice res2.spice]
.include [file join $root benches lines.spice]
.options reltol=1e-3 trtol=20 method=trap xmu=0.4 klu rshunt=1e12

vsup vdd 0 $vdd

* ----------------------------------------------------------------------------
* References, bias and input
* ----------------------------------------------------------------------------

vrp  rp  0 0.80
vrn  rn  0 0.40
vcm  cm  0 0.60
vci  ci  0 0.25
rrp  rp  vrefp 10
rrn  rn  vrefn 10
rcm  cm  vcm   10
rci  ci  vcmi  10
ib   vdd ibias 20u
xbias ibias vbp vbpc vbnc vbn vdd 0 bias

vinp inp 0 [side $wave 1]
vinn inn 0 [side $wave -1]
rinp inp vinp 100
rinn inn vinn 100

* ----------------------------------------------------------------------------
* Phases, windows, exchange lines and bits
* ----------------------------------------------------------------------------

vp1  sp1  0 $source(p1)
vp1e sp1e 0 $source(p1e)
vp2  sp2  0 $source(p2)
vp2e sp2e 0 $source(p2e)
vw1a sw1a 0 $source(w1a)
vw1b sw1b 0 $source(w1b)
vw2a sw2a 0 $source(w2a)
vw2b sw2b 0 $source(w2b)
vxa  sxa  0 $source(xa)
vxb  sxb  0 $source(xb)
vd1  sd1  0 $source(d1)
vdb1 sdb1 0 $source(db1)
vd2  sd2  0 $source(d2)
vdb2 sdb2 0 $source(db2)
rp1  sp1  p1 50
rp2  sp2  p2 50

* ----------------------------------------------------------------------------
* Resonators
* ----------------------------------------------------------------------------

xl1 sp1 sp1e sp2 sp2e sw1a sw1b sxa sxb sd1 sdb1
+ $bus(1) lines1
xl2 sp1 sp1e sp2 sp2e sw2a sw2b sxa sxb sd2 sdb2
+ $bus(2) lines2

xr1 vinp vinn y1p y1n vrefp vrefn vcm vcmi p1 p2
+ $bus(1)
+ 0 0 vbp vbpc vbnc vbn vdd 0 res1
xr2 y1p y1n y2p y2n vrefp vrefn vcm vcmi p1 p2
+ $bus(2)
+ vbp vbpc vbnc vbn vdd 0 res2

* ----------------------------------------------------------------------------
* Preset state
* ----------------------------------------------------------------------------
* The summing nodes and the common-mode control nodes hold charge only. These
* sources set their charge at t = 0, with the outputs at zero differential,
* and fade out within 20 ps, before the first edge.

.param gi = 1e-2
.func fade() {max(0, 1-time/20p)}
bi1  xr1.sump 0 i={gi}*fade()*(v(xr1.sump)-v(vcmi))
bi2  xr1.sumn 0 i={gi}*fade()*(v(xr1.sumn)-v(vcmi))
bi3  xr1.xota.ctrl 0 i={gi}*fade()*(v(xr1.xota.ctrl)-v(xr1.xota.cmref)-(v(y1p)+v(y1n))/2+v(vcm))
bi4  y1p 0 i={gi}*fade()*(v(y1p)-v(vcm))
bi5  y1n 0 i={gi}*fade()*(v(y1n)-v(vcm))
bi6  xr2.sump 0 i={gi}*fade()*(v(xr2.sump)-v(vcmi))
bi7  xr2.sumn 0 i={gi}*fade()*(v(xr2.sumn)-v(vcmi))
bi8  xr2.xota.ctrl 0 i={gi}*fade()*(v(xr2.xota.ctrl)-v(xr2.xota.cmref)-(v(y2p)+v(y2n))/2+v(vcm))
bi9  y2p 0 i={gi}*fade()*(v(y2p)-v(vcm))
bi10 y2n 0 i={gi}*fade()*(v(y2n)-v(vcm))

.control
set noaskquit
save v(y1p) v(y1n) v(y2p) v(y2n)
tran 1n [format %.8g $stop] 0 1n
rusage all
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
wrdata [file join $dir resonator.txt] y1 y2
.endc
.end"
close $deck

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

cd $dir
file delete -force resonator.txt cpu.txt
if {[catch {exec /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b resonator.sp > resonator.log 2>@1} message]} {
    fail "ngspice failed: $message (see $dir/resonator.log)"
}
set channel [open resonator.log]
set log [read $channel]
close $channel
if {[regexp -line -nocase {^.*(timestep too small|simulation\(s\) aborted|^\s*error\b).*$} $log line]} {
    fail "ngspice reports '[string trim $line]' (see $dir/resonator.log)"
}
set channel [open cpu.txt]
set times [string trim [read $channel]]
close $channel
if {![regexp {^([0-9.]+) ([0-9.]+)$} $times -> user system]} {
    fail "cpu.txt does not give the CPU time ($times)"
}
set seconds [expr {$user + $system}]

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

# The exchange state of a transfer is the level of its bank's line when
# R1 transfers in P1(n); R2's transfer in P2(n) sees the same level.
set instants(r1) {}
set instants(r2) {}
for {set n 0} {$n < $periods} {incr n} {
    lappend instants(r1) [at $n $read_r1]
    lappend instants(r2) [at $n $read_r2]
}
if {[catch {
    lassign [measure::read_wrdata resonator.txt] times columns
    foreach resonator {r1 r2} column $columns {
        set held($resonator) [measure::sample $times $column $instants($resonator)]
    }
} message]} {
    fail $message
}

foreach resonator {r1 r2} {
    set records($resonator) {}
}
set table [open held.txt w]
puts $table "# n  state  y1 (V)  u (V)  slope (V/s)  R1 DAC (V)  y2 (V)  R2 DAC (V)"
for {set n 0} {$n < $periods} {incr n} {
    set line [expr {$n % 2 ? "xb" : "xa"}]
    set state [level [dict get $phases $line] [at $n 3.0e-9]]
    set y1 [lindex $held(r1) $n]
    set y2 [lindex $held(r2) $n]
    set u  [lindex [dict get $sequence u] $n]
    set r  [lindex [dict get $sequence r] $n]
    set d1 [expr {$vref * [lindex [dict get $sequence v1] [expr {$n + 1}]]}]
    set d2 [expr {$vref * [lindex [dict get $sequence v2] [expr {$n + 1}]]}]
    lappend records(r1) [list $y1 $u $r $d1 $state]
    lappend records(r2) [list $y2 $y1 0.0 $d2 $state]
    puts $table [format "%2d  %d  %9.6f  %9.6f  %11.4e  %5.2f  %9.6f  %5.2f" $n $state $y1 $u $r $d1 $y2 $d2]
}
close $table

if {[catch {
    set fit(r1) [measure::resonator_fit $records(r1) 2 1 $first 1 1]
    set fit(r2) [measure::resonator_fit $records(r2) 1 2 $first 0]
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# R1 adds its input and subtracts its DAC, and R2 the other way round
foreach resonator {r1 r2} sign {1 -1} {
    set errors($resonator) {}
    set residuals($resonator) {}
    set deviations($resonator) {}
    set equations($resonator) {}
    foreach bank {A B} {
        set coefficients [dict get $fit($resonator) $bank]
        lappend residuals($resonator) [dict get $coefficients residual]
        lappend deviations($resonator) [dict get $coefficients rms]
        lappend equations($resonator) [dict get $coefficients equations]
        foreach a [dict get $coefficients feedback] c [dict get $coefficients offset] state {0 1} {
            if {[catch {measure::pole_error_pct $a} error]} {
                fail "$resonator bank $bank: $error"
            }
            lappend errors($resonator) $error
            set radius($resonator,$bank$state) [expr {sqrt($a)}]
            set offset($resonator,$bank$state) $c
        }
        set gain($resonator,$bank)     [expr {$sign * [dict get $coefficients input]}]
        set dac($resonator,$bank)      [expr {-$sign * [dict get $coefficients dac]}]
        set previous($resonator,$bank) [dict get $coefficients previous]
    }
}
# The square lag is a distortion common to both banks, so only the linear
# sampling time enters the skew and the image.
foreach bank {A B} {
    set sampling($bank) [expr {[dict get $fit(r1) $bank slope] / [dict get $fit(r1) $bank input]}]
    set lag_square($bank) [expr {[dict get $fit(r1) $bank square] / [dict get $fit(r1) $bank input]}]
}

# The loop suppresses a common error of a bank's input and DAC gains by at
# least 22 dB at the band edges (Architecture, section 2).
set frequency   [expr {0.25 / $period + 1e6}]
set suppression 22.0
if {[catch {
    foreach resonator {r1 r2} {
        set worst($resonator) [measure::largest_magnitude $errors($resonator)]
        set input_mismatch($resonator) [measure::gain_mismatch_pct $gain($resonator,A) $gain($resonator,B)]
        set dac_mismatch($resonator)   [measure::gain_mismatch_pct $dac($resonator,A) $dac($resonator,B)]
    }
    set ratio [expr {$cs2 / $cd2}]
    set ratio_errors {}
    foreach bank {A B} {
        lappend ratio_errors [expr {100.0 * ($gain(r2,$bank) / $dac(r2,$bank) / $ratio - 1.0)}]
    }
    set ratio_error [measure::largest_magnitude $ratio_errors]
    set image [measure::image_dbc $gain(r1,A) $dac(r1,A) $gain(r1,B) $dac(r1,B) \
        [expr {$sampling(A) - $sampling(B)}] $frequency $suppression]
    foreach resonator {r1 r2} {
        set residual($resonator)  [measure::largest_magnitude $residuals($resonator)]
        set deviation($resonator) [measure::largest_magnitude $deviations($resonator)]
    }
} message]} {
    fail $message
}

# Cost: PSP devices of both resonators and the bias times transient iterations
if {[catch {
    set netlists [list $::env(SIGNOFF_NETLIST) [file join $root spice res1.spice] \
        [file join $root spice res2.spice]]
    set devices 0
    foreach top {res1 res2 bias} {
        incr devices [measure::psp_devices $netlists $top]
    }
    set iterations [measure::transient_iterations $log]
} message]} {
    fail $message
}

puts "r1_pole_error_pct = [format %.4f $worst(r1)]"
puts "r2_pole_error_pct = [format %.4f $worst(r2)]"
foreach resonator {r1 r2} {
    foreach key {A0 A1 B0 B1} {
        puts "${resonator}_radius_[string tolower $key] = [format %.5f $radius($resonator,$key)]"
    }
}
foreach bank {A B} {
    set tag [string tolower $bank]
    puts "r1_input_gain_$tag = [format %.5f $gain(r1,$bank)]"
    puts "r1_dac_gain_$tag = [format %.5f $dac(r1,$bank)]"
    puts "r2_y1_gain_$tag = [format %.5f $gain(r2,$bank)]"
    puts "r2_dac_gain_$tag = [format %.5f $dac(r2,$bank)]"
    puts "r1_previous_gain_$tag = [format %.5f $previous(r1,$bank)]"
    puts "r2_previous_gain_$tag = [format %.5f $previous(r2,$bank)]"
    puts "r1_sampling_ps_$tag = [format %.2f [expr {1e12 * $sampling($bank)}]]"
    puts "r1_lag_square_ps_v2_$tag = [format %.2f [expr {1e12 * $lag_square($bank)}]]"
}
puts "r2_ratio_error_pct = [format %.4f $ratio_error]"
foreach resonator {r1 r2} {
    puts "${resonator}_input_mismatch_pct = [format %.4f $input_mismatch($resonator)]"
    puts "${resonator}_dac_mismatch_pct = [format %.4f $dac_mismatch($resonator)]"
}
puts "r1_ratio_difference_pct = [format %.4f [expr {200.0 * ($gain(r1,A) / $dac(r1,A) - $gain(r1,B) / $dac(r1,B))
    / ($gain(r1,A) / $dac(r1,A) + $gain(r1,B) / $dac(r1,B))}]]"
puts "r1_skew_ps = [format %.3f [expr {1e12 * ($sampling(A) - $sampling(B))}]]"
puts "image_dbc = [format %.2f $image]"
foreach resonator {r1 r2} {
    foreach key {A0 A1 B0 B1} {
        puts "${resonator}_offset_mv_[string tolower $key] = [format %.3f [expr {1e3 * $offset($resonator,$key)}]]"
    }
}
foreach resonator {r1 r2} {
    puts "${resonator}_residual_mv = [format %.3f [expr {1e3 * $residual($resonator)}]]"
    puts "${resonator}_rms_mv = [format %.3f [expr {1e3 * $deviation($resonator)}]]"
    puts "${resonator}_equations = [tcl::mathfunc::min {*}$equations($resonator)]"
}
puts "psp_devices = $devices"
puts "iterations = $iterations"
puts "psp_evals = [format %.0f [expr {double($devices) * $iterations}]]"
puts "cpu_s = [format %.1f $seconds]"
