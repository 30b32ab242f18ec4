# fw_bias: floating resistor bodies in the extracted netlist

With fw_bias drawn and extracted, rx300 at the slow corner stopped with "timestep too small" at 69.5 us, on a rising clock edge, and ngspice again named Q1 of fw_bias. The same run with the schematic of fw_bias finished, and so did the extracted run with trtol at 1 instead of 7, which only moved the stop to 66.5 us.

Magic gives the body of each rppd segment a net of its own, which only capacitors reach (about 1.1 fF to the substrate and 0.1 fF to its neighbours), and the sign-off extraction holds each of these 27 nets with 1e15 Ohm to ground. The simulator sees 27 floating nodes beside the high-impedance nodes x and y of the peaking source. With those nets removed from a copy of the run folder, the run went past the edge and took a third less CPU time per point.

The layout build now folds each body net onto the two ends of its own segment, half of every capacitor to each end, as in a pi model of the segment (frowake.fold_bodies, on the output of signoff extract). The two sign-off configurations simulate that netlist (the cell's extracted key). It holds 595.7 fF of the 600.1 fF that Magic extracts, and only the capacitance of the two shorted dummy segments to their own net is lost. The folded run of the same rx300 deck at slow finished.
