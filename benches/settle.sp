settle: resonator OTA settling after the largest step
* ============================================================================
* settle.sp                    Resonator OTA settling after the largest step
* ============================================================================
* Circuit a steps the first resonator in the core, with its bank lines from
* the clock generator. Circuit b steps the second resonator, loaded by the
* comparator, with its inputs driven as the first resonator's outputs and its
* lines from bench phases. Each resonator runs its transfers from a known
* state, so that the last one takes its output from +0.38 V to -0.38 V
* differential (the largest step). That transfer phase is then held, and the
* error is the largest departure from the held output from 5 ns after the
* transfer's last switch closes to the end of the phase.

.include spice/res1.spice
.include spice/res2.spice
.include benches/lines.spice

.param vrefp_v = 0.80
.param vrefn_v = 0.40
.param vcm_v   = 0.60
.param vcmi_v  = 0.25
.param ibias_v = 20u

* timing
.param tp     = 12.5n
.param tbit   = 0.7n
.param te     = 50p
.param tclk   = 200p
.param tstart = 1n
.param thold  = 15n
.param tm     = {tstart + 3*tp}
.param tend   = {tm + thold}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsup vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Circuit a: first resonator in the core
* ----------------------------------------------------------------------------
* Clock generator, bias, both resonators and the comparator are connected as
* in the core. Only the decided bit comes from a second comparator, whose
* input the bench sets, so that the DAC lines carry a chosen bit with the
* comparator's own delay at 1 mV. The clock rises at tstart + j*tp, and
* RST_N rises 0.3 periods after the edge j = 1, which starts period 0 with
* bank A straight (period p starts at tstart + (p+1)*tp). Under reset bank A
* transfers and bank B samples. The clock is then held high from the start
* of period 2, which holds its transfer.
*
*   period  bank  u - v    first resonator
*   0       A      0       bank A stays at +0.06 V
*   1       B      +0.8 V  bank B from +0.06 V to +0.38 V
*   2       A      -0.8 V  bank A exchanged to -0.38 V, the measured transfer

vrpa  rpa   0 {vrefp_v}
rrpa  rpa   vrefpa 10
vrna  rna   0 {vrefn_v}
rrna  rna   vrefna 10
vcma  cma   0 {vcm_v}
rcma  cma   vcma 10
vcia  cia   0 {vcmi_v}
rcia  cia   vcmia 10
iba   vdd   ibiasa {ibias_v}
xbiasa ibiasa vbpa vbpca vbnca vbna vdd 0 bias

* input: +0.4 V for the samples under reset, -0.4 V from period 0
vinpa inpa 0 pwl(0 0.8 {tstart+tp+1n} 0.8 {tstart+tp+1.2n} 0.4)
vinna inna 0 pwl(0 0.4 {tstart+tp+1n} 0.4 {tstart+tp+1.2n} 0.8)
rinpa inpa  vinpa 100
rinna inna  vinna 100

* clock, reset and test inputs
vclka sclka 0 pulse(0 {vdd} {tstart} {tclk} {tclk} {tp/2-tclk} {tp})
bclka hclka 0 v = time < tm + 1n ? v(sclka) : vdd
rclka hclka clka 50
vrsta srsta 0 pwl(0 0 {tstart+1.3*tp} 0 {tstart+1.3*tp+50p} {vdd})
rrsta srsta rsta 50
rtena 0     tena 50
rtona 0     tonea 50

* bit: +1 mV for the decisions of periods 0 and 2, -1 mV for period 1,
* each set in the second half of the period before
vbita sbita 0 pwl(0 0.6005
+ {tstart+1.75*tp} 0.6005 {tstart+1.75*tp+0.1n} 0.5995
+ {tstart+2.75*tp} 0.5995 {tstart+2.75*tp+0.1n} 0.6005)
vbiba sbiba 0 0.6
rbita sbita bita 50
rbiba sbiba biba 50
xqba  bita biba lata bdpa bdna bqa bqba vdd 0 quant

