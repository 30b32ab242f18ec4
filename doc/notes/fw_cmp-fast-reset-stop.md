# fw_cmp: fast clock and reset edges stopping the transient

The clocked benches stopped with "timestep too small" at falling clock edges in 23 of 40 offset samples at tt, and rx20 stopped at 128.75 us (schematic, first cut). ngspice named Q1 of fw_bias each time. The stop came on the first step into the edge, 0.6 ns after the host clock began to fall, and the step was then cut by a factor of 8 again and again down to 6e-20 s without a converged point.

Scratch copies of the offset run of sample 2 at tt (not kept) isolated the trigger. The run finished past the failing edge with the comparator removed, with fw_bias replaced by ideal sources, or with the comparator's clk_b edge slowed by any of three means (clock inverter at L = 1 um, reset switches at L = 0.5 um, or 30 fF on clk_b). Extra capacitance on node y of fw_bias did not help. The minimum-length clock inverter switched clk_b in 75 ps, and the minimum-length reset switches discharged the latch nodes in 120 to 170 ps. At a 2 MHz clock the comparator needs neither. Exactly why the Newton iteration fails at every step size once such an edge is met was not isolated inside ngspice.

The clock inverter of fw_cmp is now drawn at L = 1 um and the four reset switches at L = 0.5 um. clk_b now switches in 1.3 to 1.8 ns and the latch nodes reset in about 0.4 ns, and the comparator still resolves well within the half period. Samples 2, 3, 6, 9, 11, 12, 16 and 17 at tt, which had stopped, all ran to the end with either change alone and with both. The simulator options are unchanged (trapezoidal integration, reltol = 1e-4, no step limit other than the deck's 50 ns).

A later trace in a debug build of ngspice-45 found that Q1 of fw_bias was never the cause. The message's npn13G2 is a stale pointer, and the stops that remained came from host clock edges without a breakpoint at their end, over which one long step let the clock buffer and the latch diverge to NaN (the note "Benches: the host clock's PULSE source losing the breakpoint at the end of an edge"). The slower clock inverter and reset switches are kept, because the comparator needs no faster edges.
