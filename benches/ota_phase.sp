ota_phase: phase margin of the first resonator's OTA as an integrator
* ============================================================================
* ota_phase.sp                 Phase margin of the OTA as an integrator
* ============================================================================
* The OTA is placed as in the first resonator's transfer phase, with the
* kit's MIM capacitors: 1.1 pF from each output back to the opposite input,
* 0.9 pF of sampling capacitance and 0.2 pF of wiring at each input, and
* 1 pF on each output. The differential loop is broken at the inputs by
* voltage and current injection and its gain follows from both runs (Tian's
* double injection), as in the stability bench. The probes are zero-valued
* sources, so the operating point is that of the closed loop. The bias
* cell is not drawn and is simulated from its schematic.

.include build/cells/bias.spice

.param vcm_v   = 0.60
.param vcmi_v  = 0.25
.param ibias_v = 20u

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------

vsup  vdd   0 {vdd}
vcm   cm    0 {vcm_v}
rcm   cm    vcm 10
vcmi  cmi   0 {vcmi_v}
rcmi  cmi   vcmi 10
ib    vdd   ibias {ibias_v}
xbias ibias vbp vbpc vbnc vbn vdd 0 bias

* transfer phase: HOLD high, REFRESH low
vhold hi    0 {vdd}
rhold hi    hold 50
rref  0     refresh 50

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------

xdut  op on outp outn vcm hold refresh vbp vbpc vbnc vbn vdd 0 ota

* loop probes between the summing nodes and the OTA inputs
vtp   op    sp dc 0 ac 0
vtn   on    sn dc 0 ac 0
itp   0     op dc 0 ac 0
itn   0     on dc 0 ac 0

* sides for 1.1, 0.9, 0.2 and 1.0 pF at the typical MIM density
xcfp  outn  sp cap_cmim w=27.03u l=27.03u
xcfn  outp  sn cap_cmim w=27.03u l=27.03u
xcsp  sp    vcm cap_cmim w=24.44u l=24.44u
xcsn  sn    vcm cap_cmim w=24.44u l=24.44u
xcwp  sp    0 cap_cmim w=11.49u l=11.49u
xcwn  sn    0 cap_cmim w=11.49u l=11.49u
xclp  outp  0 cap_cmim w=25.77u l=25.77u
xcln  outn  0 cap_cmim w=25.77u l=25.77u

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* The summing nodes and the common-mode control node hold charge only, so
* each gets its DC level through a 1 kH inductor, open at the analysis
* frequencies: the summing nodes from VCMI, and the control node from the
* level that its refreshed capacitors settle to (the replica reference plus
* the output common-mode error).

lsp   sp    vcmi 1e3
lsn   sn    vcmi 1e3
ectl  dctl  0 vol='v(xdut.cmref)+(v(outp)+v(outn))/2-v(vcm)'
lctl  xdut.ctrl dctl 1e3

.nodeset v(xdut.fp)=0.2 v(xdut.fn)=0.2 v(outp)=0.6 v(outn)=0.6

.control
set noaskquit
set num_threads=1

* voltage injection
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 1e5 1e10
let tv = -(v(sp)-v(sn))/(v(op)-v(on))
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0

* current injection
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
ac dec 40 1e5 1e10
let is = i(vtp)-i(vtn)
let ti = is/(1-is)

* loop gain
let t = (ac1.tv*ac2.ti - 1)/(ac1.tv + ac2.ti + 2)
let mag = db(t)
let phase = 180/pi*cph(t)
meas ac fu when mag=0 fall=1
meas ac q find phase when mag=0 fall=1
let pm = 180+q
let fu_m = fu/1e6
echo "fu_mhz = $&fu_m"
echo "pm_deg = $&pm"
.endc

.end
