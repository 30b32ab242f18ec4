# Model: the calibrated slicer's block run

The model bench first ran the offset bench at each corner, without mismatch, for the residual offset and the threshold. At slow that run stopped with "timestep too small" at a clock edge, the stop that the offset row lists, and the model bench failed with it.
The residual and the threshold now come from a static repeat of the search on the baseband: each trim bit is set on trial and kept while the output at zero input stays positive, as the logic's vote does, and the residual and the threshold step are the zero crossings of .dc sweeps at the code found. At tt this gives code 34, +0.206 mV and 1.894 mV, against code 34, +0.21 mV and 1.880 mV from the clocked run. The comparator's own offset is nulled with the baseband's by the search, so it is not in the static residual. The miss rate is run with the residual at the offset row's limit of 0.5 mV, with either sign, which covers it.
