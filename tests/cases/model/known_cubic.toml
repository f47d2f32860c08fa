# A memoryless cubic u = v (1 + a3 v^2) behind a voltage gain into 100 ohm, fed by two tones
# 50 MHz apart about 6.5 GHz whose source amplitude reaches the cubic unchanged.
# Its IIP3 is where 3/4 |a3| A^3 = A: A^2 = 4 / (3 |a3|), in dBm available from 50 ohm.
a3 = -100.0
gain = 8.0
levels_dbm = [-70.0, -65.0, -60.0, -55.0, -50.0, -45.0, -40.0, -35.0, -30.0, -25.0, -20.0]
