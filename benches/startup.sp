startup: common-mode start-up of both resonator OTAs from either rail
* ============================================================================
* startup.sp                   Common-mode start-up of both resonator OTAs
* ============================================================================
* The switched-capacitor common-mode feedback holds its control node on
* capacitors only, so its level at power-up is unknown. Each OTA runs in its
* resonator, clocked from the first period, with its control node released
* from 0 V (circuits a) and from VDD (circuits b). The output common mode is
* taken at the end of period 24, the first third of the loop bench's
* settling time, against the level that the same circuit reaches at 32.

.include spice/res1.spice
.include spice/res2.spice
.include benches/lines.spice

.param vrefp_v = 0.80
.param vrefn_v = 0.40
.param vcm_v   = 0.60
.param vcmi_v  = 0.25
.param ibias_v = 20u
.param tp      = 12.5n
.param te      = 50p

vsup vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Phases: P1 from 0.2 to 6.0 ns and P2 from 6.8 to 12.0 ns of each period,
* banks alternating, exchange states toggling each time a bank is used, and
* the bit alternating by period
* ----------------------------------------------------------------------------

vp1  p1  0 pulse(0 {vdd} 0.2n  {te} {te} 5.75n {tp})
vp1e p1e 0 pulse(0 {vdd} 0.2n  {te} {te} 5.45n {tp})
vp2  p2  0 pulse(0 {vdd} 6.8n  {te} {te} 5.15n {tp})
vp2e p2e 0 pulse(0 {vdd} 6.8n  {te} {te} 4.85n {tp})
vwa  wa  0 pulse(0 {vdd} 0.05n {te} {te} {tp-0.15n} {2*tp})
vwb  wb  0 pulse(0 {vdd} {tp+0.05n} {te} {te} {tp-0.15n} {2*tp})
vw2a w2a 0 pulse(0 {vdd} 6.55n {te} {te} {tp-0.15n} {2*tp})
vw2b w2b 0 pulse(0 {vdd} {tp+6.55n} {te} {te} {tp-0.15n} {2*tp})
vxa  xa  0 pulse(0 {vdd} {2*tp} {te} {te} {2*tp-te} {4*tp})
vxb  xb  0 pulse(0 {vdd} {3*tp} {te} {te} {2*tp-te} {4*tp})
vd   d   0 pulse(0 {vdd} 0.7n  {te} {te} 5.5n {2*tp})
vdb  db  0 pulse(0 {vdd} {tp+0.7n} {te} {te} 5.5n {2*tp})
rp1  p1  p1g 50
rp2  p2  p2g 50

xl1 p1 p1e p2 p2e wa wb xa xb d db
+ p1a_1 p1a_b_1 p1b_1 p1b_b_1 p2a_1 p2a_b_1 p2b_1 p2b_b_1 p1ea_1 p1eb_1 p2ea_1 p2eb_1
+ dpa_1 dpa_b_1 dna_1 dna_b_1 dpb_1 dpb_b_1 dnb_1 dnb_b_1
+ wsa_1 wsa_b_1 wsb_1 wsb_b_1 wxa_1 wxa_b_1 wxb_1 wxb_b_1
+ wsa_d_1 wsb_d_1 wxa_d_1 wxb_d_1 lines1
xl2 p1 p1e p2 p2e w2a w2b xa xb d db
+ p1a_2 p1a_b_2 p1b_2 p1b_b_2 p2a_2 p2a_b_2 p2b_2 p2b_b_2 p1ea_2 p1eb_2 p2ea_2 p2eb_2
+ dpa_2 dpa_b_2 dna_2 dna_b_2 dpb_2 dpb_b_2 dnb_2 dnb_b_2
+ wsa_2 wsa_b_2 wsb_2 wsb_b_2 wxa_2 wxa_b_2 wxb_2 wxb_b_2
+ wsa_d_2 wsb_d_2 wxa_d_2 wxb_d_2 lines2

