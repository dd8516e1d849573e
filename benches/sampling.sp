sampling: residue of every sampling path at a mid-rail input
* ============================================================================
* sampling.sp                  Sampling paths settled at a mid-rail input
* ============================================================================
* Each circuit runs one transfer phase that leaves the previous level on the
* capacitors, then one sampling phase from a mid-rail source. The sampling
* phase is 5.2 ns with its early line 0.35 ns shorter, as the clock generator
* gives it at slow_hot. The charge is frozen when the early line opens the
* top plate, so the capacitor voltage (bottom minus top plate) is taken
* there against its ideal value, and the residue is given as a share of the
* step. The time constant is fitted to the error 0.5 and 1 ns into the phase.
* A path that has settled to its residue by 0.5 ns leaves no decay to fit
* (the error may change sign), so its time constant is then taken from the
* step and the error at 0.5 ns, which bounds it from above. An error at
* 0.5 ns as large as the step gives no bound and prints 1000 ns.
*   a  input to Cs1, previous levels VREFP (P side) and VREFN (N side)
*   b  test mode: VCM to Cs1 from the same levels, and Ct from VCM to
*      VREFP and VREFN by TONE
*   c  R2: y1 at 0.6 +- 0.19 V to Cs2 and the DAC level to Cd2, from VCM
* The summing nodes and outputs are held by sources, which fix the levels
* that the transfer phase leaves and play no part in the sampling phase.

.include benches/lines.spice

.param vrefp_v = 0.80
.param vrefn_v = 0.40
.param vcm_v   = 0.60
.param vcmi_v  = 0.25
.param swing   = 0.19
.param te      = 50p

* phase times: transfer in P1 of period 0, sampling in P2
.param t1r = 0.2n
.param t1f = 6.0n
.param t2r = 6.9n
.param t2f = 12.1n
.param t2e = 11.75n

vsup vdd 0 {vdd}
vhi  hi  0 {vdd}

* stimulus phases
vp1  p1  0 pwl(0 0 {t1r} 0 {t1r+te} {vdd} {t1f} {vdd} {t1f+te} 0)
vp1e p1e 0 pwl(0 0 {t1r} 0 {t1r+te} {vdd} {t1f-0.3n} {vdd} {t1f-0.3n+te} 0)
vp2  p2  0 pwl(0 0 {t2r} 0 {t2r+te} {vdd} {t2f} {vdd} {t2f+te} 0)
vp2e p2e 0 pwl(0 0 {t2r} 0 {t2r+te} {vdd} {t2e} {vdd} {t2e+te} 0)

* references and mid-rail inputs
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
vyp  yp  0 {vcm_v+swing}
vyn  yn  0 {vcm_v-swing}
ryp  yp  y1p   100
ryn  yn  y1n   100

* held summing nodes and outputs
vsp  sp  0 {vcmi_v}
vso  so  0 {vcm_v}

* ----------------------------------------------------------------------------
* Circuits a and b: bank1, bank A, bit D
* ----------------------------------------------------------------------------

xla p1 p1e p2 p2e hi 0 0 0 hi 0
+ p1a_a p1a_b_a p1b_a p1b_b_a p2a_a p2a_b_a p2b_a p2b_b_a p1ea_a p1eb_a p2ea_a p2eb_a
+ dpa_a dpa_b_a dna_a dna_b_a dpb_a dpb_b_a dnb_a dnb_b_a
+ wsa_a wsa_b_a wsb_a wsb_b_a wxa_a wxa_b_a wxb_a wxb_b_a
+ wsa_d_a wsb_d_a wxa_d_a wxb_d_a lines1

xba vinp vinn sump_a sumn_a outp_a outn_a vrefp vrefn vcm vcmi
+ p1a_a p1a_b_a p1b_a p1b_b_a p2a_a p2a_b_a p2b_a p2b_b_a p1ea_a p1eb_a p2ea_a p2eb_a
+ dpa_a dpa_b_a dna_a dna_b_a dpb_a dpb_b_a dnb_a dnb_b_a
+ wsa_a wsa_b_a wsb_a wsb_b_a wxa_a wxa_b_a wxb_a wxb_b_a
+ wsa_d_a wsb_d_a wxa_d_a wxb_d_a 0 0 vdd 0 bank1
rspa sp sump_a 10
rsna sp sumn_a 10
ropa so outp_a 10
rona so outn_a 10

xbb vinp vinn sump_b sumn_b outp_b outn_b vrefp vrefn vcm vcmi
+ p1a_a p1a_b_a p1b_a p1b_b_a p2a_a p2a_b_a p2b_a p2b_b_a p1ea_a p1eb_a p2ea_a p2eb_a
+ dpa_a dpa_b_a dna_a dna_b_a dpb_a dpb_b_a dnb_a dnb_b_a
+ wsa_a wsa_b_a wsb_a wsb_b_a wxa_a wxa_b_a wxb_a wxb_b_a
+ wsa_d_a wsb_d_a wxa_d_a wxb_d_a ten ton vdd 0 bank1
rten hi ten 50
rton hi ton 50
rspb sp sump_b 10
rsnb sp sumn_b 10
ropb so outp_b 10
ronb so outn_b 10

