# Benches: timestep too small at falling clock edges

The offset bench stopped with "timestep too small" in 37 of 40 samples at tt, always about 0.6 ns into a falling clock edge. ngspice named an npn13G2 of fw_bias or fw_det each time, and the startup bench failed the same way.
Turning the bipolars' self-heating off (selft=0, harmless at a few microamps) only moved the failure to a later edge, and so did trapezoidal integration alone, rshunt, minbreak, vntol, a finer Icarus time precision and longer bridge delays.
Hand runs of the failing startup deck went through with 0.1 fF from every node to ground (cshunt=1e-16), and every clocked bench now uses trapezoidal integration with that option.
