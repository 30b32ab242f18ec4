# Bench blind to vote and phase errors

The first version of the bench still passed with a majority threshold of 3 instead of 4, with the vote window shifted by one cycle and with the strobe at phase 5. The model comparator is noiseless and the envelopes leave wide margins, so every vote was unanimous and any phase near the middle of a bit decoded correctly. Two directed groups were added. The vote group gives every search window 4 votes for the decision and 3 against, placed so that a shifted window flips it, and the phase group checks the exact strobe cycle and rx_bit for all 8 combinations of the samples at phases 4, 5 and 6. Each of these faults, and a confirm rule that needs only one 0, now fails at least one group.
