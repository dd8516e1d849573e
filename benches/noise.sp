noise: in-band input-referred noise of the first resonator (estimate)
* ============================================================================
* noise.sp                     In-band input-referred noise, estimate
* ============================================================================
* ngspice has no periodic noise analysis, so this is an estimate from .noise
* of the first resonator held in its transfer phase, plus the kT/C noise of
* its sampling capacitors.
*
* A bank keeps the charge on its own Cf1 when its window closes, and the
* summing node's charge stays with the OTA for the other bank, so the noise
* that the resonator keeps is the differential voltage across the
* transferring bank's two feedback capacitors. Times Cf1/Cs1 it is referred
* to the input. Sampled at fs, its density at fs/4 is the sum of the
* continuous spectrum at the odd multiples of fs/4, and the in-band noise is
* that density times the 1 MHz band. The .noise points sit exactly on those
* multiples up to 10 GHz. The switches of the bank make noise in this run
* too, so their transfer-phase share is counted twice (here and in the kT/C
* term).

.include spice/res1.spice
.include spice/res2.spice
.include benches/lines.spice

.param vrefp_v = 0.80
.param vrefn_v = 0.40
.param vcm_v   = 0.60
.param vcmi_v  = 0.25
.param ibias_v = 20u

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------

vsup vdd 0 {vdd}
vrp   rp    0 dc {vrefp_v} ac 1
rrp   rp    vrefp 10
vrn   rn    0 {vrefn_v}
rrn   rn    vrefn 10
vcm   cm    0 {vcm_v}
rcm   cm    vcm 10
vci   ci    0 {vcmi_v}
rci   ci    vcmi 10
vin   in    0 {vcm_v}
rinp  in    vinp 100
rinn  in    vinn 100
ib    vdd   ibias {ibias_v}
xbias ibias vbp vbpc vbnc vbn vdd 0 bias

* ----------------------------------------------------------------------------
* First resonator in its transfer phase, with its loads
* ----------------------------------------------------------------------------
* P1 of an even period, bit D high. The comparator is held in reset.

vhi   hi    0 {vdd}
rp1   hi    p1 50
rp2   0     p2 50
rten  0     ten 50
rton  0     tone 50
rlat  0     lat 50
xl1 hi hi 0 0 hi 0 0 0 hi 0
+ p1a_1 p1a_b_1 p1b_1 p1b_b_1 p2a_1 p2a_b_1 p2b_1 p2b_b_1 p1ea_1 p1eb_1 p2ea_1 p2eb_1
+ dpa_1 dpa_b_1 dna_1 dna_b_1 dpb_1 dpb_b_1 dnb_1 dnb_b_1
+ wsa_1 wsa_b_1 wsb_1 wsb_b_1 wxa_1 wxa_b_1 wxb_1 wxb_b_1
+ wsa_d_1 wsb_d_1 wxa_d_1 wxb_d_1 lines1
xl2 hi hi 0 0 0 hi 0 0 hi 0
+ p1a_2 p1a_b_2 p1b_2 p1b_b_2 p2a_2 p2a_b_2 p2b_2 p2b_b_2 p1ea_2 p1eb_2 p2ea_2 p2eb_2
+ dpa_2 dpa_b_2 dna_2 dna_b_2 dpb_2 dpb_b_2 dnb_2 dnb_b_2
+ wsa_2 wsa_b_2 wsb_2 wsb_b_2 wxa_2 wxa_b_2 wxb_2 wxb_b_2
+ wsa_d_2 wsb_d_2 wxa_d_2 wxb_d_2 lines2

xr1 vinp vinn y1p y1n vrefp vrefn vcm vcmi p1 p2
+ p1a_1 p1a_b_1 p1b_1 p1b_b_1 p2a_1 p2a_b_1 p2b_1 p2b_b_1 p1ea_1 p1eb_1 p2ea_1 p2eb_1
+ dpa_1 dpa_b_1 dna_1 dna_b_1 dpb_1 dpb_b_1 dnb_1 dnb_b_1
+ wsa_1 wsa_b_1 wsb_1 wsb_b_1 wxa_1 wxa_b_1 wxb_1 wxb_b_1
+ wsa_d_1 wsb_d_1 wxa_d_1 wxb_d_1
+ ten tone vbp vbpc vbnc vbn vdd 0 res1
xr2 y1p y1n y2p y2n vrefp vrefn vcm vcmi p1 p2
+ p1a_2 p1a_b_2 p1b_2 p1b_b_2 p2a_2 p2a_b_2 p2b_2 p2b_b_2 p1ea_2 p1eb_2 p2ea_2 p2eb_2
+ dpa_2 dpa_b_2 dna_2 dna_b_2 dpb_2 dpb_b_2 dnb_2 dnb_b_2
+ wsa_2 wsa_b_2 wsb_2 wsb_b_2 wxa_2 wxa_b_2 wxb_2 wxb_b_2
+ wsa_d_2 wsb_d_2 wxa_d_2 wxb_d_2
+ vbp vbpc vbnc vbn vdd 0 res2
xq  y2p y2n lat dp dn q qb vdd 0 quant

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* DC paths through large inductors for the nodes that hold charge only, as
* in the stability bench. They are open at the noise frequencies and make no
* noise.

.options rshunt=1e12 reltol=1e-3

l1    xr1.sump vcmi 1e3
l2    xr1.sumn vcmi 1e3
l3    xr2.sump vcmi 1e3
l4    xr2.sumn vcmi 1e3
e1    dc1   0 vol='v(xr1.xota.cmref)+(v(y1p)+v(y1n))/2-v(vcm)'
l5    xr1.xota.ctrl dc1 1e3
e2    dc2   0 vol='v(xr2.xota.cmref)+(v(y2p)+v(y2n))/2-v(vcm)'
l6    xr2.xota.ctrl dc2 1e3

* differential voltage across bank A's feedback capacitors, straight (x from
* OUTP to SUMN, y from OUTN to SUMP), referred to the input by Cf1/Cs1 with
* noiseless sensing; bank1 draws Cf1 of 50 unit MIM squares and Cs1 of 20
.param cf1 = 2.5p
.param cs1 = 1.0p
ecap  ncap  0 vol='(v(xr1.xbank.cfx_oa)-v(xr1.xbank.cfx_sa)-v(xr1.xbank.cfy_oa)+v(xr1.xbank.cfy_sa))*cf1/cs1'
.csparam csamp = {cs1}

.nodeset v(xr1.xota.fp)=0.2 v(xr1.xota.fn)=0.2 v(y1p)=0.6 v(y1n)=0.6

.control
set noaskquit

* odd multiples of fs/4 = 20 MHz, 40 MHz apart, up to 10.02 GHz
noise v(ncap) vrp lin 251 20e6 10.02e9
setplot noise1

* band 1 MHz, oversampling ratio 40
let band = 1e6
let osr  = 40
let dens = onoise_spectrum^2
let pota = band*mean(dens)*length(dens)

let tk = $temp + 273.15
let pktc = 4*1.380649e-23*tk/(csamp*osr)
let vota = 1e6*sqrt(pota)
let vktc = 1e6*sqrt(pktc)
let vtot = 1e6*sqrt(pota+pktc)
echo "ota_uvrms = $&vota"
echo "ktc_uvrms = $&vktc"
echo "inband_uvrms = $&vtot"
.endc

.end
