# offset: residual read on a rising ramp only

The 17 offset samples of the first cut that finished lay at +0.025 to +0.275 mV after calibration (mean +0.15 mV, tt, schematic), all of one sign, although the half-code centring cell should centre the residual on zero.

The bench read the offset where the decisions turned from 0 to 1 on a rising fine ramp. A ramp read that way is late by the lag of the detector's filter and the baseband pole and by any memory of the comparator, so it reads high on a rising ramp and low on a falling one. The bench now ramps det - ref up and then down after cal_done and takes the mean of the two turning points as the offset. The slicing threshold is read against the rising turning point, on a rising ramp too, so the lag cancels there as well.

Over 40 samples at tt (schematic fw_bias, trtol = 1) the up and down turning points lie 0.05 to 0.10 mV apart, and the residual is now -0.200 to +0.225 mV with a mean of +0.012 mV, so the centring cell is of the right size and side. The rising turning points alone now average +0.056 mV against +0.15 mV in the first cut, so part of the first shift went with the comparator's faster reset edge (see the note on its clock and reset edges), which these runs do not separate. The coarse ramp now runs during the logic's 64-cycle bias wait instead of in reset, and the fine ramps (+/-0.6 mV in 10 us each way) and the threshold ramp (1.2 to 3.2 mV in 10 us) are shorter, so the run takes 113.5 us instead of 134 us.