* ----------------------------------------------------------------------------
* References, bias and the mid-scale input, shared by the four circuits
* ----------------------------------------------------------------------------

vrp  rp  0 {vrefp_v}
vrn  rn  0 {vrefn_v}
vcm  cm  0 {vcm_v}
vci  ci  0 {vcmi_v}
rrp  rp  vrefp 10
rrn  rn  vrefn 10
rcm  cm  vcm   10
rci  ci  vcmi  10
vin  in  0 {vcm_v}
rinp in  vinp  100
rinn in  vinn  100
ib   vdd ibias {ibias_v}
xbias ibias vbp vbpc vbnc vbn vdd 0 bias

* ----------------------------------------------------------------------------
* First resonator from 0 V (a1) and from VDD (b1), second resonator driven
* as the first one's output at mid-scale, from 0 V (a2) and from VDD (b2)
* ----------------------------------------------------------------------------

xa1 vinp vinn ya1p ya1n vrefp vrefn vcm vcmi p1g p2g
+ p1a_1 p1a_b_1 p1b_1 p1b_b_1 p2a_1 p2a_b_1 p2b_1 p2b_b_1 p1ea_1 p1eb_1 p2ea_1 p2eb_1
+ dpa_1 dpa_b_1 dna_1 dna_b_1 dpb_1 dpb_b_1 dnb_1 dnb_b_1
+ wsa_1 wsa_b_1 wsb_1 wsb_b_1 wxa_1 wxa_b_1 wxb_1 wxb_b_1
+ wsa_d_1 wsb_d_1 wxa_d_1 wxb_d_1
+ 0 0 vbp vbpc vbnc vbn vdd 0 res1
xb1 vinp vinn yb1p yb1n vrefp vrefn vcm vcmi p1g p2g
+ p1a_1 p1a_b_1 p1b_1 p1b_b_1 p2a_1 p2a_b_1 p2b_1 p2b_b_1 p1ea_1 p1eb_1 p2ea_1 p2eb_1
+ dpa_1 dpa_b_1 dna_1 dna_b_1 dpb_1 dpb_b_1 dnb_1 dnb_b_1
+ wsa_1 wsa_b_1 wsb_1 wsb_b_1 wxa_1 wxa_b_1 wxb_1 wxb_b_1
+ wsa_d_1 wsb_d_1 wxa_d_1 wxb_d_1
+ 0 0 vbp vbpc vbnc vbn vdd 0 res1
xa2 vinp vinn ya2p ya2n vrefp vrefn vcm vcmi p1g p2g
+ p1a_2 p1a_b_2 p1b_2 p1b_b_2 p2a_2 p2a_b_2 p2b_2 p2b_b_2 p1ea_2 p1eb_2 p2ea_2 p2eb_2
+ dpa_2 dpa_b_2 dna_2 dna_b_2 dpb_2 dpb_b_2 dnb_2 dnb_b_2
+ wsa_2 wsa_b_2 wsb_2 wsb_b_2 wxa_2 wxa_b_2 wxb_2 wxb_b_2
+ wsa_d_2 wsb_d_2 wxa_d_2 wxb_d_2
+ vbp vbpc vbnc vbn vdd 0 res2
xb2 vinp vinn yb2p yb2n vrefp vrefn vcm vcmi p1g p2g
+ p1a_2 p1a_b_2 p1b_2 p1b_b_2 p2a_2 p2a_b_2 p2b_2 p2b_b_2 p1ea_2 p1eb_2 p2ea_2 p2eb_2
+ dpa_2 dpa_b_2 dna_2 dna_b_2 dpb_2 dpb_b_2 dnb_2 dnb_b_2
+ wsa_2 wsa_b_2 wsb_2 wsb_b_2 wxa_2 wxa_b_2 wxb_2 wxb_b_2
+ wsa_d_2 wsb_d_2 wxa_d_2 wxb_d_2
+ vbp vbpc vbnc vbn vdd 0 res2

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* These sources set the charge of the nodes that hold charge only at t = 0
* and fade out within 20 ps, before the first phase edge: the summing nodes
* at VCMI, the outputs at VCM and each control node at a rail.

