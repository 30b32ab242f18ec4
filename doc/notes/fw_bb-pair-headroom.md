# fw_bb: input pair out of saturation at the fast corner

The first cut tied the bulk of the input pair to its common source, and at the fast corner the gain fell to 3.1 instead of about 8.5.
With the body effect removed the pair needed only 0.22 V of source-gate voltage at 5 uA, so the common source sat 60 mV above the 0.39 V output common mode and both devices ran in the triode region.
The bulk of the pair now goes to vdd, which raises the source-gate voltage to about 0.34 V at fast and 0.44 V at slow.
In scratch block runs (not kept), the pair keeps at least 0.18 V of drain headroom at every corner, the gain is 8.1 to 9.1, and the bias source still has 0.47 V at slow.
