# Coupling between the gate lines of the drawn core

The first drawing ran the four gate lines (i_p, i_n, q_p, q_n) side by side under
each row, 0.2 um apart. Extraction gave 24 fF from i_p to i_n, 23 fF from i_n to q_p
and 24 fF from q_p to q_n, so about a third of each gate line's wiring coupled it to a
line of the other side or of the other channel.

Cause: long parallel m2 lines at minimum spacing, with no ground between them.

Fix: each gate line now runs between two grounded m2 shields 0.6 um away, the shields
tied to a substrate tap under every unit, and the four vertical joins at the left of
the array stand between grounded m3 verticals. The largest coupling between two gate
nets is now 3.4 fF (q_p to q_n). Each gate net carries 54 to 68 fF of wiring, most of
it to the shields; the lines farther from the rows are the longer ones, so the Q nets
carry about 9 fF more than the I nets, and the quadrature network must be re-centred
for the extracted loads.
