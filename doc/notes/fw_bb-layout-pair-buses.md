# fw_bb layout: output buses short of the pair's first fingers

The first layout started the out_p and out_n buses 5 um inside the pair row, so the drains of its first two working fingers (one of XMinn, one of XMinp) reached no bus.
The extraction match failed with 29 PMOS against 27 in the schematic and two extra nets, and det, ref and ib_bb each showed the stray fingers' terminals.
The buses now start at the row's first strap, like the pair's other buses, and the layout matches.
