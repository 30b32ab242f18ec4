# fw_bias layout: helper procedures that hid Magic commands

The first script named its drawing helpers wire, port, place, ring and stack.
The kit's device generators call Magic's own wire and port commands, so with those names redefined every generated MOS lost its source strap and gate contacts, and every rppd lost both terminals.
The extraction then found 214 nets where the schematic has 12.
The helpers are now named draw_box, draw_wire, via_stack, tap_ring, pin, place_cell and make_device, and no helper may take the name of a Magic command.
