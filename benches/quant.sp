quant: comparator decision time at 1 mV
* ============================================================================
* quant.sp                     Comparator decision time at 1 mV
* ============================================================================

.param tper   = 12.5n
.param thalf  = 6.25n
.param vcm    = 0.6
.param vsmall = 1m
.param vlarge = 50m
.param tedge  = 100p

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {thalf} 50p 50p {thalf-50p} {tper})
rclk clk_src clk 50

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* One differential value per period: -large, +small, +large, -small, +small,
* -small. The first two small inputs follow a large one of the other sign, so
* any memory of the previous decision works against them.

.param d0 = {-vlarge}
.param d1 = {vsmall}
.param d2 = {vlarge}
.param d3 = {-vsmall}
.param d4 = {vsmall}
.param d5 = {-vsmall}

vinp inp_src 0 pwl(0 {vcm+d0/2}
+ {1*tper} {vcm+d0/2} {1*tper+tedge} {vcm+d1/2}
+ {2*tper} {vcm+d1/2} {2*tper+tedge} {vcm+d2/2}
+ {3*tper} {vcm+d2/2} {3*tper+tedge} {vcm+d3/2}
+ {4*tper} {vcm+d3/2} {4*tper+tedge} {vcm+d4/2}
+ {5*tper} {vcm+d4/2} {5*tper+tedge} {vcm+d5/2})
vinn inn_src 0 pwl(0 {vcm-d0/2}
+ {1*tper} {vcm-d0/2} {1*tper+tedge} {vcm-d1/2}
+ {2*tper} {vcm-d1/2} {2*tper+tedge} {vcm-d2/2}
+ {3*tper} {vcm-d2/2} {3*tper+tedge} {vcm-d3/2}
+ {4*tper} {vcm-d3/2} {4*tper+tedge} {vcm-d4/2}
+ {5*tper} {vcm-d4/2} {5*tper+tedge} {vcm-d5/2})

* OTA output of the second resonator
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 0.4p
cinn inn 0 0.4p

* ----------------------------------------------------------------------------
* Comparator and its loads
* ----------------------------------------------------------------------------
* DP and DN each reach four gates in bank1 and four in bank2. Their wire
* load is in the cell. Q reaches the DOUT pin and one flip-flop.

xdut inp inn clk dp dn q qb vdd 0 quant

xdp1 dpx1 dp vdd vdd 0 sg13g2_and2_1
xdp2 dpx2 dp vdd vdd 0 sg13g2_and2_1
xdp3 dpx3 dp vdd vdd 0 sg13g2_and2_1
xdp4 dpx4 dp vdd vdd 0 sg13g2_and2_1
xdp5 dpx5 dp vdd vdd 0 sg13g2_and2_1
xdp6 dpx6 dp vdd vdd 0 sg13g2_and2_1
xdp7 dpx7 dp vdd vdd 0 sg13g2_and2_1
xdp8 dpx8 dp vdd vdd 0 sg13g2_and2_1

xdn1 dnx1 dn vdd vdd 0 sg13g2_and2_1
xdn2 dnx2 dn vdd vdd 0 sg13g2_and2_1
xdn3 dnx3 dn vdd vdd 0 sg13g2_and2_1
xdn4 dnx4 dn vdd vdd 0 sg13g2_and2_1
xdn5 dnx5 dn vdd vdd 0 sg13g2_and2_1
xdn6 dnx6 dn vdd vdd 0 sg13g2_and2_1
xdn7 dnx7 dn vdd vdd 0 sg13g2_and2_1
xdn8 dnx8 dn vdd vdd 0 sg13g2_and2_1

cdout q 0 10f
xbit bit bitn clk q vdd vdd 0 sg13g2_dfrbp_1

* first of DP and DN to rise
btop top 0 v=max(v(dp),v(dn))

.csparam half  = {vdd/2}
.csparam tfirst = {thalf}
.csparam tcycle = {tper}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
save clk dp dn q top
tran 20p 75n

* decision time of the four small inputs
meas tran t1 trig v(clk) val=$&half rise=2 targ v(top) val=$&half rise=2
meas tran t3 trig v(clk) val=$&half rise=4 targ v(top) val=$&half rise=4
meas tran t4 trig v(clk) val=$&half rise=5 targ v(top) val=$&half rise=5
meas tran t5 trig v(clk) val=$&half rise=6 targ v(top) val=$&half rise=6
let worst = t1
if t3 > worst
  let worst = t3
end
if t4 > worst
  let worst = t4
end
if t5 > worst
  let worst = t5
end
let delay = worst * 1e9
echo "delay_ns = $&delay"

* decision check, every period
* DP and DN are read 3 ns after the clock edge and Q 5 ns after it. A period
* counts as wrong when any of the three disagrees with the sign of its input.
compose expect values 0 1 1 0 1 0
let wrong = 0
let k = 0
while k < 6
  let at = tfirst + k * tcycle + 3n
  meas tran dpk find v(dp) at=$&at
  meas tran dnk find v(dn) at=$&at
  let at = tfirst + k * tcycle + 5n
  meas tran qk find v(q) at=$&at
  let e = expect[k]
  let up = (dpk gt half) * (dnk lt half) * (qk gt half)
  let down = (dnk gt half) * (dpk lt half) * (qk lt half)
  let good = e * up + (1 - e) * down
  if good < 0.5
    let wrong = wrong + 1
  end
  let k = k + 1
end
echo "wrong_decisions = $&wrong"
.endc

.end
