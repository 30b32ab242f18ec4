# fw_cmp: latch left metastable by the operating point

In the first block runs of the comparator (a scratch testbench that is not kept), the first decision after the operating point was wrong at 0.1 mV, while every later decision was correct.
The operating point had left the output latch at mid-rail (q near 0.59 V), and a latch that resolves during the first evaluation loads set and rst unequally.
Those runs started from a nodeset on q and q_b. On silicon the latch can also power up in an undefined state, which does no harm in the receiver, because the logic ignores the comparator for 64 cycles after reset release.
