# ============================================================================
# loop.tcl                     Whole modulator at -6 dBFS, exactly fs/4
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts bench.tcl]

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

if {[catch {bench::environment} environment]} {
    fail $environment
}
dict with environment {}

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

set period     12.5e-9
set reset      2
set settle     32
set record     256
set amplitude  0.5
set full_scale 0.4
set phase      30

set start [expr {($reset + $settle) * $period}]
set stop  [expr {($reset + $settle + $record) * $period}]
set side  [expr {$amplitude * $full_scale / 2.0}]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set outputs {xdut.y1p xdut.y1n xdut.y2p xdut.y2n}
set summing {xdut.xr1.sump xdut.xr1.sumn xdut.xr2.sump xdut.xr2.sumn}

set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $init "osdi [file join $kit osdi $model.osdi]"
}
puts $init "setcs sourcepath = ( \$sourcepath $root )"
close $init

# The banks' floating capacitors and the clock generator's latches leave no DC
# solution, so the supply ramps from zero under uic and RST_N clears the
# window ring. The tolerances are those of a tone measured to 0.1 dB,
# because PSP evaluation of every device sets the CPU time. The trapezoidal
# rule, damped by xmu, takes about a quarter fewer iterations than gear at
# the same tolerances and gives the same tone (see the design note on the
# loop's CPU time).
set deck [open [file join $dir loop.sp] w]
puts $deck "* IFDSM loop bench, fs/4 tone at -6 dBFS
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include [file join $root spice ifdsm_core.spice]
.options reltol=1e-3 trtol=10 method=trap xmu=0.4 klu rshunt=1e12

* supply, bias and references
* The bias pin carries 2 pF, as a pad and its wiring would. Without it the
* run at typ stopped with \"timestep too small\" at IBIAS.
vdd  vdd 0 pwl(0 0 0.5n {vdd})
iib  vdd ibias 20u
cib  ibias 0 2p
vrp  vrp_s  0 0.80
vrn  vrn_s  0 0.40
vcm  vcm_s  0 0.60
vcmi vcmi_s 0 0.25
rrp  vrp_s  vrefp 10
rrn  vrn_s  vrefn 10
rcm  vcm_s  vcm   10
rcmi vcmi_s vcmi  10

* clock, reset and test inputs
* The clock has 200 ps edges, as a buffer outside the IP drives them. ngspice
* restarts with small steps at each corner of the source, and 50 ps edges
* cost 4 % more iterations at slow_cold.
vclk clk_s 0 pulse(0 {vdd} 0 200p 200p [expr {$period / 2 - 200e-12}] $period)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 [expr {$reset * $period - $period / 4}] 0 [expr {$reset * $period - $period / 4 + 50e-12}] {vdd})
rrst rst_s rst_n 50
vten ten_s 0 0
rten ten_s ten 50
vtone tone_s 0 0
rtone tone_s tone 50

* input at exactly fs/4
vip vip_s 0 sin(0.6  $side [expr {0.25 / $period}] 0 0 $phase)
vin vin_s 0 sin(0.6 -$side [expr {0.25 / $period}] 0 0 $phase)
rip vip_s vinp 100
rin vin_s vinn 100

xdut vinp vinn vrefp vrefn vcm vcmi ibias clk rst_n ten tone dout vdd 0 ifdsm_core
cdout dout 0 10f

.save v(dout) i(vdd) [join [lmap node [concat $outputs $summing] {format v(%s) $node}]]
.tran 0.5n $stop 0 0.5n uic

.control
run
rusage all"
foreach node $outputs {
    set name [string map {. _} $node]
    puts $deck "meas tran ${name}_min min v($node) from=$start to=$stop"
    puts $deck "meas tran ${name}_max max v($node) from=$start to=$stop"
    puts $deck "echo \"MEAS ${name}_min \$&${name}_min\""
    puts $deck "echo \"MEAS ${name}_max \$&${name}_max\""
}
foreach resonator {xr1 xr2} {
    puts $deck "let ${resonator}_cm = (v(xdut.$resonator.sump) + v(xdut.$resonator.sumn)) / 2"
    puts $deck "meas tran ${resonator}_cm_avg avg ${resonator}_cm from=$start to=$stop"
    puts $deck "echo \"MEAS ${resonator}_cm_avg \$&${resonator}_cm_avg\""
}
puts $deck "meas tran idd avg i(vdd) from=$start to=$stop
echo \"MEAS idd \$&idd\"
wrdata [file join $dir dout.txt] v(dout)
.endc
.end"
close $deck

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

cd $dir
set began [clock milliseconds]
if {[catch {exec ngspice -b loop.sp > loop.log 2>@1} message]} {
    fail "ngspice failed: $message (see $dir/loop.log)"
}
set seconds [expr {([clock milliseconds] - $began) / 1000.0}]

set channel [open loop.log]
set log [read $channel]
close $channel
set measured [dict create]
foreach line [split $log \n] {
    if {[regexp {^MEAS (\S+) (\S+)$} $line -> name value]} {
        if {![string is double -strict $value]} {
            fail "measure $name did not give a number ($value)"
        }
        dict set measured $name $value
    }
}
set expected [list idd xr1_cm_avg xr2_cm_avg]
foreach node $outputs {
    set name [string map {. _} $node]
    lappend expected ${name}_min ${name}_max
}
foreach name $expected {
    if {![dict exists $measured $name]} {
        fail "measure $name is missing from $dir/loop.log"
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# DOUT is read at mid-period, away from the edge where it changes
lassign [measure::read_wrdata dout.txt] times columns
set instants {}
for {set k 0} {$k < $record} {incr k} {
    lappend instants [expr {$start + ($k + 0.5) * $period}]
}
set bits [measure::bits [measure::sample $times [lindex $columns 0] $instants] [expr {$vdd / 2.0}]]
set tone [measure::tone_fs4 $bits]

set lows {}
set highs {}
foreach node $outputs {
    set name [string map {. _} $node]
    lappend lows  [dict get $measured ${name}_min]
    lappend highs [dict get $measured ${name}_max]
}

puts "tone_dbfs = [format %.3f [expr {20.0 * log10($tone)}]]"
puts "tone_error_db = [format %.3f [measure::error_db $tone $amplitude]]"
puts "headroom_v = [format %.4f [measure::headroom $vdd $lows $highs]]"
puts "power_mw = [format %.3f [expr {-1e3 * $vdd * [dict get $measured idd]}]]"
puts "sum_cm_v = [format %.4f [dict get $measured xr1_cm_avg]]"
puts "sum_cm_v = [format %.4f [dict get $measured xr2_cm_avg]]"
puts "cpu_s = [format %.0f $seconds]"

# Cost: PSP devices of the core times transient iterations, per simulated clock
set netlists [list $::env(SIGNOFF_NETLIST)]
foreach level {ifdsm_core res1 res2} {
    lappend netlists [file join $root spice $level.spice]
}
if {[catch {measure::psp_devices $netlists ifdsm_core} devices]} {
    fail $devices
}
if {[catch {measure::transient_iterations $log} iterations]} {
    fail $iterations
}
set clocks [expr {$stop / $period}]
puts "psp_devices = $devices"
puts "iterations_per_clock = [format %.1f [expr {$iterations / $clocks}]]"
puts "psp_evals_per_clock = [format %.0f [expr {$devices * $iterations / $clocks}]]"
