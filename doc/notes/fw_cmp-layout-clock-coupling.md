# fw_cmp layout: clk_b coupling from an inverter on the axis

The clock inverter was first drawn on the axis, with single fingers as in the schematic, so its drain and clk_b lay on the left of the axis.
clk_b swings the full supply as evaluation starts, and the extraction gave it 0.54 fF to dp against 0.35 fF to dn.
The extracted cell had an offset of -4.4 mV in a scratch staircase testbench at tt (not kept), and averaging that one pair of capacitors in a copy of the netlist brought it to +0.1 mV.
The inverter now sits at the end of rows B and C, and clk_b runs round the cell, down both edges to the reset gates and along the top to the tail, never near the axis below the pair.
After this change alone the offset was -1.4 mV, all of it from the crossings of the cross-coupled pairs (see the note on the crossovers).
