# rx benches: carrier at half its frequency

The first rx20 run at tt measured 10.7 mV at Qd's base against the 20 mV intended, and no bit was received.
The carrier source used 2π·10^8 rad/s, a 100 MHz carrier, where the antenna match gives about half its gain at 200 MHz.
The source now runs at 200 MHz. A short transient of the detector alone with the bench's source and match then gave 20.0 mV at vpeak = 8.16 mV and 298.8 mV at vpeak = 122 mV (tt, schematic), which the rx benches use.
