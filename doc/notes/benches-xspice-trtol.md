# Benches: XSPICE lowering trtol for the whole circuit

ngspice lowers trtol from its default of 7 to 1 as soon as a circuit holds an XSPICE A device ("Reducing trtol to 1 for xspice 'A' devices"). The clocked benches hold the logic's bridges and d_cosim, so every transistor in them runs under a seven times tighter truncation-error test than the bias, detector and supply benches. CI came to about 150 CPU-minutes with 23 offset samples stopped early.

The receiver decks (rx20, rx300, rxsearch) set `xtrtol=7`, which keeps ngspice's default. On a 40 us stretch of the offset deck at tt this took 40% fewer points (6,544 against 11,097) and 40% less CPU time, with reltol still 1e-4.

The offset and startup decks keep trtol at 1. With trtol at 7 and the extracted fw_bias, 2 of 40 offset samples at tt (samples 14 and 27) and 2 of the first 15 at slow (samples 9 and 11) stopped with "timestep too small" at a clock edge, naming a Q2 unit of fw_bias. The same two samples at tt, and the sample that stopped at the ff_wcs crossing, ran to the end at trtol = 1. All 40 samples at tt had already run to the end at trtol = 1 with the schematic fw_bias. No receiver run stopped at trtol = 7: six in each sign-off run, four at the crossings, three in the mid-amplitude sweep and eight in the phase sweep.
