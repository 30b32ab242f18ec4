# fw_bias layout: resistor pads and the bipolar ring

The first via pads on the rppd terminals sat 0.5 um beyond the terminal, so their Metal1 left a 0.135 um notch against the 0.96 um terminal pad (M1.b, 48 errors).
The R1 and R2 jumper levels and the external lines of the resistor array are now 0.2 um further out.
The right side of the substrate ring around the npn13G2 array was 0.15 um from the pSD of the outer units (pSD.b, 6 errors).
The ring now clears every unit by 0.65 um on both sides.
