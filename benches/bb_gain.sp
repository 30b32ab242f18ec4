* bb_gain  Baseband differential gain at the detector's resting level

.include fw_fixture.spice

* ------------------------------------------------------------------------------
* Supply and bias currents
* ------------------------------------------------------------------------------
* Each current source has across it the output resistance of its mirror in
* fw_bias at tt, 8 MOhm for the tail and 11 MOhm for the sink.

vsupply src    0      {vdd}
rsupply src    vdd    0.5

itail   vdd    ib_bb  4u
rtail   vdd    ib_bb  8meg
isink   ib_dac 0      0.5u
rsink   ib_dac 0      11meg

* ------------------------------------------------------------------------------
* Inputs through the detector's output impedance
* ------------------------------------------------------------------------------
* The follower's 26 kOhm emitter resistance with Ce, then the Rf and Cf filter,
* as in the offset bench. det and ref are driven in antiphase.

vdet    det_src 0      dc 0.2 ac 0.5
vref    ref_src 0      dc 0.2 ac 0.5 180
redet   det_src emit_d 26k
cedet   emit_d  0      0.5p
rfdet   emit_d  det    70k
cfdet   det     0      1p
reref   ref_src emit_r 26k
ceref   emit_r  0      0.5p
rfref   emit_r  ref    70k
cfref   ref     0      1p

* ------------------------------------------------------------------------------
* Baseband as after calibration, loaded by the comparator's inputs
* ------------------------------------------------------------------------------

xbb     vdd 0 det ref ib_bb ib_dac out_p out_n fw_baseband_listening
cinp    out_p 0 5f
cinn    out_n 0 5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The gain is read at 1 kHz, three decades below the output pole.

.control
save v(det) v(ref) v(out_p) v(out_n)
ac lin 1 1k 1k
let gain = mag((v(out_p) - v(out_n))/(v(det) - v(ref)))
print gain
rusage time totiter
.endc
.end
