settle: resonator OTA settling after the largest step
* ============================================================================
* settle.sp                    Resonator OTA settling after the largest step
* ============================================================================
* Circuit a steps the first resonator, loaded by the second one and the
* comparator. Circuit b steps the second resonator, loaded by the comparator,
* with its inputs driven as the first resonator's outputs. Each resonator runs
* three transfers from a known state, so that the third one takes its output
* from +0.38 V to -0.38 V differential (the largest step) with the bit
* arriving 0.7 ns into the phase. The measured transfer phase is then held,
* and the error 5 ns after its start is taken against the held output.

.include spice/res1.spice
.include spice/res2.spice
.include benches/lines.spice

.param vrefp_v = 0.80
.param vrefn_v = 0.40
.param vcm_v   = 0.60
.param vcmi_v  = 0.25
.param ibias_v = 20u

* timing
.param tp   = 12.5n
.param ta   = 6.2n
.param tbit = 0.7n
.param te   = 50p

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsup vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Circuit a: first resonator
* ----------------------------------------------------------------------------
* t = 0 lies in P2 of period -1, with both banks across the OTA. Period j
* starts at ta + j*tp. Bank A transfers in period 0 (no net charge), bank B
* in period 1 (to +0.38 V), and bank A again in period 2 (to -0.38 V).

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

* input: +0.4 V for both first samples, -0.4 V for the last one
vinpa inpa 0 pwl(0 0.8 {ta+1n} 0.8 {ta+1.2n} 0.4)
vinna inna 0 pwl(0 0.4 {ta+1n} 0.4 {ta+1.2n} 0.8)
rinpa inpa  vinpa 100
rinna inna  vinna 100

* phases
vp1a  sp1a  0 pwl(0 0
+ {ta+0.2n} 0 {ta+0.2n+te} {vdd} {ta+6n} {vdd} {ta+6n+te} 0
+ {ta+tp+0.2n} 0 {ta+tp+0.2n+te} {vdd} {ta+tp+6n} {vdd} {ta+tp+6n+te} 0
+ {ta+2*tp+0.2n} 0 {ta+2*tp+0.2n+te} {vdd})
vp1ea sp1ea 0 pwl(0 0
+ {ta+0.2n} 0 {ta+0.2n+te} {vdd} {ta+5.8n} {vdd} {ta+5.8n+te} 0
+ {ta+tp+0.2n} 0 {ta+tp+0.2n+te} {vdd} {ta+tp+5.8n} {vdd} {ta+tp+5.8n+te} 0
+ {ta+2*tp+0.2n} 0 {ta+2*tp+0.2n+te} {vdd})
vp2a  sp2a  0 pwl(0 {vdd} {ta-0.1n} {vdd} {ta-0.1n+te} 0
+ {ta+6.3n} 0 {ta+6.3n+te} {vdd} {ta+12.4n} {vdd} {ta+12.4n+te} 0
+ {ta+tp+6.3n} 0 {ta+tp+6.3n+te} {vdd} {ta+tp+12.4n} {vdd} {ta+tp+12.4n+te} 0)
vp2ea sp2ea 0 pwl(0 {vdd} {ta-0.3n} {vdd} {ta-0.3n+te} 0
+ {ta+6.3n} 0 {ta+6.3n+te} {vdd} {ta+12.2n} {vdd} {ta+12.2n+te} 0
+ {ta+tp+6.3n} 0 {ta+tp+6.3n+te} {vdd} {ta+tp+12.2n} {vdd} {ta+tp+12.2n+te} 0)
vlata slata 0 pwl(0 0 {ta-0.1n} 0 {ta-0.1n+te} {vdd}
+ {ta+6.3n} {vdd} {ta+6.3n+te} 0 {ta+12.4n} 0 {ta+12.4n+te} {vdd}
+ {ta+tp+6.3n} {vdd} {ta+tp+6.3n+te} 0 {ta+tp+12.4n} 0 {ta+tp+12.4n+te} {vdd})
vw1aa sw1aa 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+te} 0
+ {ta+0.2n} 0 {ta+0.2n+te} {vdd} {ta+12.4n} {vdd} {ta+12.4n+te} 0
+ {ta+2*tp+0.2n} 0 {ta+2*tp+0.2n+te} {vdd})
vw1ba sw1ba 0 pwl(0 {vdd} {ta-0.1n} {vdd} {ta-0.1n+te} 0
+ {ta+tp+0.2n} 0 {ta+tp+0.2n+te} {vdd} {ta+tp+12.4n} {vdd} {ta+tp+12.4n+te} 0)
vw2aa sw2aa 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+te} 0
+ {ta+6.3n} 0 {ta+6.3n+te} {vdd} {ta+tp+6n} {vdd} {ta+tp+6n+te} 0)
vw2ba sw2ba 0 pwl(0 {vdd} {ta+6n} {vdd} {ta+6n+te} 0
+ {ta+tp+6.3n} 0 {ta+tp+6.3n+te} {vdd})
vxaa  sxaa  0 pwl(0 0 1n 0 {1n+te} {vdd} {ta+tp+6.15n} {vdd} {ta+tp+6.15n+te} 0)
vxba  sxba  0 pwl(0 0 {ta+6.15n} 0 {ta+6.15n+te} {vdd})
vda   sda   0 pwl(0 0
+ {ta+0.2n+tbit} 0 {ta+0.2n+tbit+te} {vdd} {ta+6.3n} {vdd} {ta+6.3n+te} 0
+ {ta+2*tp+0.2n+tbit} 0 {ta+2*tp+0.2n+tbit+te} {vdd})
vdba  sdba  0 pwl(0 0
+ {ta+tp+0.2n+tbit} 0 {ta+tp+0.2n+tbit+te} {vdd} {ta+tp+6.3n} {vdd} {ta+tp+6.3n+te} 0)
rp1a  sp1a  p1a 50
rp2a  sp2a  p2a 50
rlata slata lata 50
rtena 0     tena 50
rtona 0     tonea 50

