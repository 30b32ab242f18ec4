* ==============================================================================
* fw_cmp.spice  PMOS-input StrongARM latch with SR latch
* ==============================================================================

.subckt fw_cmp vdd vss inp inn clk q

* ------------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------------
* Long devices slow clk_b to about a nanosecond, which is ample at 2 MHz. With
* minimum length it switched in 75 ps and the transient stopped at falling
* clock edges (timestep too small).
XMckn  clk_b clk vss vss sg13_lv_nmos w=0.5u l=1u    ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMckp  clk_b clk vdd vdd sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
XMtail com   clk_b vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
* Long input pair keeps the offset near 2 mV sigma
XMinp  dp    inp   com vdd sg13_lv_pmos w=6u   l=0.5u  ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u
XMinn  dn    inn   com vdd sg13_lv_pmos w=6u   l=0.5u  ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u

* ------------------------------------------------------------------------------
* Regeneration
* ------------------------------------------------------------------------------
XMrgp  rst   set   dp  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMsgp  set   rst   dn  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMrgn  rst   set   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMsgn  set   rst   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* Long reset switches: the latch has 250 ns to reset, and a slow reset kicks
* the baseband outputs less
XMrdp  dp    clk_b vss vss sg13_lv_nmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrdn  dn    clk_b vss vss sg13_lv_nmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrr   rst   clk_b vss vss sg13_lv_nmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrs   set   clk_b vss vss sg13_lv_nmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* Buffers give set and rst a load that does not depend on the held state,
* which otherwise biases the decision toward flipping q.
XMbsn  set_b set   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbsp  set_b set   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMbrn  rst_b rst   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbrp  rst_b rst   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
XMq1p  q     set_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMq2p  q     q_b   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMq1n  q     set_b qm  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMq2n  qm    q_b   vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb1p  q_b   rst_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb2p  q_b   q     vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb1n  q_b   rst_b qbm vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMb2n  qbm   q     vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends fw_cmp
