# Planted fault: an open mirror gate stops the run instead of failing it

The first circuit fault left the reference mirror's gates open, on a net of their own in both the schematic and the layout. In the sign-off run's copy, startup_bias failed at slow and fast as intended, with every bias output near zero, but the run at tt stopped with "timestep too small" at 64 us, naming a Q2 unit of fw_bias. A run that stops is no catch, so the fault check failed.

The open gates leave a net that only capacitance and leakage hold, beside the high-impedance nodes of the peaking source. The fault is now the reference mirror's gate strap taken to the vdd bus instead of the iref bus, again in the schematic and the layout alike, which switches the reference and its copies off without leaving a floating net.
