# d_cosim outputs stuck at 0

A hand run of a deck that gave the image as `sim_args=["$ROOT/build/frowake_cosim.vvp"]`, or by a path with capitals, ran to the end with every frowake_cosim output at 0. ngspice expands no environment variable in a model parameter and lowercases the model card, so ivlng could not open the image and printed only "Unable to open input file" and a warning of mismatched input counts (4/0). Under signoff the same line works, because signoff replaces $ROOT itself and links the image into the run folder. For hand runs the Makefile writes build/frowake_cosim.inc with the absolute path, which a deck reads with `.include "$ROOT/build/frowake_cosim.inc"` because .include does expand variables. A log that contains "mismatched XSPICE/co-simulator" must be counted as a failed run.
