* ============================================================================
* ratio.sp                     Capacitor ratios of both resonators' banks
* ============================================================================
* Each bank is held in its sampling phase with bank A selected and its
* feedback capacitors straight. A 1 MHz small signal on one plate and a held
* node on the other give each capacitor as the current it carries, with its
* switches and wiring in the path. Bank B's capacitors float on open
* switches, so rshunt gives every node a 1 Tohm path, and the operating
* point converges only at the default reltol.

.include benches/lines.spice

.options rshunt=1e12 reltol=1e-3

* ----------------------------------------------------------------------------
* Supply, references and held phases
* ----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vcm  vcm_s  0 0.60
vcmi vcmi_s 0 0.25
vrn  vrn_s  0 0.40
rcm  vcm_s  vcm   10
rcmi vcmi_s vcmi  10
rrn  vrn_s  vrefn 10
vhi  hi 0 {vdd}
vlo  lo 0 0

* ----------------------------------------------------------------------------
* Bank1: sampling in P2, Cs1 from VINP to VCMI, Cf1 from OUTP to SUMN
* ----------------------------------------------------------------------------
vinp1 vinp1_s 0 dc 0.6 ac 1
rinp1 vinp1_s vinp1 100
vinn1 vinn1 0 0.6
vout1 out1_s 0 dc 0.6 ac 0
rout1 out1_s outp1 10
voutn1 outn1 0 0.6
vsum1 sumn1 0 0.25
vsump1 sump1 0 0.25
vrp1 vrefp1 0 0.80
xl1 lo lo hi hi hi lo lo lo lo lo
+ p1a_1 p1a_b_1 p1b_1 p1b_b_1 p2a_1 p2a_b_1 p2b_1 p2b_b_1 p1ea_1 p1eb_1 p2ea_1 p2eb_1
+ dpa_1 dpa_b_1 dna_1 dna_b_1 dpb_1 dpb_b_1 dnb_1 dnb_b_1
+ wsa_1 wsa_b_1 wsb_1 wsb_b_1 wxa_1 wxa_b_1 wxb_1 wxb_b_1
+ wsa_d_1 wsb_d_1 wxa_d_1 wxb_d_1 lines1
xb1 vinp1 vinn1 sump1 sumn1 outp1 outn1 vrefp1 vrefn vcm vcmi1
+ p1a_1 p1a_b_1 p1b_1 p1b_b_1 p2a_1 p2a_b_1 p2b_1 p2b_b_1 p1ea_1 p1eb_1 p2ea_1 p2eb_1
+ dpa_1 dpa_b_1 dna_1 dna_b_1 dpb_1 dpb_b_1 dnb_1 dnb_b_1
+ wsa_1 wsa_b_1 wsb_1 wsb_b_1 wxa_1 wxa_b_1 wxb_1 wxb_b_1
+ wsa_d_1 wsb_d_1 wxa_d_1 wxb_d_1
+ lo lo vdd 0 bank1
vcmi1 vcmi1 vcmi 0

* ----------------------------------------------------------------------------
* Bank2: sampling in P1 with the bit high, Cs2 from INP and Cd2 from VREFP
* ----------------------------------------------------------------------------
vinp2 vinp2_s 0 dc 0.6 ac 0
rinp2 vinp2_s inp2 100
vinn2 inn2 0 0.6
vrp2 vrp2_s 0 dc 0.80 ac 0
rrp2 vrp2_s vrefp2 10
vout2 out2_s 0 dc 0.6 ac 0
rout2 out2_s outp2 10
voutn2 outn2 0 0.6
vsum2 sumn2 0 0.25
vsump2 sump2 0 0.25
xl2 hi hi lo lo hi lo lo lo hi lo
+ p1a_2 p1a_b_2 p1b_2 p1b_b_2 p2a_2 p2a_b_2 p2b_2 p2b_b_2 p1ea_2 p1eb_2 p2ea_2 p2eb_2
+ dpa_2 dpa_b_2 dna_2 dna_b_2 dpb_2 dpb_b_2 dnb_2 dnb_b_2
+ wsa_2 wsa_b_2 wsb_2 wsb_b_2 wxa_2 wxa_b_2 wxb_2 wxb_b_2
+ wsa_d_2 wsb_d_2 wxa_d_2 wxb_d_2 lines2
xb2 inp2 inn2 sump2 sumn2 outp2 outn2 vrefp2 vrefn vcm vcmi2
+ p1a_2 p1a_b_2 p1b_2 p1b_b_2 p2a_2 p2a_b_2 p2b_2 p2b_b_2 p1ea_2 p1eb_2 p2ea_2 p2eb_2
+ dpa_2 dpa_b_2 dna_2 dna_b_2 dpb_2 dpb_b_2 dnb_2 dnb_b_2
+ wsa_2 wsa_b_2 wsb_2 wsb_b_2 wxa_2 wxa_b_2 wxb_2 wxb_b_2
+ wsa_d_2 wsb_d_2 wxa_d_2 wxb_d_2
+ vdd 0 bank2
vcmi2 vcmi2 vcmi 0

.control
op
ac lin 1 1meg 1meg
let cs1 = mag(i(vcmi1)) / (2 * pi * 1e6)
alter vinp1 acmag = 0
alter vout1 acmag = 1
ac lin 1 1meg 1meg
let cf1 = mag(i(vsum1)) / (2 * pi * 1e6)
alter vout1 acmag = 0
alter vinp2 acmag = 1
ac lin 1 1meg 1meg
let cs2 = mag(i(vcmi2)) / (2 * pi * 1e6)
alter vinp2 acmag = 0
alter vrp2 acmag = 1
ac lin 1 1meg 1meg
let cd2 = mag(i(vcmi2)) / (2 * pi * 1e6)
alter vrp2 acmag = 0
alter vout2 acmag = 1
ac lin 1 1meg 1meg
let cf2 = mag(i(vsum2)) / (2 * pi * 1e6)

let k1 = ac1.cs1 / ac2.cf1
let k2 = ac4.cd2 / ac5.cf2
let r2_error_pct = 100 * abs(ac3.cs2 / ac4.cd2 * k1 - 1)
echo "k1 = $&k1"
echo "k2 = $&k2"
echo "r2_error_pct = $&r2_error_pct"
.endc
.end
