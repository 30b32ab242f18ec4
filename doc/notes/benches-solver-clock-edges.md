# Simulator stops at clock edges

The offset bench stopped with "timestep too small" in 37 of 40 samples at tt (schematic, first runs), always 0.6 ns into a clock edge, where the host clock at the buffer input crosses about 0.84 V. ngspice named an npn13G2 each time, nearly always Q1 of fw_bias, and the startup and rx benches failed the same way.

fw_afe had no supply decoupling, so the comparator's and buffers' current at each clock edge stepped vdd through the host's 0.5 Ohm. fw_afe now holds 20 pF of MIM decoupling (fw_decap), and the startup and offset benches, which wire the blocks as in fw_afe, include it too. Hand runs of the startup deck went through with the decoupling, with a 1 mOhm supply or with the comparator removed, and failed with the logic removed, so the co-simulation is not the cause.

The decoupling did not cure the offset bench. In the sign-off run at tt, 23 of its 40 mismatch samples still stop at an edge, and rx20 at tt stopped at 128.75 us, after the last pattern bit, both in a run to 134 us and in one to 129.2 us. Hand runs of failing samples tried each of the following, and each only moved the failure to another edge or another sample: self-heating off (selft=0, harmless at a few microamps, and kept), gear or trapezoidal integration, damped trapezoidal (xmu=0.4), reltol from 3e-4 to 1e-2, abstol up to 1e-7, chgtol, trtol, itl4=100, rshunt, cshunt, minbreak, KLU, a 1 ps Icarus precision, longer bridge delays, a clock without breakpoints, a 5 ns step limit, and R1 shorted so that Q1's collector junction is no longer forward-biased. With abstol at 1e-7 the model's own convergence test still failed for Q1, so the failure lies inside the npn13G2 model as ngspice evaluates it at a clock edge, not in a tolerance. The kit's issue tracker holds the same failure for switched circuits with npn13G2 ("Convergence issues in transient simulation with switched HBT devices"), still open. Backward Euler was too slow to finish a run and was not judged.

The clocked benches keep trapezoidal integration with reltol=1e-4. The stops repeated here: a sample that stopped in the sign-off run stopped again at the same edge when run again with the same options. Their cause was the comparator's minimum-length clock inverter and reset switches, and the fix is in the note "fw_cmp: fast clock and reset edges stopping the transient". rx20 runs to 134 us again, like rx300.

A later trace in a debug build of ngspice-45 found the cause of the stops that remained, and it is not the npn13G2 model. The host clock's PULSE source lost the breakpoint at the end of some edges, so one long step spanned the edge, Newton diverged to NaN in the clock buffer and the latch, and ngspice-45 cannot recover from a NaN. The npn13G2 in the message is a stale pointer. The note "Benches: the host clock's PULSE source losing the breakpoint at the end of an edge" gives the trace and the fix, a PWL clock and gear integration. The kit's issue quoted above was not shown to be the same failure.
