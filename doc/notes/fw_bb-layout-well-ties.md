# fw_bb layout: DAC rows too far from a well tie

The first layout tied the PMOS well only at its ring, which left the inner rows of the DAC array up to 33 um from an nSD tie.
The kit's deck reported 96 LU.a errors (P+ active in the well more than 20 um from a tie), the first of them on the lowest DAC row, 25 um above the ring.
Four ntap strips now cross the array in the bus channels, 5.75 um and 17.25 um above and below its centre, so that the well ties stay symmetric about the matched fingers.
Every finger is now within 13.3 um of a tie, and the deck reports no error.
