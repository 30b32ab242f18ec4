# fw_bb: slicing threshold 25% high

The same offset runs measured a threshold of 2.3 to 2.6 mV at tt instead of 2.0 mV.
ib_dac comes out at 0.57 uA rather than 0.5 uA, from the channel-length modulation of its 1:2 copy, so a DAC unit carries 12.7 nA and the 5.5-unit threshold cell was too large.
The threshold cell is now 4.5 units (9 fingers of 1 um by 20 um).
