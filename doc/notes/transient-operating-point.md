# Transients started from an operating point with every enable low

The transients through the decoder in d_cosim spent their first 18 ns letting the circuit
settle, and the unmute transient's output common mode was still 62 mV off its settled
level 28 ns into the run at ss_hot.

Cause: ngspice solves the operating point before the digital side has run, so the
decoder's outputs, and with them every cell enable, sit low at time zero. The sum nodes
and the coupling MIMs then start from a state that no code gives, and recover with the
follower gates' time constant (about 10 ns, longer at ss_hot).

Fix: the operating point holds the enables and the trim lines at the levels that the
decoder gives them after its first edges (`.ic` on those nodes, `function.held_levels`),
and reset and the trim load come before the first clock edge. The eight-code transient
then measures from edge 4 instead of 8. At ss_hot its worst phase error moved from 1.37
to 1.39 degrees and its largest common-mode step from 182 to 179 mV, and it simulates
37.7 ns instead of 49.7 ns (`signoff sim signoff/ammvec.toml tran --corner ss_hot`, before
and after commit d1c86d2).
