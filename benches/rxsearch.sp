* rxsearch  Decoding at 20 mV after a 300 mV carrier in calibration

.include fw_fixture.spice
.include ../cells/fw_afe.spice

* ------------------------------------------------------------------------------
* Timing and carrier
* ------------------------------------------------------------------------------
* The pattern follows the 1010 preamble. frowake.post reads these lines.

.param t_data    = 80.13u
.param t_bit     = 4u
.param t_lead    = 2u
.param t_stop    = 134u
.param vpeak     = 8.16m
.param ctune     = 5.4p

xbench rx_data rx_bit rx_strobe cal_done fw_receiver_bench
+      vpeak={vpeak} ctune={ctune} t_data={t_data} t_bit={t_bit} search=15

.model to_logic     adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model from_logic   dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model frowake_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/frowake_cosim"]

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------
* The carrier amplitude is read at Qd's base over the last microsecond of the
* pattern's last 1.

* Gear, because a trapezoidal step that lands in the latch's decision rings
* until Newton diverges, and ngspice-45 cannot recover from the NaN it leaves
.options method=gear reltol=1e-4
.tran 10n {t_stop} 0 50n

.control
* XSPICE lowers trtol to 1 for the whole circuit once A devices are present.
* ngspice's default of 7 is restored, which every other bench also runs with.
set xtrtol=7
save v(rx_strobe) v(rx_bit) v(cal_done) v(xbench.xafe.xcore.xdet.base_d)
set wr_singlescale
set wr_vecnames
run
rusage time totiter
wrdata rx.txt v(rx_strobe) v(rx_bit)
meas tran cal_done_s when v(cal_done)=0.54 rise=1
meas tran base_max max v(xbench.xafe.xcore.xdet.base_d) from=123.13u to=124.13u
meas tran base_min min v(xbench.xafe.xcore.xdet.base_d) from=123.13u to=124.13u
let cal_done_us = 1e6*cal_done_s
let det_peak_mv = 500*(base_max - base_min)
print cal_done_us det_peak_mv
.endc
.end
