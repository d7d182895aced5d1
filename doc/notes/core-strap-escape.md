# Strap escapes under the sum buses

Moving the sum buses to m4 made each cascode gate and tail strap step from its m3 track
to an m2 escape between the sum columns and back. Both decks then reported m3 spacing
(m3.2, 0.3 um) at the steps: 0.26 um between the tail and straight-gate steps inside each
unit, and 0.26 um between a step of one row and the end of a strap from the other row
at the edge of the middle tracks.

Cause: the escape of the tail strap was first put midway between its two sum columns,
which brings its step within 0.26 um of the next strap, and the band for the return step
was only 0.9 um tall.

Fix: the tail escape moved to 1.6 um from the unit centre, 0.44 um from one sum column and
0.52 um from the other, which still leaves the m2 spacing to both, and the band grew to
1.3 um.
