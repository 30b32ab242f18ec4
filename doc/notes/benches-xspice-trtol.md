# Benches: XSPICE lowering trtol for the whole circuit

ngspice lowers trtol from its default of 7 to 1 as soon as a circuit holds an XSPICE A device ("Reducing trtol to 1 for xspice 'A' devices"). The clocked benches hold the logic's bridges and d_cosim, so every transistor in them ran under a seven times tighter truncation-error test than the bias, detector and supply benches, and CI came to about 150 CPU-minutes with 23 offset samples stopped early.

Those benches now set `xtrtol=7`, which keeps ngspice's default. On a 40 us stretch of the offset deck at tt this took 40% fewer points (6,544 against 11,097) and 40% less CPU time, with reltol still 1e-4. It is not the fix of any solver stop: all 40 offset samples at tt finished at trtol = 1 once the comparator's edges were slowed, and extracted runs at slow stopped at trtol = 1 as well as at 7 until the npn13G2 got their selft=0 back.

The offset samples at tt at trtol = 1 (schematic fw_bias) left residuals of -0.200 to +0.225 mV with trim codes 29 to 37, and the sign-off run at trtol = 7 (extracted fw_bias, whose devices draw other mismatch) gives the figures in doc/verification.rst.