xl1a sp1a sp1ea sp2a sp2ea sw1aa sw1ba sxaa sxba sda sdba
+ p1a_1a p1a_b_1a p1b_1a p1b_b_1a p2a_1a p2a_b_1a p2b_1a p2b_b_1a p1ea_1a p1eb_1a p2ea_1a p2eb_1a
+ dpa_1a dpa_b_1a dna_1a dna_b_1a dpb_1a dpb_b_1a dnb_1a dnb_b_1a
+ wsa_1a wsa_b_1a wsb_1a wsb_b_1a wxa_1a wxa_b_1a wxb_1a wxb_b_1a
+ wsa_d_1a wsb_d_1a wxa_d_1a wxb_d_1a lines1
xl2a sp1a sp1ea sp2a sp2ea sw2aa sw2ba sxaa sxba sda sdba
+ p1a_2a p1a_b_2a p1b_2a p1b_b_2a p2a_2a p2a_b_2a p2b_2a p2b_b_2a p1ea_2a p1eb_2a p2ea_2a p2eb_2a
+ dpa_2a dpa_b_2a dna_2a dna_b_2a dpb_2a dpb_b_2a dnb_2a dnb_b_2a
+ wsa_2a wsa_b_2a wsb_2a wsb_b_2a wxa_2a wxa_b_2a wxb_2a wxb_b_2a
+ wsa_d_2a wsb_d_2a wxa_d_2a wxb_d_2a lines2

