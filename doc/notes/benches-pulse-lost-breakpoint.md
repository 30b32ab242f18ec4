# Benches: the host clock's PULSE source losing the breakpoint at the end of an edge

The clocked benches stopped now and then with "timestep too small" at a rising clock edge, naming an npn13G2 of fw_bias (offset sample 14 at tt at 71.0 us, and the startup run at slow of the copy with the planted fault dac_sink_diode). A debug build of ngspice-45, made from its own sources with the installed configuration and with prints in the transient loop, reproduced both stops exactly on copies of the run folders.

At 71.0 us in offset sample 14, ngspice-45's PULSE source computed (t - TD)/PER as 121.99999999999999, and floor() put the time at the end of the previous period. The source then asked for a breakpoint 1.5e-21 s ahead, which ngspice drops as the present time, so the end of the rise (71.002 us) was never registered. In a run that finished, 42 of 208 rising edges had no breakpoint at the end of the rise. The next breakpoint in the table was 80 us, so the next step was a 5 ns backward-Euler step, and by its end the clock buffer, clk_b, the StrongARM and the SR latch had all switched inside it. Newton diverged until nodes of the clock buffer and the latch reached -2000 V and a PSP103 gate node 1.8e8 V, where the model returns NaN. ngspice-45 then retries every smaller step from the NaN state, down to 6e-20 s, so the run cannot recover.

fw_bias was a bystander. The npn13G2 in the message is a stale pointer: the nine HBTs only limit their junctions during the divergence, and the NaN test names nothing. The earlier notes that blame the npn13G2 model, self-heating or the clock inverter's speed describe changes that moved the stop without removing it.

The host clock (fw_host_clock in the benches' fixture) is now a repeating PWL whose repeat point lies in the middle of the low phase, and every corner of a PWL is a breakpoint. The stop of the fault copy at slow had every breakpoint: a 186 ps trapezoidal step 1.8 ns after the rise landed in the SR latch's decision, and Newton swung between the two latch states before it diverged. With the PWL clock and the trapezoidal method, offset sample 8 at fast and the fault copy at tt still stopped in a latch decision just after an edge, and both ran to the end with gear. The clocked benches (offset, startup, rx20, rx300, rxsearch) therefore run with method=gear and reltol=1e-4, as det and psr already did. Gear changes the integration method and loosens no tolerance.

The first run with the PWL clock and gear stopped in offset sample 1 at tt, 0.6 ns into a rising edge at 15.5 us. The steps after the edge's breakpoint had grown to 200 and 400 ps, and the next one of about 800 ps spanned the switching of the kit's clock buffer, whose input crosses half the supply 1 ns into the edge. The same copy ran to the end with the trapezoidal method and with backward Euler, which takes 3.7 times the points. Each edge of the clock now has a corner at half the supply as well, so the solver restarts with a short step where the buffers switch, and all 40 samples at tt then ran to the end. One stop of the NaN retry is left in the sweeps (offset sample 15 at slow, in a slow latch decision on the fine ramp), and the Frowake verification record, section 7, gives its trace.
