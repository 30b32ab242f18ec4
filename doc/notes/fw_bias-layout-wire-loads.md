# fw_bias layout: estimated wire loads refused by LVS

With the layout drawn, signoff's LVS fails on cells/fw_bias.spice because the schematic holds six ideal capacitors (Cwiref, Cwx, Cwy, Cwemitter, Cwmirror and Cwdac_gate), the wire loads estimated before layout.
With those six lines removed from a scratch copy of the schematic, the same layout passes DRC and LVS, and the supply sensitivity row is met (0.087 to 0.095 against 0.3).
The six lines are now removed from the schematic, since the extracted netlist carries the real wiring, and the configuration passes.
