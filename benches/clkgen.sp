clkgen: phase order, gaps and bank windows from reset
* ============================================================================
* clkgen.sp                    Clock generator phase order and gaps
* ============================================================================

.param tper   = 12.5n
.param tstart = 1n
.param tfree  = {tstart + 1.3*tper}

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------
* The run starts from zero with the supply ramped, because the operating
* point of the latches does not converge at slow_cold. RST_N rises 0.3
* periods after the second clock edge, and the third edge starts period 0,
* which is even.

vsup vdd 0 pwl(0 0 0.5n {vdd})
vclk clk_src 0 pulse(0 {vdd} {tstart} 50p 50p {tper/2-50p} {tper})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {tfree} 0 {tfree+50p} {vdd})
rrst rst_src rst_n 50

xdut clk rst_n p1 p1e p2 p2e w1a w1b w2a w2b xa xb lat vdd 0 clkgen

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Sixteen gate inputs on every phase line, as one inv_16 (the input of
* sixteen inv_1). The wire load of each line is in the cell. LAT drives the
* comparator.

xlp1  p1_load  p1  vdd 0 sg13g2_inv_16
xlp1e p1e_load p1e vdd 0 sg13g2_inv_16
xlp2  p2_load  p2  vdd 0 sg13g2_inv_16
xlp2e p2e_load p2e vdd 0 sg13g2_inv_16
xlw1a w1a_load w1a vdd 0 sg13g2_inv_16
xlw1b w1b_load w1b vdd 0 sg13g2_inv_16
xlw2a w2a_load w2a vdd 0 sg13g2_inv_16
xlw2b w2b_load w2b vdd 0 sg13g2_inv_16
xlxa  xa_load  xa  vdd 0 sg13g2_inv_16
xlxb  xb_load  xb  vdd 0 sg13g2_inv_16

vcm  cm      0 0.6
vinp inp_src 0 0.61
rinp inp_src inp 1k
rinn cm      inn 1k
cinp inp 0 0.4p
cinn inn 0 0.4p
xquant inp inn lat dp dn q qb vdd 0 quant

.csparam half   = {vdd/2}
.csparam tcycle = {tper}
.csparam tfree  = {tfree}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
define lower(a, b) (a lt b) * a + (a ge b) * b
save clk p1 p1e p2 p2e w1a w1b w2a w2b xa xb lat
tran 20p 127n uic

* Every time is a VDD/2 crossing, searched from the clock edge that starts
* the period. Per period k (0 to 7, k even is an even period) one error is
* counted for each check that fails:
*   order     P2E and P2 of period k-1 fall, then P1 rises and falls, then P2
*             rises, all before the next clock edge
*   early     P1E and P2E fall before P1 and P2, and rise within 0.1 ns of them
*   windows   the window of the ending bank falls after the phase that closes
*             it, the new one is up when its first phase rises (W1 at P1,
*             W2 at P2), and at mid P1 and mid P2 exactly the windows of the
*             period's parity are high
*   exchange  XA moves only in the mid gap of odd periods and XB only in the
*             mid gap of even periods, after the window of its bank has fallen
*   latch     LAT rises between P2 falling and P1 rising, and falls within
*             0.1 ns of P2 rising
* Before period 0 XA and XB must be low.

let errors = 0
let gap = 1
let early = 1
let wgap = 1
let even = 1

let at = tfree - 0.5n
meas tran xa0 find v(xa) at=$&at
meas tran xb0 find v(xb) at=$&at
let errors = errors + (xa0 gt half) + (xb0 gt half)

let k = 0
while k lt 8
  let edge = 3 + k
  meas tran tk when v(clk)=$&half rise=$&edge
  let tn = tk + tcycle

