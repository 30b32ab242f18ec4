# cmp_decide: undecoupled supply stopping the extracted cell

A scratch offset testbench of the extracted comparator (a staircase of 0.05 mV steps between -1 and +1 mV, not kept) fed vdd through the host's 0.5 Ohm alone, as cmp_decide first did.
At slow it stopped with "timestep too small" at 30.0038 us, naming vdd, 3.8 ns after a rising clock edge, with method=gear and reltol=1e-4.
With 20 pF from vdd to ground the same run went to its end (offset +0.075 mV).
cmp_decide had run 42 us at every corner without a stop, but its supply had the same weakness, and in fw_afe the comparator always sits on the 20 pF of MIM decoupling.
The testbench now places fw_decap on vdd.