xclka clka rsta bdpa bdna p1a p2a lata
+ p1a_a p1a_b_a p1b_a p1b_b_a p2a_a p2a_b_a p2b_a p2b_b_a p1ea_a p1eb_a p2ea_a p2eb_a
+ dpa_a dpa_b_a dna_a dna_b_a dpb_a dpb_b_a dnb_a dnb_b_a
+ w1sa_a w1sa_b_a w1sb_a w1sb_b_a w1xa_a w1xa_b_a w1xb_a w1xb_b_a
+ w2sa_a w2sa_b_a w2sb_a w2sb_b_a w2xa_a w2xa_b_a w2xb_a w2xb_b_a
+ w1sa_d_a w1sb_d_a w1xa_d_a w1xb_d_a w2sa_d_a w2sb_d_a w2xa_d_a w2xb_d_a vdd 0 clkgen

xr1a vinpa vinna y1pa y1na vrefpa vrefna vcma vcmia p1a p2a
+ p1a_a p1a_b_a p1b_a p1b_b_a p2a_a p2a_b_a p2b_a p2b_b_a p1ea_a p1eb_a p2ea_a p2eb_a
+ dpa_a dpa_b_a dna_a dna_b_a dpb_a dpb_b_a dnb_a dnb_b_a
+ w1sa_a w1sa_b_a w1sb_a w1sb_b_a w1xa_a w1xa_b_a w1xb_a w1xb_b_a
+ w1sa_d_a w1sb_d_a w1xa_d_a w1xb_d_a
+ tena tonea vbpa vbpca vbnca vbna vdd 0 res1
xr2a y1pa y1na y2pa y2na vrefpa vrefna vcma vcmia p1a p2a
+ p1a_a p1a_b_a p1b_a p1b_b_a p2a_a p2a_b_a p2b_a p2b_b_a p1ea_a p1eb_a p2ea_a p2eb_a
+ dpa_a dpa_b_a dna_a dna_b_a dpb_a dpb_b_a dnb_a dnb_b_a
+ w2sa_a w2sa_b_a w2sb_a w2sb_b_a w2xa_a w2xa_b_a w2xb_a w2xb_b_a
+ w2sa_d_a w2sb_d_a w2xa_d_a w2xb_d_a
+ vbpa vbpca vbnca vbna vdd 0 res2
xqa  y2pa y2na lata qdpa qdna qa qba vdd 0 quant

* ----------------------------------------------------------------------------
* Circuit b: second resonator
* ----------------------------------------------------------------------------
* t = 0 lies in P1 of period 0, with both banks across the OTA and both
* sampling. Bank A transfers in P2 of period 0 (no net charge), bank B in P2
* of period 1 (to +0.38 V), and bank A again in P2 of period 2 (to -0.38 V).

vrpb  rpb   0 {vrefp_v}
rrpb  rpb   vrefpb 10
vrnb  rnb   0 {vrefn_v}
rrnb  rnb   vrefnb 10
vcmb  cmb   0 {vcm_v}
rcmb  cmb   vcmb 10
vcib  cib   0 {vcmi_v}
rcib  cib   vcmib 10
ibb   vdd   ibiasb {ibias_v}
xbiasb ibiasb vbpb vbpcb vbncb vbnb vdd 0 bias

* input as the first resonator's output: +0.16 V while bank A samples,
* -0.36 V while bank B samples, +0.36 V for bank A's second sample
vinpb inpb 0 pwl(0 0.68 0.6n 0.68 0.8n 0.42 7n 0.42 7.2n 0.78)
vinnb innb 0 pwl(0 0.52 0.6n 0.52 0.8n 0.78 7n 0.78 7.2n 0.42)
rinpb inpb  vinpb 100
rinnb innb  vinnb 100

