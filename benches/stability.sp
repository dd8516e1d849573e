stability: loop phase margins of the resonator OTAs
* ============================================================================
* stability.sp                 Loop phase margins of both resonator OTAs
* ============================================================================
* The differential loop is broken at the OTA inputs by voltage and current
* injection and its gain follows from both runs (Tian's double injection), so
* each bank and its OTA are placed here as in the resonator levels, with a
* probe between them. The common-mode loop closes inside the OTA, so it is
* broken at the control node instead: three runs drive that node, inject at
* the outputs, and drive it with the outputs held, which gives the return
* ratio of the controlled sinks with the sense capacitors loaded as in the
* circuit.

.include spice/res2.spice
.include benches/lines.spice

.param vrefp_v = 0.80
.param vrefn_v = 0.40
.param vcm_v   = 0.60
.param vcmi_v  = 0.25
.param ibias_v = 20u

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsup vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Circuit a: first resonator transferring
* ----------------------------------------------------------------------------
* P1 of an even period with bit D, loaded by the second resonator and the
* comparator. Each circuit has its own bias and references, so both are
* excited in the same runs. The comparators are held in reset, which keeps
* their latches off a metastable operating point.

* references, input and bias
vrpa  rpa   0 {vrefp_v}
rrpa  rpa   vrefpa 10
vrna  rna   0 {vrefn_v}
rrna  rna   vrefna 10
vcma  cma   0 {vcm_v}
rcma  cma   vcma 10
vcia  cia   0 {vcmi_v}
rcia  cia   vcmia 10
vina  ina   0 {vcm_v}
rinpa ina   vinpa 100
rinna ina   vinna 100
iba   vdd   ibiasa {ibias_v}
xbiasa ibiasa vbpa vbpca vbnca vbna vdd 0 bias

* phases held at their transfer-phase levels
vhia  hia   0 {vdd}
rp1a  hia   p1a 50
rp2a  0     p2a 50
rtena 0     tena 50
rtona 0     tonea 50
rlata 0     lata 50
xl1a hia hia 0 0 hia 0 0 0 hia 0
+ p1a_1a p1a_b_1a p1b_1a p1b_b_1a p2a_1a p2a_b_1a p2b_1a p2b_b_1a p1ea_1a p1eb_1a p2ea_1a p2eb_1a
+ dpa_1a dpa_b_1a dna_1a dna_b_1a dpb_1a dpb_b_1a dnb_1a dnb_b_1a
+ wsa_1a wsa_b_1a wsb_1a wsb_b_1a wxa_1a wxa_b_1a wxb_1a wxb_b_1a
+ wsa_d_1a wsb_d_1a wxa_d_1a wxb_d_1a lines1
xl2a hia hia 0 0 0 hia 0 0 hia 0
+ p1a_2a p1a_b_2a p1b_2a p1b_b_2a p2a_2a p2a_b_2a p2b_2a p2b_b_2a p1ea_2a p1eb_2a p2ea_2a p2eb_2a
+ dpa_2a dpa_b_2a dna_2a dna_b_2a dpb_2a dpb_b_2a dnb_2a dnb_b_2a
+ wsa_2a wsa_b_2a wsb_2a wsb_b_2a wxa_2a wxa_b_2a wxb_2a wxb_b_2a
+ wsa_d_2a wsb_d_2a wxa_d_2a wxb_d_2a lines2

* resonator, OTA input probes
xbanka vinpa vinna sap san y1p y1n vrefpa vrefna vcma vcmia
+ p1a_1a p1a_b_1a p1b_1a p1b_b_1a p2a_1a p2a_b_1a p2b_1a p2b_b_1a p1ea_1a p1eb_1a p2ea_1a p2eb_1a
+ dpa_1a dpa_b_1a dna_1a dna_b_1a dpb_1a dpb_b_1a dnb_1a dnb_b_1a
+ wsa_1a wsa_b_1a wsb_1a wsb_b_1a wxa_1a wxa_b_1a wxb_1a wxb_b_1a
+ wsa_d_1a wsb_d_1a wxa_d_1a wxb_d_1a
+ tena tonea vdd 0 bank1
vtpa  oap   sap dc 0 ac 0
vtna  oan   san dc 0 ac 0
itpa  0     oap dc 0 ac 0
itna  0     oan dc 0 ac 0
xotaa oap oan y1p y1n vcma p1a p2a vbpa vbpca vbnca vbna vdd 0 ota

* next stages
xr2a y1p y1n y2pa y2na vrefpa vrefna vcma vcmia p1a p2a
+ p1a_2a p1a_b_2a p1b_2a p1b_b_2a p2a_2a p2a_b_2a p2b_2a p2b_b_2a p1ea_2a p1eb_2a p2ea_2a p2eb_2a
+ dpa_2a dpa_b_2a dna_2a dna_b_2a dpb_2a dpb_b_2a dnb_2a dnb_b_2a
+ wsa_2a wsa_b_2a wsb_2a wsb_b_2a wxa_2a wxa_b_2a wxb_2a wxb_b_2a
+ wsa_d_2a wsb_d_2a wxa_d_2a wxb_d_2a
+ vbpa vbpca vbnca vbna vdd 0 res2
xqa  y2pa y2na lata dpa dna qa qba vdd 0 quant

* ----------------------------------------------------------------------------
* Circuit b: second resonator transferring
* ----------------------------------------------------------------------------
* P2 of an even period, loaded by the comparator.

vrpb  rpb   0 {vrefp_v}
rrpb  rpb   vrefpb 10
vrnb  rnb   0 {vrefn_v}
rrnb  rnb   vrefnb 10
vcmb  cmb   0 {vcm_v}
rcmb  cmb   vcmb 10
vcib  cib   0 {vcmi_v}
rcib  cib   vcmib 10
vinb  inb   0 {vcm_v}
rinpb inb   inpb 100
rinnb inb   innb 100
ibb   vdd   ibiasb {ibias_v}
xbiasb ibiasb vbpb vbpcb vbncb vbnb vdd 0 bias

vhib  hib   0 {vdd}
rp2b  hib   p2b 50
rp1b  0     p1b 50
rlatb 0     latb 50
xl2b 0 0 hib hib hib 0 0 0 0 0
+ p1a_2b p1a_b_2b p1b_2b p1b_b_2b p2a_2b p2a_b_2b p2b_2b p2b_b_2b p1ea_2b p1eb_2b p2ea_2b p2eb_2b
+ dpa_2b dpa_b_2b dna_2b dna_b_2b dpb_2b dpb_b_2b dnb_2b dnb_b_2b
+ wsa_2b wsa_b_2b wsb_2b wsb_b_2b wxa_2b wxa_b_2b wxb_2b wxb_b_2b
+ wsa_d_2b wsb_d_2b wxa_d_2b wxb_d_2b lines2

xbankb inpb innb sbp sbn y2pb y2nb vrefpb vrefnb vcmb vcmib
+ p1a_2b p1a_b_2b p1b_2b p1b_b_2b p2a_2b p2a_b_2b p2b_2b p2b_b_2b p1ea_2b p1eb_2b p2ea_2b p2eb_2b
+ dpa_2b dpa_b_2b dna_2b dna_b_2b dpb_2b dpb_b_2b dnb_2b dnb_b_2b
+ wsa_2b wsa_b_2b wsb_2b wsb_b_2b wxa_2b wxa_b_2b wxb_2b wxb_b_2b
+ wsa_d_2b wsb_d_2b wxa_d_2b wxb_d_2b
+ vdd 0 bank2
vtpb  obp   sbp dc 0 ac 0
vtnb  obn   sbn dc 0 ac 0
itpb  0     obp dc 0 ac 0
itnb  0     obn dc 0 ac 0
xotab obp obn y2pb y2nb vcmb p2b p1b vbpb vbpcb vbncb vbnb vdd 0 ota2

xqb  y2pb y2nb latb dpb dnb qb qbb vdd 0 quant

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* The summing nodes and the common-mode control nodes hold charge only, so
* each gets a DC path through a large inductor: the summing nodes to VCMI,
* and each control node to the level that its refreshed capacitors settle
* to (the replica reference plus the output common-mode error). The idle
* banks leave floating plates, which rshunt ties down for the DC solution.
* The operating point converges only at the default relative tolerance; the
* small-signal runs that follow are linear and do not depend on it.

.options rshunt=1e12 reltol=1e-3

la1   sap   vcmia 1e3
la2   san   vcmia 1e3
la3   xr2a.sump vcmia 1e3
la4   xr2a.sumn vcmia 1e3
ea1   dca1  0 vol='v(xotaa.cmref)+(v(y1p)+v(y1n))/2-v(vcma)'
la5   xotaa.ctrl dca1 1e3
ea2   dca2  0 vol='v(xr2a.xota.cmref)+(v(y2pa)+v(y2na))/2-v(vcma)'
la6   xr2a.xota.ctrl dca2 1e3
lb1   sbp   vcmib 1e3
lb2   sbn   vcmib 1e3
eb1   dcb1  0 vol='v(xotab.cmref)+(v(y2pb)+v(y2nb))/2-v(vcmb)'
lb5   xotab.ctrl dcb1 1e3

.nodeset v(xotaa.fp)=0.2 v(xotaa.fn)=0.2 v(xotab.fp)=0.2 v(xotab.fn)=0.2
+ v(y1p)=0.6 v(y1n)=0.6 v(y2pb)=0.6 v(y2nb)=0.6

* ----------------------------------------------------------------------------
* Common-mode probes
* ----------------------------------------------------------------------------
* Each control node is driven through a capacitor that is set to 1 F only in
* the runs that drive it, and each output through one that is set to 1 F only
* in the run that holds the outputs.

vcfa  cfa   0 dc 0 ac 0
ccfa  cfa   xotaa.ctrl 1e-18
iypa  0     y1p dc 0 ac 0
iyna  0     y1n dc 0 ac 0
cspa  y1p   shpa 1e-18
vspa  shpa  0 0
csna  y1n   shna 1e-18
vsna  shna  0 0

vcfb  cfb   0 dc 0 ac 0
ccfb  cfb   xotab.ctrl 1e-18
iypb  0     y2pb dc 0 ac 0
iynb  0     y2nb dc 0 ac 0
cspb  y2pb  shpb 1e-18
vspb  shpb  0 0
csnb  y2nb  shnb 1e-18
vsnb  shnb  0 0

.control
set noaskquit

* differential loops, voltage injection
alter @vtpa[acmag] = 0.5
alter @vtna[acmag] = 0.5
alter @vtna[acphase] = 180
alter @vtpb[acmag] = 0.5
alter @vtnb[acmag] = 0.5
alter @vtnb[acphase] = 180
ac dec 20 1e5 1e10
let tva = -(v(sap)-v(san))/(v(oap)-v(oan))
let tvb = -(v(sbp)-v(sbn))/(v(obp)-v(obn))
alter @vtpa[acmag] = 0
alter @vtna[acmag] = 0
alter @vtpb[acmag] = 0
alter @vtnb[acmag] = 0

* differential loops, current injection
alter @itpa[acmag] = 0.5
alter @itna[acmag] = 0.5
alter @itna[acphase] = 180
alter @itpb[acmag] = 0.5
alter @itnb[acmag] = 0.5
alter @itnb[acphase] = 180
ac dec 20 1e5 1e10
let isa = i(vtpa)-i(vtna)
let isb = i(vtpb)-i(vtnb)
let tia = isa/(1-isa)
let tib = isb/(1-isb)
alter @itpa[acmag] = 0
alter @itna[acmag] = 0
alter @itpb[acmag] = 0
alter @itnb[acmag] = 0

* common mode, control node driven
alter ccfa = 1
alter ccfb = 1
alter @vcfa[acmag] = 1
alter @vcfb[acmag] = 1
ac dec 20 1e5 1e10
let rca = ((v(y1p)+v(y1n))/2)/v(xotaa.ctrl)
let rcb = ((v(y2pb)+v(y2nb))/2)/v(xotab.ctrl)

* common mode, output current injected, control node free
alter ccfa = 1e-18
alter ccfb = 1e-18
alter @iypa[acmag] = 1
alter @iyna[acmag] = 1
alter @iypb[acmag] = 1
alter @iynb[acmag] = 1
ac dec 20 1e5 1e10
let ka = v(xotaa.ctrl)/((v(y1p)+v(y1n))/2)
let kb = v(xotab.ctrl)/((v(y2pb)+v(y2nb))/2)
alter @iypa[acmag] = 0
alter @iyna[acmag] = 0
alter @iypb[acmag] = 0
alter @iynb[acmag] = 0

* common mode, control node driven, outputs held
alter ccfa = 1
alter ccfb = 1
alter cspa = 1
alter csna = 1
alter cspb = 1
alter csnb = 1
ac dec 20 1e5 1e10
let ica = -i(vcfa)/v(xotaa.ctrl)
let ioa = (i(vspa)+i(vsna))/v(xotaa.ctrl)
let icb = -i(vcfb)/v(xotab.ctrl)
let iob = (i(vspb)+i(vsnb))/v(xotab.ctrl)

* loop gains
let tdma = (ac1.tva*ac2.tia - 1)/(ac1.tva + ac2.tia + 2)
let tdmb = (ac1.tvb*ac2.tib - 1)/(ac1.tvb + ac2.tib + 2)
let ysa = ac4.ka*ica
let gma = ysa - ioa
let sa = ioa/ac3.rca
let tcma = ac4.ka*gma/(sa - ac4.ka*ysa)
let ysb = ac4.kb*icb
let gmb = ysb - iob
let sb = iob/ac3.rcb
let tcmb = ac4.kb*gmb/(sb - ac4.kb*ysb)

let dma = db(tdma)
let pha = 180/pi*cph(tdma)
let dmb = db(tdmb)
let phb = 180/pi*cph(tdmb)
let cma = db(tcma)
let pca = 180/pi*cph(tcma)
let cmb = db(tcmb)
let pcb = 180/pi*cph(tcmb)
meas ac fua when dma=0 fall=1
meas ac fub when dmb=0 fall=1
meas ac fca when cma=0 fall=1
meas ac fcb when cmb=0 fall=1
meas ac qa find pha when dma=0 fall=1
meas ac qb find phb when dmb=0 fall=1
meas ac ra find pca when cma=0 fall=1
meas ac rb find pcb when cmb=0 fall=1
let pm_a = 180+qa
let pm_b = 180+qb
let cm_a = 180+ra
let cm_b = 180+rb

let fua_m = fua/1e6
let fub_m = fub/1e6
let fca_m = fca/1e6
let fcb_m = fcb/1e6
echo "fu_mhz = $&fua_m"
echo "fu_mhz = $&fub_m"
echo "cm_fu_mhz = $&fca_m"
echo "cm_fu_mhz = $&fcb_m"
echo "pm_deg = $&pm_a"
echo "pm_deg = $&pm_b"
echo "cm_pm_deg = $&cm_a"
echo "cm_pm_deg = $&cm_b"
.endc

.end
