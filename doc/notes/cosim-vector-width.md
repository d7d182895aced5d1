# Co-simulated decoder hung with a 33-bit output vector

With all 24 enables and 9 trim bits in one output vector of the co-simulation wrapper,
ngspice stalled at t = 0 at full CPU.

Cause: ngspice's Icarus interface stores each port's value in one 32-bit word, so a
port wider than 32 bits is not served. This was read in the interface source and not
reduced to a separate test.

Fix: the wrapper has one input vector (17 bits) and two output vectors, the 24
enables and the 9 trim bits. Icarus keeps the declared port order, so the pin list in
`benches/include/ctrl_cosim.spice` is the same as one 33-bit vector would give. This
wrapper is only checked under Icarus.
