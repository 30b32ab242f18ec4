# Flow: global density rules in the KLayout check

The first run of the stock flow on frowake_ctrl routed with no violation, but its KLayout check (the platform's sg13g2_minimal deck) reported 15 items on the 140 x 140 um block, all of them global density or coverage rules (Activ, GatPoly, Metal1 to Metal5 and both top metals). These rules judge the whole chip with its fill, and the 800 x 800 um coverage rules do not fit a block of this size.
Metal fill (USE_FILL = 1) cleared the two top metal rules and left 13 items, since the flow places no Activ or GatPoly fill and Metal1 to Metal5 stay outside their 35 to 60% window with its fill.
The flow script now counts every other rule of the deck in violations and prints the global density items apart as density_drc.
