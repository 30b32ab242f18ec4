* ==============================================================================
* fw_det.spice  Square-law envelope detector with replica
* ==============================================================================
.subckt fw_det vdd vss rf_in rf_en rf_en_b ib_det ib_vb det ref

* ------------------------------------------------------------------------------
* Input switches
* ------------------------------------------------------------------------------
XMsw_d   couple_d rf_en    rf_in  vss  sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
XMsh_d   couple_d rf_en_b  vss    vss  sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u

* replica pair, input on vss
XMsw_r   couple_r rf_en    vss    vss  sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
XMsh_r   couple_r rf_en_b  vss    vss  sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u

* ------------------------------------------------------------------------------
* Coupling and base bias
* ------------------------------------------------------------------------------
XCc_d    base_d   couple_d  cap_cmim w=28u l=28u
XCc_r    base_r   couple_r  cap_cmim w=28u l=28u

XRb_d    ib_vb    base_d    vss  rppd w=0.5u l=98u
XRb_r    ib_vb    base_r    vss  rppd w=0.5u l=98u

* ------------------------------------------------------------------------------
* VB generator
* ------------------------------------------------------------------------------
* 200 kOhm, emitters held 0.2 V above vss
XRvb     ib_vb    vb_diode  vss  rppd w=0.5u l=394u
* Self-heating is off (selft=0). At a few microamps it is far below 0.1 K,
* and the thermal node stalls the solver.
XQvb     vb_diode vb_diode  vss  vss  npn13G2 Nx=1 selft=0
XCvb     ib_vb    vss       cap_cmim w=36u l=36u

* ------------------------------------------------------------------------------
* Followers
* ------------------------------------------------------------------------------
XQd      vdd      base_d    emit_d  vss  npn13G2 Nx=1 selft=0
XQr      vdd      base_r    emit_r  vss  npn13G2 Nx=1 selft=0

XCe_d    emit_d   vss       cap_cmim w=18.3u l=18.3u
XCe_r    emit_r   vss       cap_cmim w=18.3u l=18.3u

* ------------------------------------------------------------------------------
* Emitter sinks
* ------------------------------------------------------------------------------
XMdio    ib_det   ib_det    vss  vss  sg13_lv_nmos w=16u l=16u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMsk_d   emit_d   ib_det    vss  vss  sg13_lv_nmos w=18u l=16u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XMsk_r   emit_r   ib_det    vss  vss  sg13_lv_nmos w=18u l=16u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u

* ------------------------------------------------------------------------------
* Output filters
* ------------------------------------------------------------------------------
* 70 kOhm of rppd with 1.0 pF, a pole near 2.3 MHz
XRf_d    emit_d   det       vss  rppd w=0.5u l=137.6u
XRf_r    emit_r   ref       vss  rppd w=0.5u l=137.6u
XCf_d    det      vss       cap_cmim w=26u l=26u
XCf_r    ref      vss       cap_cmim w=26u l=26u

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
Cwbase_d   base_d   vss  3f
Cwbase_r   base_r   vss  3f
Cwemit_d   emit_d   vss  3f
Cwemit_r   emit_r   vss  3f
Cwdet      det      vss  5f
Cwref      ref      vss  5f
Cwvb       ib_vb    vss  3f
Cwib_det   ib_det   vss  3f
Cwcouple_d couple_d vss  2f
Cwcouple_r couple_r vss  2f

.ends fw_det
