# Planted fault: a dead bias stops the run instead of failing it

The first circuit fault left the reference mirror's gates open, on a net of their own in both the schematic and the layout. In the sign-off run's copy, startup_bias failed at slow and fast as intended, with every bias output near zero, but the run at tt stopped with "timestep too small" at 64 us, naming a Q2 unit of fw_bias. A run that stops is no catch, so the fault check failed.

The second try took the reference mirror's gate strap to the vdd bus instead of the iref bus, which switches the reference off without a floating net. Its run at tt stopped as well, at 99.5 us, again naming a Q2 unit. With the reference off, the npn13G2 of the peaking source sit at almost no current, where the kit's model is known to stall the solver.

The planted fault now starves one output instead of the whole cell: the output fingers of the dac sink mirror are strapped to the diode's drain bus instead of the ib_dac bus, in the schematic and in the layout alike, so ib_dac carries no current while the peaking source runs at its normal current. An open reference gate, finding R4's own case, therefore stays unplanted.

A later trace of the other clocked stops found that the npn13G2 named in such messages is a stale pointer, and that those stops came from clock edges without a breakpoint at their end (the note "Benches: the host clock's PULSE source losing the breakpoint at the end of an edge"). With the PWL clock and gear integration, the copy with the reference mirror's gates on a net of their own ran to the end at tt, slow and fast and failed startup_bias at each (bias_settle_us = 999, listening current 0.27 to 0.59 uA), so it is planted as the fault reference_gate_open beside dac_sink_diode.
