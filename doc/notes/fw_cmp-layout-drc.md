# fw_cmp layout: DRC errors met while drawing

A reset strap and a pair drain strap landed on the dn track 0.4 um apart, and their Via2 cuts were 0.21 um apart (V2.b, 1 error, 0.22 um needed).
The two straps now meet on that track in one merged via, in which Magic places the cuts on its own grid.
The tail was generated with its gate contacts at the bottom but placed as if they were at the top, so the gate bar met the drain via (M1.a, 4 errors, and M1.b, 3 errors).
It is now generated with topc 1.
A 0.3 um jog between 0.44 um via pads on tracks 0.8 um apart left a 0.03 um notch at each crossing (M2.b and M4.b, 2 errors each), so the crossing tracks are now 1.2 um apart.
The two q_b (q) pads of each latch were 0.07 um apart (M2.b and M3.b), and they are now joined on both metals.