vp1b  sp1b  0 pwl(0 {vdd} 6n {vdd} {6n+te} 0
+ {tp+0.2n} 0 {tp+0.2n+te} {vdd} {tp+6n} {vdd} {tp+6n+te} 0
+ {2*tp+0.2n} 0 {2*tp+0.2n+te} {vdd} {2*tp+6n} {vdd} {2*tp+6n+te} 0)
vp1eb sp1eb 0 pwl(0 {vdd} 5.8n {vdd} {5.8n+te} 0
+ {tp+0.2n} 0 {tp+0.2n+te} {vdd} {tp+5.8n} {vdd} {tp+5.8n+te} 0
+ {2*tp+0.2n} 0 {2*tp+0.2n+te} {vdd} {2*tp+5.8n} {vdd} {2*tp+5.8n+te} 0)
vp2b  sp2b  0 pwl(0 0
+ 6.3n 0 {6.3n+te} {vdd} 12.4n {vdd} {12.4n+te} 0
+ {tp+6.3n} 0 {tp+6.3n+te} {vdd} {tp+12.4n} {vdd} {tp+12.4n+te} 0
+ {2*tp+6.3n} 0 {2*tp+6.3n+te} {vdd})
vp2eb sp2eb 0 pwl(0 0
+ 6.3n 0 {6.3n+te} {vdd} 12.2n {vdd} {12.2n+te} 0
+ {tp+6.3n} 0 {tp+6.3n+te} {vdd} {tp+12.2n} {vdd} {tp+12.2n+te} 0
+ {2*tp+6.3n} 0 {2*tp+6.3n+te} {vdd})
vlatb slatb 0 pwl(0 {vdd}
+ 6.3n {vdd} {6.3n+te} 0 12.4n 0 {12.4n+te} {vdd}
+ {tp+6.3n} {vdd} {tp+6.3n+te} 0 {tp+12.4n} 0 {tp+12.4n+te} {vdd}
+ {2*tp+6.3n} {vdd} {2*tp+6.3n+te} 0)
vw2ab sw2ab 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+te} 0
+ 6.3n 0 {6.3n+te} {vdd} {tp+6n} {vdd} {tp+6n+te} 0
+ {2*tp+6.3n} 0 {2*tp+6.3n+te} {vdd})
vw2bb sw2bb 0 pwl(0 {vdd} 6n {vdd} {6n+te} 0
+ {tp+6.3n} 0 {tp+6.3n+te} {vdd} {2*tp+6n} {vdd} {2*tp+6n+te} 0)
vxab  sxab  0 pwl(0 0 1n 0 {1n+te} {vdd} {tp+6.15n} {vdd} {tp+6.15n+te} 0)
vxbb  sxbb  0 pwl(0 0 6.15n 0 {6.15n+te} {vdd})
vdb   sdb   0 pwl(0 {vdd} 6.3n {vdd} {6.3n+te} 0)
vdbb  sdbb  0 pwl(0 0
+ {tp+0.2n+tbit} 0 {tp+0.2n+tbit+te} {vdd} {tp+6.3n} {vdd} {tp+6.3n+te} 0)
rp1b  sp1b  p1b 50
rp2b  sp2b  p2b 50
rlatb slatb latb 50

xl2b sp1b sp1eb sp2b sp2eb sw2ab sw2bb sxab sxbb sdb sdbb
+ p1a_2b p1a_b_2b p1b_2b p1b_b_2b p2a_2b p2a_b_2b p2b_2b p2b_b_2b p1ea_2b p1eb_2b p2ea_2b p2eb_2b
+ dpa_2b dpa_b_2b dna_2b dna_b_2b dpb_2b dpb_b_2b dnb_2b dnb_b_2b
+ wsa_2b wsa_b_2b wsb_2b wsb_b_2b wxa_2b wxa_b_2b wxb_2b wxb_b_2b
+ wsa_d_2b wsb_d_2b wxa_d_2b wxb_d_2b lines2

