# The kit's mult parameter does not scale MIM or poly values

The first network deck built its 6 pF input coupling as one MIM with `mult=4` and each
100 ohm shunt as one res_high_po with `mult=2`. The loaded network then showed 27 degrees
of quadrature error and 4 dB of I/Q imbalance at tt with ideal 150 fF loads.

Cause: in the SKY130 ngspice models `mult` only enters the mismatch terms and the
parasitic capacitors. The capacitance and the resistance themselves are not scaled, so
the coupling capacitor was 1.5 pF and the shunt resistors 200 ohm.

Fix: one larger MIM for each coupling capacitor, and two res_high_po instances in
parallel for each 100 ohm. The same rule holds for every cell of the project: parallel
copies are separate instances.
