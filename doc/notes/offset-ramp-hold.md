# offset: input drifting during the search

The first offset runs at tt left offsets of -0.27 to -0.62 mV after calibration, all of one sign.
The input ramp had no point between the end of the coarse ramp and the start of the fine one, so det - ref drifted from 0 to -0.7 mV while the search ran, and the search nulled that drift with the offset.
The ramp now holds 0 until 1 us before the fine ramp starts.
