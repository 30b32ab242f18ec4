# fw_bias layout: EXTBlock on rppd

Magic writes rppd without EXTBlock (111/0), although its GDS style has a rule for that layer, and LVS then finds no resistor.
layout/extblock.py adds the layer to every rppd cell of the written GDS, over the poly and 0.2 um wider at the sides and 0.18 um longer at the ends, which is how the kit's own rppd cell draws it.
The make rule runs it straight after Magic.