xr2b vinpb vinnb y2pb y2nb vrefpb vrefnb vcmb vcmib p1b p2b
+ p1a_2b p1a_b_2b p1b_2b p1b_b_2b p2a_2b p2a_b_2b p2b_2b p2b_b_2b p1ea_2b p1eb_2b p2ea_2b p2eb_2b
+ dpa_2b dpa_b_2b dna_2b dna_b_2b dpb_2b dpb_b_2b dnb_2b dnb_b_2b
+ wsa_2b wsa_b_2b wsb_2b wsb_b_2b wxa_2b wxa_b_2b wxb_2b wxb_b_2b
+ wsa_d_2b wsb_d_2b wxa_d_2b wxb_d_2b
+ vbpb vbpcb vbncb vbnb vdd 0 res2
xqb  y2pb y2nb latb dpb dnb qb qbb vdd 0 quant

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* The summing nodes, the common-mode control nodes and the idle banks'
* plates hold charge only. These sources set their charge at t = 0 (summing
* nodes and summing-side plates at VCMI, each control node at the level its
* refreshed capacitors settle to, the first resonator's outputs and
* output-side plates for +0.06 V differential, sampling plates as sampled)
* and fade out within 20 ps, so they act as an initial condition and are
* gone before the first phase edge.

.param gi = 1e-2
.func fade() {max(0, 1-time/20p)}
bia1 xr1a.sump 0 i={gi}*fade()*(v(xr1a.sump)-v(vcmia))
bia2 xr1a.sumn 0 i={gi}*fade()*(v(xr1a.sumn)-v(vcmia))
bia3 xr2a.sump 0 i={gi}*fade()*(v(xr2a.sump)-v(vcmia))
bia4 xr2a.sumn 0 i={gi}*fade()*(v(xr2a.sumn)-v(vcmia))
bia5 xr1a.xota.ctrl 0 i={gi}*fade()*(v(xr1a.xota.ctrl)-v(xr1a.xota.cmref)-(v(y1pa)+v(y1na))/2+v(vcma))
bia6 xr2a.xota.ctrl 0 i={gi}*fade()*(v(xr2a.xota.ctrl)-v(xr2a.xota.cmref)-(v(y2pa)+v(y2na))/2+v(vcma))
bia7 y1pa 0 i={gi}*fade()*(v(y1pa)-v(vcma)-0.03)
bia8 y1na 0 i={gi}*fade()*(v(y1na)-v(vcma)+0.03)
bia9 y2pa 0 i={gi}*fade()*(v(y2pa)-v(vcma))
bia10 y2na 0 i={gi}*fade()*(v(y2na)-v(vcma))

