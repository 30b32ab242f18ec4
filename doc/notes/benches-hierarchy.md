# Benches: blocks missing from the receiver runs

The first rx20 run stopped with "unknown subckt fw_bias". The fixture and fw_afe were loaded through the sign-off configuration's global includes, so the sign-off command saw no instance of a leaf block in the deck and supplied none.
Every deck now includes fw_fixture.spice and fw_afe.spice itself, and the blocks are found through those files.
