# Model: the comparator's noise share

The model added 0.5 mV rms at the comparator's input as an assumption, with no block run behind it. A block run of fw_cmp now gives it at each corner: the input-referred density from .noise with the clock high, the inputs at the baseband's output common mode and dp and dn held at vdd/4, weighted by the sinc^2 of the integration window measured in a transient of the same comparator. This gives 0.64, 0.53 and 0.73 mV rms at tt, slow and fast, so the assumption was up to 32% low, and the noise at the detector output rises from 95, 89 and 104 uV to 106, 92 and 124 uV. The word miss rate at 20 mV stays 0 of 1e5 at every corner.

The window is 0.16, 0.27 and 0.11 ns from dp and dn leaving reset to rst and set reaching vdd/4. Timed from the clock's edge it would be 0.49 to 0.82 ns and the estimate about 40% lower, because the comparator's own clock inverter turns the tail on about 0.4 ns after the edge, and nothing is integrated before that. ngspice's noise summary at tt puts the input pair's drain noise, induced gate noise, gate resistance and flicker noise first, so the PSP devices relied on do make noise. The density moves by about 2% for holds from 0.15 to 0.6 V.

The first cut of the deck saved only the transient's nodes, and the noise run that followed stopped with "no data saved for Noise analysis". The saves are deleted after the transient's record is written.
