# fw_bb: binary DAC ratios spoilt by finger width

The first DAC cells were drawn with different finger widths (the 1 um unit as a single finger, the large cells with 4 um fingers), and the code step varied from 0.22 to 0.37 mV across the codes.
The narrow-width shift of the threshold voltage made a 1 um finger carry about 16% more current per micrometre than a 4 um finger, and the cells run in weak inversion, where that shift counts fully.
Every DAC device, the reference diode included, is now built from 1 um by 10 um fingers, with the half unit drawn as one finger of twice the length.
In scratch block runs (not kept) with 0.5 uA into the DAC reference, the code step is now uniform within 2% at every corner and the unit current is 11.1 nA, as planned for 45 units in the diode.