* plates of both banks of each resonator (x capacitors on OUTP when straight)
.func pin(a, b) {{gi}*fade()*(a-b)}
bpa1 xr1a.xbank.cfx_oa 0 i=pin(v(xr1a.xbank.cfx_oa), v(vcma)+0.03)
bpa2 xr1a.xbank.cfy_oa 0 i=pin(v(xr1a.xbank.cfy_oa), v(vcma)-0.03)
bpa3 xr1a.xbank.cfx_sa 0 i=pin(v(xr1a.xbank.cfx_sa), v(vcmia))
bpa4 xr1a.xbank.cfy_sa 0 i=pin(v(xr1a.xbank.cfy_sa), v(vcmia))
bpa5 xr1a.xbank.csp_ta 0 i=pin(v(xr1a.xbank.csp_ta), v(vcmia))
bpa6 xr1a.xbank.csn_ta 0 i=pin(v(xr1a.xbank.csn_ta), v(vcmia))
bpa7 xr1a.xbank.ctp_ta 0 i=pin(v(xr1a.xbank.ctp_ta), v(vcmia))
bpa8 xr1a.xbank.ctn_ta 0 i=pin(v(xr1a.xbank.ctn_ta), v(vcmia))
bpa9 xr1a.xbank.csp_ba 0 i=pin(v(xr1a.xbank.csp_ba), v(vinpa))
bpa10 xr1a.xbank.csn_ba 0 i=pin(v(xr1a.xbank.csn_ba), v(vinna))
bpa11 xr1a.xbank.ctp_ba 0 i=pin(v(xr1a.xbank.ctp_ba), v(vcma))
bpa12 xr1a.xbank.ctn_ba 0 i=pin(v(xr1a.xbank.ctn_ba), v(vcma))
bpa13 xr1a.xbank.cfx_ob 0 i=pin(v(xr1a.xbank.cfx_ob), v(vcma)+0.03)
bpa14 xr1a.xbank.cfy_ob 0 i=pin(v(xr1a.xbank.cfy_ob), v(vcma)-0.03)
bpa15 xr1a.xbank.cfx_sb 0 i=pin(v(xr1a.xbank.cfx_sb), v(vcmia))
bpa16 xr1a.xbank.cfy_sb 0 i=pin(v(xr1a.xbank.cfy_sb), v(vcmia))
bpa17 xr1a.xbank.csp_tb 0 i=pin(v(xr1a.xbank.csp_tb), v(vcmia))
bpa18 xr1a.xbank.csn_tb 0 i=pin(v(xr1a.xbank.csn_tb), v(vcmia))
bpa19 xr1a.xbank.ctp_tb 0 i=pin(v(xr1a.xbank.ctp_tb), v(vcmia))
bpa20 xr1a.xbank.ctn_tb 0 i=pin(v(xr1a.xbank.ctn_tb), v(vcmia))
bpa21 xr1a.xbank.csp_bb 0 i=pin(v(xr1a.xbank.csp_bb), v(vinpa))
bpa22 xr1a.xbank.csn_bb 0 i=pin(v(xr1a.xbank.csn_bb), v(vinna))
bpa23 xr1a.xbank.ctp_bb 0 i=pin(v(xr1a.xbank.ctp_bb), v(vcma))
bpa24 xr1a.xbank.ctn_bb 0 i=pin(v(xr1a.xbank.ctn_bb), v(vcma))
bpa25 xr2a.xbank.cfx_oa 0 i=pin(v(xr2a.xbank.cfx_oa), v(vcma))
bpa26 xr2a.xbank.cfy_oa 0 i=pin(v(xr2a.xbank.cfy_oa), v(vcma))
bpa27 xr2a.xbank.cfx_sa 0 i=pin(v(xr2a.xbank.cfx_sa), v(vcmia))
bpa28 xr2a.xbank.cfy_sa 0 i=pin(v(xr2a.xbank.cfy_sa), v(vcmia))
bpa29 xr2a.xbank.csp_ta 0 i=pin(v(xr2a.xbank.csp_ta), v(vcmia))
bpa30 xr2a.xbank.csn_ta 0 i=pin(v(xr2a.xbank.csn_ta), v(vcmia))
bpa31 xr2a.xbank.cdp_ta 0 i=pin(v(xr2a.xbank.cdp_ta), v(vcmia))
bpa32 xr2a.xbank.cdn_ta 0 i=pin(v(xr2a.xbank.cdn_ta), v(vcmia))
bpa33 xr2a.xbank.csp_ba 0 i=pin(v(xr2a.xbank.csp_ba), v(vcma))
bpa34 xr2a.xbank.csn_ba 0 i=pin(v(xr2a.xbank.csn_ba), v(vcma))
bpa35 xr2a.xbank.cdp_ba 0 i=pin(v(xr2a.xbank.cdp_ba), v(vcma))
bpa36 xr2a.xbank.cdn_ba 0 i=pin(v(xr2a.xbank.cdn_ba), v(vcma))
bpa37 xr2a.xbank.cfx_ob 0 i=pin(v(xr2a.xbank.cfx_ob), v(vcma))
bpa38 xr2a.xbank.cfy_ob 0 i=pin(v(xr2a.xbank.cfy_ob), v(vcma))
bpa39 xr2a.xbank.cfx_sb 0 i=pin(v(xr2a.xbank.cfx_sb), v(vcmia))
bpa40 xr2a.xbank.cfy_sb 0 i=pin(v(xr2a.xbank.cfy_sb), v(vcmia))
bpa41 xr2a.xbank.csp_tb 0 i=pin(v(xr2a.xbank.csp_tb), v(vcmia))
bpa42 xr2a.xbank.csn_tb 0 i=pin(v(xr2a.xbank.csn_tb), v(vcmia))
bpa43 xr2a.xbank.cdp_tb 0 i=pin(v(xr2a.xbank.cdp_tb), v(vcmia))
bpa44 xr2a.xbank.cdn_tb 0 i=pin(v(xr2a.xbank.cdn_tb), v(vcmia))
bpa45 xr2a.xbank.csp_bb 0 i=pin(v(xr2a.xbank.csp_bb), v(vcma))
bpa46 xr2a.xbank.csn_bb 0 i=pin(v(xr2a.xbank.csn_bb), v(vcma))
bpa47 xr2a.xbank.cdp_bb 0 i=pin(v(xr2a.xbank.cdp_bb), v(vcma))
bpa48 xr2a.xbank.cdn_bb 0 i=pin(v(xr2a.xbank.cdn_bb), v(vcma))
bib1 xr2b.sump 0 i={gi}*fade()*(v(xr2b.sump)-v(vcmib))
bib2 xr2b.sumn 0 i={gi}*fade()*(v(xr2b.sumn)-v(vcmib))
bib3 xr2b.xota.ctrl 0 i={gi}*fade()*(v(xr2b.xota.ctrl)-v(xr2b.xota.cmref)-(v(y2pb)+v(y2nb))/2+v(vcmb))
bib4 y2pb 0 i={gi}*fade()*(v(y2pb)-v(vcmb)+0.03)
bib5 y2nb 0 i={gi}*fade()*(v(y2nb)-v(vcmb)-0.03)

