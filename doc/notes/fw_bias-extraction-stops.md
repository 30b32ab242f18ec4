# fw_bias: extracted netlist stopping the transient

With fw_bias drawn and extracted, rx20 and rx300 at the slow corner stopped with "timestep too small" at a rising clock edge (69.5 us in the first extraction, 76.5 us once the resistor bodies below were folded), and ngspice again named Q1 of fw_bias. Copies of the rx20 run folder at slow, run to 77 us (not kept), sorted it out:

| Copy                                                    | Result            |
|---------------------------------------------------------|-------------------|
| extracted fw_bias as signed off                         | stopped, 76.5 us  |
| schematic fw_bias                                       | ran to the end    |
| extracted, every parasitic capacitor removed            | stopped, 76.5 us  |
| extracted, rppd segments as ideal resistors             | stopped, 76.5 us  |
| extracted, trtol = 1                                    | stopped, 66.5 us  |
| extracted, selft=0 on its nine npn13G2                  | ran to the end    |

Magic's netlist names each npn13G2 with its size only, so the schematic's selft=0 was lost and Q1 and Q2 ran with their thermal nodes. The schematic turns self-heating off because a few microwatts heat the array by far less than 0.1 K, and because the thermal node stalls the solver when cold (the kit's own note on HBT self-heating). The extracted copy with selft=0 also took a third less CPU time.

Magic also gives the body of each rppd segment a net of its own, which only capacitors reach (about 1.1 fF to the substrate and 0.1 fF to its neighbours), and the extraction holds each of these 27 nets with 1e15 Ohm to ground. Removing them alone let the first extracted run pass 69.5 us, but the run stopped again at 76.5 us.

The layout build now writes the netlist that both sign-off configurations simulate (the cell's extracted key) with frowake.pex from Magic's. It puts the schematic's selft=0 back on every npn13G2, and it folds each body net onto the two ends of its own segment, half of every capacitor to each end, as in a pi model of the segment. The netlist holds 595.7 fF of the 600.1 fF that Magic extracts, and only the capacitance of the two shorted dummy segments to their own net is lost.

A later trace in a debug build of ngspice-45 showed that fw_bias is a bystander in these stops. The npn13G2 named in the message is a stale pointer, and the trigger is a host clock edge whose end the PULSE source failed to register as a breakpoint (the note "Benches: the host clock's PULSE source losing the breakpoint at the end of an edge"). selft=0 and the folded bodies are kept, because they match the schematic, but neither removes that cause.
