# Co-simulated decoder moved two stages on one clock edge

The first eight-code transient through the two-stage decoder read 45.7 degrees of phase
error: every code reached the enables one clock early, as if both register stages had
taken it on the same edge.

Cause: the input bridges in `benches/include/ctrl_cosim.spice` had an unknown band between
0.3 and 0.7 of the supply, so each clock edge passed through x. Icarus treats 0 to x and
then x to 1 as two rising edges, so one analog edge clocked the decoder twice. The old
one-stage decoder showed nothing, because a second capture of the same code changes no
output.

Fix: the input bridges switch at one threshold, half the supply, so no input passes
through an unknown level. The transient at tt then read 1.09 degrees (commit f036714,
`signoff sim signoff/ammvec.toml tran --corner tt`).
