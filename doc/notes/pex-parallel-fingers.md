# Extracted netlists: one instance for every drawn finger

With fw_bb drawn, Magic's netlist held 178 MOS instances where the schematic has 27, because every 1 um finger of the DAC array, every finger of the input pair and every dummy is an instance of its own. fw_bias had 74 against 22. The 20 mV receiver run to 92 us at tt took 742 s of CPU with the extracted fw_bb against 409 s with its schematic, on the same 78,160 points, while both shared the machine.

frowake.pex now merges fingers that have the same model, length, gate, bulk and pair of diffusion nets into one instance with ng fingers and the summed width, areas and perimeters, and drops the dummies whose four terminals are on one net. The kit's mismatch scales with the total gate area, so one draw for the merged device has the spread of the mean of the fingers. The capacitance is untouched. fw_bias now holds 9 MOS instances, fw_bb 27 and fw_cmp 25, and the same run took 275 s on 78,269 points.
