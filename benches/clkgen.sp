clkgen: phase order, gaps and bank windows from reset
* ============================================================================
* clkgen.sp                    Clock generator phase order and gaps
* ============================================================================
* The clock generator drives the whole core, so that every line carries the
* banks, OTAs and comparator that it drives in the modulator. The input sits
* at mid-scale and the comparator decides from the loop's own state.

.include spice/ifdsm_core.spice

.param tper   = 12.5n
.param tstart = 1n
.param hold   = 19
.param tfree  = {tstart + (hold + 1.3)*tper}
.param tstop  = {tstart + (hold + 10)*tper + 1n}

* ----------------------------------------------------------------------------
* Supply, clock, reset and references
* ----------------------------------------------------------------------------
* The run starts from zero with the supply ramped, because the latches have
* no operating point. RST_N is held for the core's start-up time (hold
* periods, 237.5 ns), the operating condition that lets the bias lines and
* both common-mode loops settle, because the comparator is slow while its
* input common mode is still far from VCM. It rises 0.3 periods after the
* next clock edge, which starts period 0, so period 0 uses bank A straight
* as set by reset.

vsup vdd 0 pwl(0 0 0.5n {vdd})
vclk clk_src 0 pulse(0 {vdd} {tstart} 200p 200p {tper/2-200p} {tper})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {tfree} 0 {tfree+50p} {vdd})
rrst rst_src rst_n 50

vrp  rp_src  0 0.80
vrn  rn_src  0 0.40
vcm  cm_src  0 0.60
vcmi cmi_src 0 0.25
rrp  rp_src  refp 10
rrn  rn_src  refn 10
rcm  cm_src  cm   10
rcmi cmi_src cmi  10
vin  in_src  0 0.60
rinp in_src  inp  100
rinn in_src  inn  100
ib   vdd     ibias 20u

xdut inp inn refp refn cm cmi ibias clk rst_n 0 0 dout vdd 0 ifdsm_core

.options reltol=1e-3 trtol=10 method=trap xmu=0.4 klu

.csparam half   = {vdd/2}
.csparam tcycle = {tper}
.csparam tfree  = {tfree}
.csparam hold   = {hold}
.csparam tstop  = {tstop}
.csparam tlast  = {tstop - 0.5n}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Every time is a VDD/2 crossing. For each period k (1 to 8, bank A when k
* is even, window state k mod 4 in the order SA, SB, XA, XB) one error is
* counted for each check that fails:
*   order     the ending bank's P2 line falls after the clock edge, then the
*             bank's P1 line rises and falls, then its P2 line rises, all
*             before the next edge; the other bank's phase and DAC lines stay
*             low over the period
*   early     P1E and P2E fall before P1 and P2, and rise within 0.1 ns of them
*   windows   the ending R1 window falls after P2 and the new one is up before
*             P1 rises, the ending R2 window falls after P1 and the new one is
*             up before P2 rises, and at mid P1 and mid P2 exactly the
*             expected window of each resonator is high
*   DAC       at mid P1 exactly one of the bank's DAC lines is high, and at
*             mid P2 neither is
*   latch     LAT rises between P2 falling and P1 rising, so the comparator
*             decides on a held y2 before the DAC needs the bit, and falls
*             after P1 has ended and before mid P2, so the DAC keeps its bit
*             and the comparator has the rest of P2 to reset

.control
define lower(a, b) (a lt b) * a + (a ge b) * b
save clk xdut.p1a xdut.p1b xdut.p2a xdut.p2b xdut.p1ea xdut.p1eb xdut.p2ea xdut.p2eb
+ xdut.dpa xdut.dna xdut.dpb xdut.dnb xdut.lat
+ xdut.w1sa xdut.w1sb xdut.w1xa xdut.w1xb xdut.w2sa xdut.w2sb xdut.w2xa xdut.w2xb
tran 20p $&tstop 0 0.1n uic

let errors = 0
let gap = 1
let early = 1
let wgap = 1

* phase and window names by bank and state
set bank = ( a b )
set other = ( b a )
set w1 = ( w1sa w1sb w1xa w1xb )
set w2 = ( w2sa w2sb w2xa w2xb )

let k = 1
while k le 8
  let edge = 2 + hold + k
  meas tran tk when v(clk)=$&half rise=$&edge
  meas tran tm when v(clk)=$&half fall=$&edge
  let tn = tk + tcycle
  let ib = 1 + (k % 2)
  let ip = 1 + ((k + 1) % 2)
  let is = 1 + (k % 4)
  let ips = 1 + ((k + 3) % 4)
  set x = $bank[$&ib]
  set y = $other[$&ib]
  set p = $bank[$&ip]
  set sn = $w1[$&is]
  set so = $w1[$&ips]
  set rn = $w2[$&is]
  set ro = $w2[$&ips]