xr1a vinpa vinna y1pa y1na vrefpa vrefna vcma vcmia p1a p2a
+ p1a_1a p1a_b_1a p1b_1a p1b_b_1a p2a_1a p2a_b_1a p2b_1a p2b_b_1a p1ea_1a p1eb_1a p2ea_1a p2eb_1a
+ dpa_1a dpa_b_1a dna_1a dna_b_1a dpb_1a dpb_b_1a dnb_1a dnb_b_1a
+ wsa_1a wsa_b_1a wsb_1a wsb_b_1a wxa_1a wxa_b_1a wxb_1a wxb_b_1a
+ wsa_d_1a wsb_d_1a wxa_d_1a wxb_d_1a
+ tena tonea vbpa vbpca vbnca vbna vdd 0 res1
xr2a y1pa y1na y2pa y2na vrefpa vrefna vcma vcmia p1a p2a
+ p1a_2a p1a_b_2a p1b_2a p1b_b_2a p2a_2a p2a_b_2a p2b_2a p2b_b_2a p1ea_2a p1eb_2a p2ea_2a p2eb_2a
+ dpa_2a dpa_b_2a dna_2a dna_b_2a dpb_2a dpb_b_2a dnb_2a dnb_b_2a
+ wsa_2a wsa_b_2a wsb_2a wsb_b_2a wxa_2a wxa_b_2a wxb_2a wxb_b_2a
+ wsa_d_2a wsb_d_2a wxa_d_2a wxb_d_2a
+ vbpa vbpca vbnca vbna vdd 0 res2
xqa  y2pa y2na lata dpa dna qa qba vdd 0 quant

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
* The summing nodes and the common-mode control nodes hold charge only. These
* sources set their charge at t = 0 (summing nodes at VCMI, each control node
* at the level its refreshed capacitors settle to, outputs at -0.06 V
* differential) and fade out within 20 ps, so they act as an initial
* condition and are gone before the first phase edge.

.param gi = 1e-2
.func fade() {max(0, 1-time/20p)}
bia1 xr1a.sump 0 i={gi}*fade()*(v(xr1a.sump)-v(vcmia))
bia2 xr1a.sumn 0 i={gi}*fade()*(v(xr1a.sumn)-v(vcmia))
bia3 xr2a.sump 0 i={gi}*fade()*(v(xr2a.sump)-v(vcmia))
bia4 xr2a.sumn 0 i={gi}*fade()*(v(xr2a.sumn)-v(vcmia))
bia5 xr1a.xota.ctrl 0 i={gi}*fade()*(v(xr1a.xota.ctrl)-v(xr1a.xota.cmref)-(v(y1pa)+v(y1na))/2+v(vcma))
bia6 xr2a.xota.ctrl 0 i={gi}*fade()*(v(xr2a.xota.ctrl)-v(xr2a.xota.cmref)-(v(y2pa)+v(y2na))/2+v(vcma))
bia7 y1pa 0 i={gi}*fade()*(v(y1pa)-v(vcma)+0.03)
bia8 y1na 0 i={gi}*fade()*(v(y1na)-v(vcma)-0.03)
bib1 xr2b.sump 0 i={gi}*fade()*(v(xr2b.sump)-v(vcmib))
bib2 xr2b.sumn 0 i={gi}*fade()*(v(xr2b.sumn)-v(vcmib))
bib3 xr2b.xota.ctrl 0 i={gi}*fade()*(v(xr2b.xota.ctrl)-v(xr2b.xota.cmref)-(v(y2pb)+v(y2nb))/2+v(vcmb))
bib4 y2pb 0 i={gi}*fade()*(v(y2pb)-v(vcmb)+0.03)
bib5 y2nb 0 i={gi}*fade()*(v(y2nb)-v(vcmb)-0.03)

.control
set noaskquit
save v(y1pa) v(y1na) v(y2pb) v(y2nb)
tran 50p 44n

let ya = v(y1pa)-v(y1na)
let yb = v(y2pb)-v(y2nb)

* circuit a: step at 31.4 ns
meas tran a0 find ya at=31.0n
meas tran a5 find ya at=36.4n
meas tran af find ya at=43.0n
* circuit b: step at 31.3 ns
meas tran b0 find yb at=30.8n
meas tran b5 find yb at=36.3n
meas tran bf find yb at=43.0n

let erra = 100*abs(a5-af)/abs(af-a0)
let errb = 100*abs(b5-bf)/abs(bf-b0)
let stepa = af-a0
let stepb = bf-b0
echo "step_v = $&stepa"
echo "step_v = $&stepb"
echo "error_pct = $&erra"
echo "error_pct = $&errb"
.endc

.end
