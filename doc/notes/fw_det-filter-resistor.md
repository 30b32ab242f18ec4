# fw_det: the output filter's resistor

The model's passives run measured Rf at 70 kOhm at the typical corner, where fw_det's comment gave 159 kOhm and a 1 MHz pole. rppd has about 260 Ohm per square, and 137.6 by 0.5 um is 275 squares, so the comment was wrong and the drawn filter has its pole near 2.3 MHz. Every receiver run had used the drawn value.
The comment now gives 70 kOhm, and the offset bench's stand-in for the detector's output impedance uses 70 kOhm instead of 159 kOhm. The decode and start-up figures are unchanged, because they simulate fw_det itself.
