# Heavy MSB in the offset search

With the trim MSB 30 % heavy (41.6 codes instead of 32), 96 of the 737 swept offsets end with a residual above 0.5 code. All of them lie between 32.1 and 41.6 codes, and the worst residual is 10.1 codes. The binary search can only reach effective trims of 31 codes or less and 41.6 codes or more, so an MSB heavier than the lower bits plus one code leaves a gap as wide as its excess. A light MSB only makes the codes overlap, and sweeps at 90 % and 97 % weight stay within 0.5 code while 103 % already misses 9 offsets. The logic cannot close the gap, so the case stays in the bench as an expected miss, and tolerating such an MSB needs a lighter nominal cell or a redundant search step in the DAC.