* phases
  meas tran p2ef when v(p2e)=$&half fall=1 td=$&tk
  meas tran p2f  when v(p2)=$&half  fall=1 td=$&tk
  meas tran p1r  when v(p1)=$&half  rise=1 td=$&tk
  meas tran p1er when v(p1e)=$&half rise=1 td=$&tk
  meas tran p1ef when v(p1e)=$&half fall=1 td=$&tk
  meas tran p1f  when v(p1)=$&half  fall=1 td=$&tk
  meas tran p2r  when v(p2)=$&half  rise=1 td=$&tk
  meas tran p2er when v(p2e)=$&half rise=1 td=$&tk
  let errors = errors + (p2f lt tk) + (p1r lt p2f) + (p1f lt p1r) + (p2r lt p1f) + (p2r gt tn)
  let errors = errors + (p2ef gt p2f) + (p1ef gt p1f) + (p1ef lt p1r)
  let errors = errors + (abs(p1er - p1r) gt 0.1n) + (abs(p2er - p2r) gt 0.1n)
  let gap = lower(gap, lower(p1r - p2f, p2r - p1f))
  let early = lower(early, lower(p1f - p1ef, p2f - p2ef))

* windows
  if even gt 0.5
    meas tran w1down when v(w1b)=$&half fall=1 td=$&tk
    meas tran w1up   when v(w1a)=$&half rise=1 td=$&tk
    meas tran w2down when v(w2b)=$&half fall=1 td=$&tk
    meas tran w2up   when v(w2a)=$&half rise=1 td=$&tk
  else
    meas tran w1down when v(w1a)=$&half fall=1 td=$&tk
    meas tran w1up   when v(w1b)=$&half rise=1 td=$&tk
    meas tran w2down when v(w2a)=$&half fall=1 td=$&tk
    meas tran w2up   when v(w2b)=$&half rise=1 td=$&tk
  end
  let errors = errors + (w1down lt p2f) + (w1up gt p1r) + (w2down lt p1f) + (w2up gt p2r)
  let wgap = lower(wgap, lower(w1up - w1down, w2up - w2down))

  let mid1 = (p1r + p1f) / 2
  let mid2 = (p2r + tn) / 2
  meas tran w1a1 find v(w1a) at=$&mid1
  meas tran w1b1 find v(w1b) at=$&mid1
  meas tran w2a1 find v(w2a) at=$&mid1
  meas tran w2b1 find v(w2b) at=$&mid1
  meas tran w1a2 find v(w1a) at=$&mid2
  meas tran w1b2 find v(w1b) at=$&mid2
  meas tran w2a2 find v(w2a) at=$&mid2
  meas tran w2b2 find v(w2b) at=$&mid2
  let errors = errors + ((w1a1 gt half) ne even) + ((w1b1 gt half) eq even)
  let errors = errors + ((w1a2 gt half) ne even) + ((w1b2 gt half) eq even)
  let errors = errors + ((w2a1 gt half) eq even) + ((w2b1 gt half) ne even)
  let errors = errors + ((w2a2 gt half) ne even) + ((w2b2 gt half) eq even)

* exchange
  let late = tn - 0.2n
  meas tran xa1 find v(xa) at=$&p1r
  meas tran xa2 find v(xa) at=$&p1f
  meas tran xa3 find v(xa) at=$&p2r
  meas tran xa4 find v(xa) at=$&late
  meas tran xb1 find v(xb) at=$&p1r
  meas tran xb2 find v(xb) at=$&p1f
  meas tran xb3 find v(xb) at=$&p2r
  meas tran xb4 find v(xb) at=$&late
  let errors = errors + ((xa1 gt half) ne (xa2 gt half)) + ((xa3 gt half) ne (xa4 gt half))
  let errors = errors + ((xb1 gt half) ne (xb2 gt half)) + ((xb3 gt half) ne (xb4 gt half))
  let errors = errors + (((xa2 gt half) ne (xa3 gt half)) eq even)
  let errors = errors + (((xb2 gt half) ne (xb3 gt half)) ne even)
  if even gt 0.5
    if (xb2 gt half) ne (xb3 gt half)
      meas tran xmove when v(xb)=$&half cross=1 td=$&p1f
      let errors = errors + (xmove lt w2down)
    end
  else
    if (xa2 gt half) ne (xa3 gt half)
      meas tran xmove when v(xa)=$&half cross=1 td=$&p1f
      let errors = errors + (xmove lt w2down)
    end
  end

* comparator clock
  meas tran latup   when v(lat)=$&half rise=1 td=$&tk
  meas tran latdown when v(lat)=$&half fall=1 td=$&tk
  let errors = errors + (latup lt p2f) + (latup gt p1r)
  let errors = errors + (abs(latdown - p2r) gt 0.1n)

  let even = 1 - even
  let k = k + 1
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