* ----------------------------------------------------------------------------
* Circuit c: bank2, bank A samples in the P2 of this run's stimulus
* ----------------------------------------------------------------------------
* lines2 gives bank A's sampling lines from the P1 stimulus, so the stimulus
* phases are exchanged here: its P2 is this bank's transfer and its P1 the
* sampling that follows.

xlc p2 p2e p1 p1e hi 0 0 0 hi 0
+ p1a_c p1a_b_c p1b_c p1b_b_c p2a_c p2a_b_c p2b_c p2b_b_c p1ea_c p1eb_c p2ea_c p2eb_c
+ dpa_c dpa_b_c dna_c dna_b_c dpb_c dpb_b_c dnb_c dnb_b_c
+ wsa_c wsa_b_c wsb_c wsb_b_c wxa_c wxa_b_c wxb_c wxb_b_c
+ wsa_d_c wsb_d_c wxa_d_c wxb_d_c lines2

xbc y1p y1n sump_c sumn_c outp_c outn_c vrefp vrefn vcm vcmi
+ p1a_c p1a_b_c p1b_c p1b_b_c p2a_c p2a_b_c p2b_c p2b_b_c p1ea_c p1eb_c p2ea_c p2eb_c
+ dpa_c dpa_b_c dna_c dna_b_c dpb_c dpb_b_c dnb_c dnb_b_c
+ wsa_c wsa_b_c wsb_c wsb_b_c wxa_c wxa_b_c wxb_c wxb_b_c
+ wsa_d_c wsb_d_c wxa_d_c wxb_d_c vdd 0 bank2
rspc sp sump_c 10
rsnc sp sumn_c 10
ropc so outp_c 10
ronc so outn_c 10

.csparam t2r = {t2r}
.csparam t2e = {t2e}
.csparam vin_v = {vcm_v}
.csparam vcm_c = {vcm_v}
.csparam vci_v = {vcmi_v}
.csparam vrp_v = {vrefp_v}
.csparam vrn_v = {vrefn_v}
.csparam sw_v = {swing}

.control
set noaskquit
save xba.csp_ba xba.csp_ta xba.csn_ba xba.csn_ta xbb.csp_ba xbb.csp_ta xbb.csn_ba xbb.csn_ta
+ xbb.ctp_ba xbb.ctp_ta xbb.ctn_ba xbb.ctn_ta xbc.csp_ba xbc.csp_ta xbc.csn_ba xbc.csn_ta
+ xbc.cdp_ba xbc.cdp_ta xbc.cdn_ba xbc.cdn_ta
tran 10p 13n

* capacitor voltages, their ideal sampled values and steps
let vc1 = v(xba.csp_ba) - v(xba.csp_ta)
let vc2 = v(xba.csn_ba) - v(xba.csn_ta)
let vc3 = v(xbb.csp_ba) - v(xbb.csp_ta)
let vc4 = v(xbb.csn_ba) - v(xbb.csn_ta)
let vc5 = v(xbb.ctp_ba) - v(xbb.ctp_ta)
let vc6 = v(xbb.ctn_ba) - v(xbb.ctn_ta)
let vc7 = v(xbc.csp_ba) - v(xbc.csp_ta)
let vc8 = v(xbc.csn_ba) - v(xbc.csn_ta)
let vc9 = v(xbc.cdp_ba) - v(xbc.cdp_ta)
let vc10 = v(xbc.cdn_ba) - v(xbc.cdn_ta)
let ideal = vector(10)
let step = vector(10)
let ideal[0] = vin_v - vci_v
let step[0] = vin_v - vrp_v
let ideal[1] = vin_v - vci_v
let step[1] = vin_v - vrn_v
let ideal[2] = vcm_c - vci_v
let step[2] = vcm_c - vrp_v
let ideal[3] = vcm_c - vci_v
let step[3] = vcm_c - vrn_v
let ideal[4] = vrp_v - vci_v
let step[4] = vrp_v - vcm_c
let ideal[5] = vrn_v - vci_v
let step[5] = vrn_v - vcm_c
let ideal[6] = vcm_c + sw_v - vci_v
let step[6] = sw_v
let ideal[7] = vcm_c - sw_v - vci_v
let step[7] = -sw_v
let ideal[8] = vrp_v - vci_v
let step[8] = vrp_v - vcm_c
let ideal[9] = vrn_v - vci_v
let step[9] = vrn_v - vcm_c

let t1 = t2r + 0.5n
let t2 = t2r + 1n
let k = 1
while k le 10
  let j = k - 1
  let want = ideal[j]
  meas tran e0 find vc$&k at=$&t2e
  meas tran e1 find vc$&k at=$&t1
  meas tran e2 find vc$&k at=$&t2
  let residue = 100 * abs(e0 - want) / abs(step[j])
  let d1 = e1 - want
  let d2 = e2 - want
  let tau = 1e3
  if abs(d1) < abs(step[j])
    let tau = 1e9 * (t1 - t2r) / ln(abs(step[j]) / abs(d1))
  end
  if d1 * d2 > 0
    if abs(d1) > abs(d2)
      let tau = 1e9 * (t2 - t1) / ln(abs(d1) / abs(d2))
    end
  end
  echo "residue_pct = $&residue"
  echo "tau_ns = $&tau"
  let k = k + 1
end
.endc

.end
