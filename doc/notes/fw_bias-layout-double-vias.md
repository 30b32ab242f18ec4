# fw_bias layout: vias drawn twice

The kit's MOS and rppd generators put Via1 and Metal2 on every terminal unless viasrc, viadrn, viagate (MOS) and vias (rppd) are 0.
The script's own straps added a second Via1 over the same contacts, which gave 151 V1.a, 208 V1.b and 122 M2.b errors.
The generators are now called with their vias off.
The kit's npn13G2 cell also carries Metal2 and eight Via1 over its emitter, so a Via1 drawn at the emitter gave 72 V1.b errors.
The emitters are now joined on the cell's own Metal2, with Via2 for the Metal3 columns.
