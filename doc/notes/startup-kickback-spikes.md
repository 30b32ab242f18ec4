# startup: settling time read from kickback spikes

The first startup run at tt printed bias_settle_us = 99.75 although every bias output was within 0.01% of its final value from 15 us on.
The comparator's kickback at each clock edge puts short spikes on the bias currents, and the settling measure took the last spike outside the 1% band.
Settling is now judged on the mean current of each clock period, which gives 11 us for the same run.