.csparam half = {vdd/2}
.csparam tm   = {tm}
.csparam tb   = {2*tp+6n}
.csparam tend = {tend}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The last switch of a transfer is the latest of its phase line, its DAC
* line and the output-side line of its window to cross VDD/2. The held
* output is the average of the last 0.5 ns.

.control
set noaskquit
define higher(a, b) (a gt b) * a + (a le b) * b
save v(y1pa) v(y1na) v(y2pb) v(y2nb) v(p1a_a) v(dpa_a) v(w1xa_d_a) v(p2a_2b) v(wsa_d_2b)
tran 50p $&tend

let ya = v(y1pa)-v(y1na)
let yb = v(y2pb)-v(y2nb)
let tfin = tend - 0.5n

* circuit a: bank A exchanged in period 2, bit high
meas tran sa1 when v(p1a_a)=$&half rise=1 td=$&tm
meas tran sa2 when v(dpa_a)=$&half rise=1 td=$&tm
meas tran sa3 when v(w1xa_d_a)=$&half rise=1 td=$&tm
meas tran a0 find ya at=$&tm
meas tran af avg ya from=$&tfin to=$&tend
let lasta = higher(higher(sa1, sa2), sa3)
let froma = lasta + 5n
let ea = abs(ya - af)
meas tran emaxa max ea from=$&froma to=$&tfin

* circuit b: bank A straight in P2 of period 2
meas tran sb1 when v(p2a_2b)=$&half rise=1 td=$&tb
meas tran sb2 when v(wsa_d_2b)=$&half rise=1 td=$&tb
meas tran b0 find yb at=$&tb
meas tran bf avg yb from=$&tfin to=$&tend
let lastb = higher(sb1, sb2)
let fromb = lastb + 5n
let eb = abs(yb - bf)
meas tran emaxb max eb from=$&fromb to=$&tfin

let erra = 100*emaxa/abs(af-a0)
let errb = 100*emaxb/abs(bf-b0)
let stepa = af-a0
let stepb = bf-b0
let switcha = (lasta-tm)/1n
let switchb = (lastb-tb)/1n
echo "step_v = $&stepa"
echo "step_v = $&stepb"
echo "switch_ns = $&switcha"
echo "switch_ns = $&switchb"
echo "error_pct = $&erra"
echo "error_pct = $&errb"
.endc

.end
