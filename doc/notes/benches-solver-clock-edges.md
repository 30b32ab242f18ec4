# Supply bounce stopped the simulator at clock edges

The offset bench stopped with "timestep too small" in 37 of 40 samples at tt, always about 0.6 ns into a falling clock edge, and the startup and rx benches failed the same way. ngspice named an npn13G2 of fw_bias or fw_det each time.
Turning the bipolars' self-heating off (selft=0, harmless at a few microamps), gear or trapezoidal integration, rshunt, cshunt, minbreak, vntol, a finer Icarus time precision and longer bridge delays each only moved the failure to another edge. Hand runs of the startup deck located the cause: the run went through with the comparator removed, with a 1 mOhm supply, or with 20 pF or 50 pF from vdd to vss, and failed with the logic removed.
fw_afe had no supply decoupling, so the comparator's and buffers' current at each clock edge stepped vdd through the host's 0.5 Ohm. fw_afe now holds 20 pF of MIM decoupling (fw_decap), and the startup and offset benches, which wire the blocks as in fw_afe, include it too.