.param gi = 1e-2
.func fade() {max(0, 1-time/20p)}
bs1 xa1.sump 0 i={gi}*fade()*(v(xa1.sump)-v(vcmi))
bs2 xa1.sumn 0 i={gi}*fade()*(v(xa1.sumn)-v(vcmi))
bs3 xb1.sump 0 i={gi}*fade()*(v(xb1.sump)-v(vcmi))
bs4 xb1.sumn 0 i={gi}*fade()*(v(xb1.sumn)-v(vcmi))
bs5 xa2.sump 0 i={gi}*fade()*(v(xa2.sump)-v(vcmi))
bs6 xa2.sumn 0 i={gi}*fade()*(v(xa2.sumn)-v(vcmi))
bs7 xb2.sump 0 i={gi}*fade()*(v(xb2.sump)-v(vcmi))
bs8 xb2.sumn 0 i={gi}*fade()*(v(xb2.sumn)-v(vcmi))
bo1 ya1p 0 i={gi}*fade()*(v(ya1p)-v(vcm))
bo2 ya1n 0 i={gi}*fade()*(v(ya1n)-v(vcm))
bo3 yb1p 0 i={gi}*fade()*(v(yb1p)-v(vcm))
bo4 yb1n 0 i={gi}*fade()*(v(yb1n)-v(vcm))
bo5 ya2p 0 i={gi}*fade()*(v(ya2p)-v(vcm))
bo6 ya2n 0 i={gi}*fade()*(v(ya2n)-v(vcm))
bo7 yb2p 0 i={gi}*fade()*(v(yb2p)-v(vcm))
bo8 yb2n 0 i={gi}*fade()*(v(yb2n)-v(vcm))
bc1 xa1.xota.ctrl 0 i={gi}*fade()*v(xa1.xota.ctrl)
bc2 xb1.xota.ctrl 0 i={gi}*fade()*(v(xb1.xota.ctrl)-v(vdd))
bc3 xa2.xota.ctrl 0 i={gi}*fade()*v(xa2.xota.ctrl)
bc4 xb2.xota.ctrl 0 i={gi}*fade()*(v(xb2.xota.ctrl)-v(vdd))

* Millivolts of common mode need no more than the loop bench's tolerances.
* Gmin and source stepping fail on this deck, so the operating point comes
* from ngspice's transient operating point. Gear and the default solver are
* kept, because KLU needs rshunt to finish that operating point, and the two
* together moved the worst error at typ from 0.5 to 1.6 mV.
.options reltol=1e-3 trtol=10

.csparam tp = {tp}
.csparam vcm_v = {vcm_v}

.control
set noaskquit
save ya1p ya1n yb1p yb1n ya2p ya2n yb2p yb2n xa1.xota.ctrl xb1.xota.ctrl xa2.xota.ctrl xb2.xota.ctrl
tran 50p 400n 0 0.5n
rusage all

* common mode at the end of each period, just before the next P1
let cma1 = (v(ya1p) + v(ya1n)) / 2
let cmb1 = (v(yb1p) + v(yb1n)) / 2
let cma2 = (v(ya2p) + v(ya2n)) / 2
let cmb2 = (v(yb2p) + v(yb2n)) / 2
set names = ( cma1 cmb1 cma2 cmb2 )
foreach name $names
  let at24 = 24 * tp - 0.1n
  let at32 = 32 * tp - 0.1n
  meas tran c24 find $name at=$&at24
  meas tran c32 find $name at=$&at32
  let error = 1e3 * abs(c24 - c32)
  let offset = 1e3 * (c32 - vcm_v)
  echo "cm_error_mv = $&error"
  echo "cm_offset_mv = $&offset"
end
.endc

.end
