# Quadrature network re-centred for the real amplifier load

The network was first centred by hand calculation for 150 fF on each gate plus the Q
bank at mid code. The amplifier came out at 95 fF per gate (with Miller, at 2.4 GHz),
and the first trim run at tt showed +2.3 degrees of quadrature error and -0.86 dB of
I/Q imbalance at mid codes, so the trim spent a code and two gain steps on the
network's own offset.

Cause: the lighter load and the Q bank's switch resistance left Q both late and weak.
The inductor loss (Q = 10) sits in the Q arm's series path, so Q is the lossier arm.

Fix: a 10 ohm series resistor in each I line (three wide res_high_po segments,
because the head resistance alone is 17 ohm at w = 20 um) levels I and Q, and the Q
shunt capacitor and series inductor were re-centred in three `qaf_trim` runs at tt.
The result at tt is 0.3 degrees of quadrature error and -0.03 dB of imbalance at mid
code, with the null at code 4. The bank was then enlarged to 58, 116 and 232 fF so
that the fast cold corner nulls at code 1 rather than at the end code.
