# Benches: timestep too small at falling clock edges

The offset bench stopped with "timestep too small" in 37 of 40 samples at tt, always about 0.6 ns into a falling clock edge, where the clock buffer's output crosses the bridge threshold. ngspice named an npn13G2 of fw_bias each time.
Turning the bipolars' self-heating off (selft=0, harmless at a few microamps) moved the failure to a later edge, and so did rshunt, minbreak and a longer bridge delay. With trapezoidal integration the same deck ran through, in fewer points.
Every clocked bench now uses trapezoidal integration with reltol=1e-4. The psr and sens benches, which have no clock, keep gear.
