# Model: the baseband's fall at large inputs

The first model took the baseband as its .dc transfer followed by one output pole. At 300 mV it missed the transistors by 17.1% at fast and 11.2% at slow, because the output fell faster than the pole allowed. With det high, the conducting input device is squeezed into its linear region (out_p rises to within 10 mV of the common source), so its current depends on the output voltage as well as the input. When det falls, the outputs lag, the common source stays high, and the other device turns on sooner than the static transfer says. A differential .dc sweep (det and ref moving apart) also missed the plateau by 6%, because the detector moves det alone.
The model now takes the current that the baseband delivers into its held outputs over a grid of input and output voltages (model_bb_load), with det swept alone, and integrates C dy/dt = J(x, y). C follows from the small-signal pole. With the transistors' own det - ref fed in, this baseband model is within 1% (tt) and 4% (fast) of the transistors at 300 mV.
