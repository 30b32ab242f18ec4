* ==============================================================================
* fw_bb.spice  Resistively loaded PMOS pair with trim DAC
* ==============================================================================

.subckt fw_bb vdd vss det ref ib_bb ib_dac trim5 trim4 trim3 trim2 trim1 trim0
+ trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b ctr_en ctr_en_b thr_en thr_en_b
+ out_p out_n

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
XMinn  out_n det ib_bb vdd   sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=104u  pd=83u
XMinp  out_p ref ib_bb vdd   sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=104u  pd=83u

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Each load is eight series segments of 35.4 um, as drawn. The eight pairs of
* contact heads make up for the 1.8 um of body left out, so the chain has the
* resistance of one 285 um device within 0.15% at every corner (144.9 kOhm at tt).
XRp1   out_p  rp_1   vss rppd w=0.5u l=35.4u
XRp2   rp_1   rp_2   vss rppd w=0.5u l=35.4u
XRp3   rp_2   rp_3   vss rppd w=0.5u l=35.4u
XRp4   rp_3   rp_4   vss rppd w=0.5u l=35.4u
XRp5   rp_4   rp_5   vss rppd w=0.5u l=35.4u
XRp6   rp_5   rp_6   vss rppd w=0.5u l=35.4u
XRp7   rp_6   rp_7   vss rppd w=0.5u l=35.4u
XRp8   rp_7   vss    vss rppd w=0.5u l=35.4u
XRn1   out_n  rn_1   vss rppd w=0.5u l=35.4u
XRn2   rn_1   rn_2   vss rppd w=0.5u l=35.4u
XRn3   rn_2   rn_3   vss rppd w=0.5u l=35.4u
XRn4   rn_3   rn_4   vss rppd w=0.5u l=35.4u
XRn5   rn_4   rn_5   vss rppd w=0.5u l=35.4u
XRn6   rn_5   rn_6   vss rppd w=0.5u l=35.4u
XRn7   rn_6   rn_7   vss rppd w=0.5u l=35.4u
XRn8   rn_7   vss    vss rppd w=0.5u l=35.4u
XCp    out_p vss cap_cmim w=25.8u l=25.8u
XCn    out_n vss cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* DAC reference
* ------------------------------------------------------------------------------
* Every DAC device is built from 1 um fingers, because the narrow-width shift
* of the threshold voltage would otherwise spoil the binary ratios.
XMref  ib_dac ib_dac vdd vdd sg13_lv_pmos w=45u l=10u ng=45 as=8.7p  ad=8.7p  ps=63.4u pd=63.4u

* ------------------------------------------------------------------------------
* Binary current cells
* ------------------------------------------------------------------------------
XMc5   cell5 ib_dac vdd vdd sg13_lv_pmos w=32u l=10u ng=32 as=6.38p ad=6.08p ps=46.8u pd=44.2u
XMc4   cell4 ib_dac vdd vdd sg13_lv_pmos w=16u l=10u ng=16 as=3.34p ad=3.04p ps=24.7u pd=22.1u
XMc3   cell3 ib_dac vdd vdd sg13_lv_pmos w=8u  l=10u ng=8  as=1.82p ad=1.52p ps=13.6u pd=11u
XMc2   cell2 ib_dac vdd vdd sg13_lv_pmos w=4u  l=10u ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMc1   cell1 ib_dac vdd vdd sg13_lv_pmos w=2u  l=10u ng=2  as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMc0   cell0 ib_dac vdd vdd sg13_lv_pmos w=1u  l=10u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Centring and threshold cells
* ------------------------------------------------------------------------------
XMctr  cellc ib_dac vdd vdd sg13_lv_pmos w=1u  l=20u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; half unit
XMthr  cellt ib_dac vdd vdd sg13_lv_pmos w=9u  l=20u ng=9  as=1.82p ad=1.82p ps=13.6u pd=13.6u ; 4.5 units, 2.0 mV step

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
XMs5n  out_n trim5_b  cell5 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs5p  out_p trim5    cell5 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4n  out_n trim4_b  cell4 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4p  out_p trim4    cell4 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3n  out_n trim3_b  cell3 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3p  out_p trim3    cell3 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2n  out_n trim2_b  cell2 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2p  out_p trim2    cell2 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1n  out_n trim1_b  cell1 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1p  out_p trim1    cell1 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0n  out_n trim0_b  cell0 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0p  out_p trim0    cell0 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* centring cell on the p side during the search, on the n side from cal_done
XMscn  out_n ctr_en_b cellc vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMscp  out_p ctr_en   cellc vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstn  out_n thr_en_b cellt vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstp  out_p thr_en   cellt vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends fw_bb
