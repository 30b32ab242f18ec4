# fw_cmp layout: input pair order and wiring symmetry

The first layout drew the input pair in common-centroid order (inp inn | inn inp), each side one two-finger cell with com in its middle, so dp took the two outer drains and dn the two inner ones.
Their buses lay on adjacent tracks with different neighbours, and the extraction gave com 1.45 fF to dn against 0.53 fF to dp, and clk_b 0.86 fF to dp against 0.32 fF to dn.
On that netlist cmp_decide at tt returned 12 wrong decisions of 24 at 1 mV, with q stuck high.
An interdigitated order (inp inn | inp inn) is its own mirror image, but it needs dp and dn, and inp and inn, to cross at the axis, and the crossing left dp 0.06 fF above dn (3.97 against 3.91 fF).
In a scratch offset testbench (a staircase of 0.25 mV steps at tt, not kept), averaging the dp and dn capacitors of a copy of that netlist moved the offset by 0.9 mV.
The pair is now mirrored, inp on the left and inn on the right, each a two-finger cell with its drain in the middle, and dp and dn, and inp and inn, are wired as mirror images.
Magic now extracts 2.526 fF on both dp and dn and 1.982 fF on both inp and inn.
