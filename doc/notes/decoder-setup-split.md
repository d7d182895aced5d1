# Decoder missed setup with the whole table after its input register

The 6-bit mode was planned with the mode selecting the 6-bit index ahead of an input
register and the whole 64-entry table, with mute, after it. Routed through the stock flow
with the 5 % derate, that decoder missed setup at the slow corner by 0.48 ns (0.34 ns at
40 % utilisation).

Cause: at the slow corner the input register's clock-to-output delay is about 1.07 ns,
no shorter than the 1.0 ns input budget that the register replaced, so the table after it
had no more time than before, and the 64-entry table is deeper than the 32-entry one.
A second copy of the index register gave -0.65 ns, because synthesis merged the copies,
and the whole table ahead of the register gave -0.23 ns.

Fix: the table is split across the two stages. The first stage selects the index, looks
up the magnitudes of its place in the first quadrant and registers them with the quadrant
and mute. The second turns the magnitudes into the quadrant, signs them, applies mute and
registers the enables. With the floorplan at 40 % utilisation the routed decoder has
0.10 ns of setup slack and 0.23 ns of hold slack (`make flow`, commit f036714). Each
arrangement was taken through the whole flow.
