# Benches: XSPICE lowering trtol for the whole circuit

ngspice lowers trtol from its default of 7 to 1 as soon as a circuit holds an XSPICE A device ("Reducing trtol to 1 for xspice 'A' devices"). The clocked benches hold the logic's bridges and d_cosim, so every transistor in them ran under a seven times tighter truncation-error test than the bias, detector and supply benches, and CI came to about 150 CPU-minutes with 23 offset samples stopped early.

The clocked decks (rx20, rx300, rxsearch, offset, startup) now set `xtrtol=7`, which keeps ngspice's default. On a 40 us stretch of the offset deck at tt this took 40% fewer points (6,544 against 11,097) and 40% less CPU time, with reltol still 1e-4.

trtol does not decide whether a run stops at a clock edge. With the extracted fw_bias, runs stopped at trtol = 7 (offset samples 14 and 27 at tt, samples 9 and 11 at slow) and at trtol = 1 (startup at slow, at 76.5 us), and each of those ran to the end at the other setting. The offset samples at tt, run again at trtol = 1 on the same decks, are recorded in doc/verification.rst.
