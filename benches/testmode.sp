IFDSM test mode with tone_check co-simulated
* ============================================================================
* testmode.sp                  Core in test mode with its test logic
* ============================================================================

.include spice/ifdsm_core.spice

.param period = 12.5n
.param edge   = 50p
.param clock_edge = 200p
.param t_reset = {4 * period + 3n}
.param t_test  = {8 * period + 3n}

* ----------------------------------------------------------------------------
* Supplies, references and input
* ----------------------------------------------------------------------------

vvdd   vdd       0     pwl(0 0 0.5n {vdd})
vvss   vss       0     0

vrefp  refp_src  0     0.80
vrefn  refn_src  0     0.40
vcm    cm_src    0     0.60
vcmi   cmi_src   0     0.25
rrefp  refp_src  refp  10
rrefn  refn_src  refn  10
rcm    cm_src    cm    10
rcmi   cmi_src   cmi   10

vin    in_src    0     0.60
rinp   in_src    inp   100
rinn   in_src    inn   100

ibias  vdd       ibias 20u

* ----------------------------------------------------------------------------
* Clock, reset and test enable
* ----------------------------------------------------------------------------

vclk   clk_src   0     pulse(0 {vdd} 0 {clock_edge} {clock_edge} {period / 2 - clock_edge} {period})
rclk   clk_src   clk   50
vrst   rst_src   0     pwl(0 0 {t_reset} 0 {t_reset + edge} {vdd})
rrst   rst_src   rst_n 50
vtest  test_src  0     pwl(0 0 {t_test} 0 {t_test + edge} {vdd})
rtest  test_src  test_en 50

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

xcore  inp inn refp refn cm cmi ibias clk rst_n test_en tone dout vdd vss ifdsm_core

* Wire loads between the core and the test logic (estimate)
xwire_dout  dout  vss  cparasitic C=20f
xwire_tone  tone  vss  cparasitic C=20f

* ----------------------------------------------------------------------------
* Test logic
* ----------------------------------------------------------------------------

* The input buffer loads DOUT as the logic would, and the output buffer
* drives TONE with real edges.
xbit_in    bit   dout    vdd vss  sg13g2_buf_1
xtone_out  tone  tone_drive vdd vss  sg13g2_buf_2

abridge_in  [clk rst_n test_en bit]       [clk_d rst_n_d test_en_d bit_d]  to_logic
atone_check [clk_d rst_n_d test_en_d bit_d]  [tone_d pass_d done_d]         tone_check_rtl
abridge_out [tone_d pass_d done_d]        [tone_drive pass done]             to_analog

.model to_logic       adc_bridge  in_low={vdd / 2} in_high={vdd / 2}
+                                 rise_delay=10p fall_delay=10p
.model to_analog      dac_bridge  out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* The delay is the kit flip-flop's clock to Q at typical (about 0.25 ns in
* its Liberty), in place of the 1 ns default. ngspice lowers the case of the
* module path, and a module that fails to load leaves PASS low.
.model tone_check_rtl d_cosim     simulation="ivlng" delay=250p
+                                 sim_args=["$ROOT/build/rtl/tone_check.vvp"]

* ----------------------------------------------------------------------------
* Run, until DONE rises
* ----------------------------------------------------------------------------

.csparam half   = {vdd / 2}
.csparam period = {period}
.csparam done   = {0.9 * vdd}

* The clock generator's latches leave no DC solution, so the supply ramps
* from zero under uic. The tolerances and integration rule are those of the
* loop bench; xtrtol keeps ngspice from cutting trtol to 1 for the
* co-simulated logic.
.options reltol=1e-3 trtol=10 xtrtol=10 method=trap xmu=0.4 klu rshunt=1e12

.control
save v(pass) v(test_en) v(done) v(dout) v(clk)
* The run ends once DONE rises, which the logic raises in any case. PASS
* rises through the same bridge at the same edge, so the stop waits until
* DONE is near the rail, where PASS has also crossed its measure level.
stop when v(done) > $&done
tran 0.5n 3.25u 0 0.5n uic
rusage all

* Clocks counted as rising edges between test start and the pass flag
meas tran t_start when v(test_en) = $&half rise = 1
echo "test_start_s = $&t_start"
wrdata testmode_dout.txt v(dout) v(clk)
let t_pass = 0
meas tran t_pass when v(pass) = $&half rise = 1
if t_pass > t_start
  let clocks = floor(t_pass / period) - floor(t_start / period)
  echo "pass_clocks = $&clocks"
else
  echo "pass flag never rose"
end
.endc

.end
