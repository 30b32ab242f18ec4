# Logic: host clock tolerance of the bit recovery

At 1.8 MHz, 10% below the nominal clock, the calibration still ends 132 cycles after the release of rst_n, but every word of the logic bench's streams is lost. The recovery counts eight clocks a bit and takes its timing only from 0-to-1 changes, so over a free run of n bits a clock of period T moves the strobe by n (8 T - 4 us), and a word can hold a free run of 16 bits. At 2 MHz the vote of phases 4 to 6 already samples 2.8 to 4.3 us into the bit at 20 mV, so a slow clock soon moves it into the next bit.

The model could not show this, because its decisions were taken at a fixed 500 ns clock. The model's decisions and the logic testbench now take any clock period, and the clock-range sweep finds 1.990 to 2.055 MHz at every corner for the random words and the words of long free runs (model, run X7 of the Frowake verification record, section 9), 1.975 to 2.105 MHz for the random words alone. The RTL is unchanged, so the range is stated in the datasheet as a requirement on the host's clock. A wider range would need the vote placed earlier in the bit, which the stretch of a 300 mV 1 limits.
