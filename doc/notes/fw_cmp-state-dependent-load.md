# fw_cmp: held state biased the decision

In scratch block runs of the comparator, with a NOR latch driven straight from the StrongARM outputs, the slow corner returned the wrong sign for every decision at 0.1 mV, so q simply toggled against the input.
The gate capacitance that each NOR presented to set and rst depended on the state held in the latch, and this imbalance favoured flipping q by more than 0.1 mV.
Set and rst now drive two equal inverters, and a NAND latch follows the inverters, so both regeneration nodes see the same load in either state.
In the same scratch block runs (not kept), the sign is now correct at 0.1 mV at every corner over an input common mode of 0.2 to 0.5 V.