* phases
  meas tran p2ef when v(xdut.p2e$p)=$&half fall=1 td=$&tk
  meas tran p2f  when v(xdut.p2$p)=$&half  fall=1 td=$&tk
  meas tran p1r  when v(xdut.p1$x)=$&half  rise=1 td=$&tk
  meas tran p1er when v(xdut.p1e$x)=$&half rise=1 td=$&tk
  meas tran p1ef when v(xdut.p1e$x)=$&half fall=1 td=$&tk
  meas tran p1f  when v(xdut.p1$x)=$&half  fall=1 td=$&tk
  meas tran p2r  when v(xdut.p2$x)=$&half  rise=1 td=$&tk
  meas tran p2er when v(xdut.p2e$x)=$&half rise=1 td=$&tk
  let errors = errors + (p2f lt tk) + (p1r lt p2f) + (p1f lt p1r) + (p2r lt p1f) + (p2r gt tn)
  let errors = errors + (p2ef gt p2f) + (p1ef gt p1f) + (p1ef lt p1r)
  let errors = errors + (abs(p1er - p1r) gt 0.1n) + (abs(p2er - p2r) gt 0.1n)
  let gap = lower(gap, lower(p1r - p2f, p2r - p1f))
  let early = lower(early, lower(p1f - p1ef, p2f - p2ef))

* the other bank stays quiet over the period
  let from = tk + 0.1n
  let to = tn - 0.1n
  meas tran q1 max v(xdut.p1$y) from=$&from to=$&to
  meas tran q2 max v(xdut.p1e$y) from=$&from to=$&to
  meas tran q3 max v(xdut.dp$y) from=$&from to=$&to
  meas tran q4 max v(xdut.dn$y) from=$&from to=$&to
  let errors = errors + (q1 gt half) + (q2 gt half) + (q3 gt half) + (q4 gt half)
  let from = p1f + 0.1n
  meas tran q5 max v(xdut.p2$y) from=$&from to=$&to
  meas tran q6 max v(xdut.p2e$y) from=$&from to=$&to
  let errors = errors + (q5 gt half) + (q6 gt half)

* windows
  meas tran w1down when v(xdut.$so)=$&half fall=1 td=$&tk
  meas tran w1up   when v(xdut.$sn)=$&half rise=1 td=$&tk
  meas tran w2down when v(xdut.$ro)=$&half fall=1 td=$&tm
  meas tran w2up   when v(xdut.$rn)=$&half rise=1 td=$&tm
  let errors = errors + (w1down lt p2f) + (w1up gt p1r) + (w2down lt p1f) + (w2up gt p2r)
  let wgap = lower(wgap, lower(w1up - w1down, w2up - w2down))
  let mid1 = (p1r + p1f) / 2
  let mid2 = (p2r + tn) / 2
  let j = 1
  while j le 4
    set name1 = $w1[$&j]
    set name2 = $w2[$&j]
    meas tran a1 find v(xdut.$name1) at=$&mid1
    meas tran a2 find v(xdut.$name1) at=$&mid2
    meas tran b2 find v(xdut.$name2) at=$&mid2
    let want1 = (j eq is)
    let want2 = (j eq ips)
    let errors = errors + ((a1 gt half) ne want1) + ((a2 gt half) ne want1) + ((b2 gt half) ne want1)
    meas tran b1 find v(xdut.$name2) at=$&mid1
    let errors = errors + ((b1 gt half) ne want2)
    let j = j + 1
  end

* DAC lines
  meas tran d1 find v(xdut.dp$x) at=$&mid1
  meas tran d2 find v(xdut.dn$x) at=$&mid1
  meas tran d3 find v(xdut.dp$x) at=$&mid2
  meas tran d4 find v(xdut.dn$x) at=$&mid2
  let errors = errors + (((d1 gt half) + (d2 gt half)) ne 1) + (d3 gt half) + (d4 gt half)

* comparator clock
  meas tran latup   when v(xdut.lat)=$&half rise=1 td=$&tk
  meas tran latdown when v(xdut.lat)=$&half fall=1 td=$&tk
  let errors = errors + (latup lt p2f) + (latup gt p1r) + (latdown lt p1f) + (latdown gt mid2)

  let k = k + 1
end

* a run that stopped early fails every check
let reached = time[length(time) - 1]
if reached lt tlast
  let errors = errors + 1000
end

let gap = gap * 1e9
let early = early * 1e9
let wgap = wgap * 1e9
echo "gap_ns = $&gap"
echo "early_ns = $&early"
echo "window_gap_ns = $&wgap"
echo "order_errors = $&errors"
.endc

.end
