# fw_cmp layout: crossings of the cross-coupled pairs

Set and rst, and q and q_b, must swap sides at the axis, and one net of each pair crosses on a different layer from the other.
With a metal 3 jog and a metal 4 bridge the two nets' tracks differ by 1.4 um, and the clk_b track next to them coupled 0.07 fF more to rst than to set, 2 mV of offset.
With the latch's crossing 0.8 um from the regeneration one, rst carried 0.07 fF more than set, and with it 2 um away still 0.05 fF. The kit's extraction rules count sidewall coupling out to 8 um (sidehalo 8), so neighbouring crossings see each other.
A crossing on metal 2 and metal 4 along mirror-image paths made both tracks equal, but rst, on metal 2, then coupled 0.02 fF more than set to each of the dp and dn straps, about 1 mV.
The regeneration pair now crosses in two halves, one for the p gates and one for the n gates, each the mirror image of the other, so that set and rst each cross once on metal 2 and once on metal 4.
The latch crosses below row C, away from the regeneration pair.
Magic now extracts 7.003 fF on rst and 7.007 fF on set, and the offset of the extracted cell is +0.1 mV in the same scratch testbench at tt with 0.05 mV steps (the schematic gives 0).
