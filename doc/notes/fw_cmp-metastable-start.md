# fw_cmp: latch left metastable by the operating point

In some testbench runs the first decision after the operating point was wrong at 0.1 mV, while every later decision was correct.
The operating point had left the output latch at mid-rail (q near 0.59 V), and a latch that resolves during the first evaluation loads set and rst unequally.
The testbench now places a nodeset on q and q_b to start from a valid state. On silicon the latch can also power up in an undefined state, so the first decision after start-up should be discarded by the logic.
