* ============================================================================
* bank1_centroid.sp            Capacitances of bank1's twelve capacitors
* ============================================================================
* Test mode with TONE low opens every switch on a plate, and each plate is
* held by a source on its inner net. A 1 MHz signal on one bottom plate at
* a time gives that capacitor as the current into its top plate's source,
* with the wiring that couples the two plates. scripts/centroid.tcl then
* applies the array's gradient.

* ----------------------------------------------------------------------------
* Supply, references and control lines
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vmid mid  0 {vdd / 2}
vhi  hi   0 {vdd}
vlo  lo   0 0

xdut mid mid mid mid mid mid mid mid mid mid
+ lo hi lo hi lo hi lo hi lo lo lo lo
+ lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi
+ lo lo lo lo
+ hi lo vdd 0 bank1

* ----------------------------------------------------------------------------
* Plates
* ----------------------------------------------------------------------------
vt_cs1_pa xdut.csp_ta 0 dc {vdd / 2} ac 0
vb_cs1_pa xdut.csp_ba 0 dc {vdd / 2} ac 0
vt_cs1_pb xdut.csp_tb 0 dc {vdd / 2} ac 0
vb_cs1_pb xdut.csp_bb 0 dc {vdd / 2} ac 0
vt_cs1_na xdut.csn_ta 0 dc {vdd / 2} ac 0
vb_cs1_na xdut.csn_ba 0 dc {vdd / 2} ac 0
vt_cs1_nb xdut.csn_tb 0 dc {vdd / 2} ac 0
vb_cs1_nb xdut.csn_bb 0 dc {vdd / 2} ac 0
vt_ct_pa  xdut.ctp_ta 0 dc {vdd / 2} ac 0
vb_ct_pa  xdut.ctp_ba 0 dc {vdd / 2} ac 0
vt_ct_pb  xdut.ctp_tb 0 dc {vdd / 2} ac 0
vb_ct_pb  xdut.ctp_bb 0 dc {vdd / 2} ac 0
vt_ct_na  xdut.ctn_ta 0 dc {vdd / 2} ac 0
vb_ct_na  xdut.ctn_ba 0 dc {vdd / 2} ac 0
vt_ct_nb  xdut.ctn_tb 0 dc {vdd / 2} ac 0
vb_ct_nb  xdut.ctn_bb 0 dc {vdd / 2} ac 0
vt_cf1_xa xdut.cfx_oa 0 dc {vdd / 2} ac 0
vb_cf1_xa xdut.cfx_sa 0 dc {vdd / 2} ac 0
vt_cf1_xb xdut.cfx_ob 0 dc {vdd / 2} ac 0
vb_cf1_xb xdut.cfx_sb 0 dc {vdd / 2} ac 0
vt_cf1_ya xdut.cfy_oa 0 dc {vdd / 2} ac 0
vb_cf1_ya xdut.cfy_sa 0 dc {vdd / 2} ac 0
vt_cf1_yb xdut.cfy_ob 0 dc {vdd / 2} ac 0
vb_cf1_yb xdut.cfy_sb 0 dc {vdd / 2} ac 0

* ----------------------------------------------------------------------------
* One capacitor at a time
* ----------------------------------------------------------------------------
.control
set num_threads = 1
set numdgt = 9
foreach name cs1_pa cs1_pb cs1_na cs1_nb ct_pa ct_pb ct_na ct_nb cf1_xa cf1_xb cf1_ya cf1_yb
    alter vb_$name acmag = 1
    ac lin 1 1e6 1e6
    let {$name}_ff = abs(imag(i(vt_$name))) / (2 * pi * 1e6) * 1e15
    print {$name}_ff
    alter vb_$name acmag = 0
end
.endc

.end
