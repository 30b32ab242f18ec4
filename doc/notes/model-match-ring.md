# Model: the carrier's ring-up through the match

The first model rang the carrier up and down with 2Q/w0 for the coil's own Q of 25 (40 ns), and lagged the transistors by about 50 ns at every burst edge, which alone gave 11% at 20 mV. The coil is loaded by the 50 Ohm source, so its Q is about 2.3 and the envelope settles in about 4 ns. The model now uses the loaded Q, from the coil's inductance and Q and the source resistance, and the 20 mV agreement fell to 5.3% at tt.
