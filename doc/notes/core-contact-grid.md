# Contact arrays off the manufacturing grid

After the combiner was added, both decks reported licon and mcon spacing and size errors
(licon.2, ct.1_b, ct.2, mcon.2) along the substrate tap strips.

Cause: a contact array centred on a long strip started at a point off the 5 nm grid.
Each cut's two edges were then snapped separately, which made some cuts 0.175 um long
and left others 0.165 um apart.

Fix: every array's first cut is snapped to the grid before the others are stepped from
it, in the diffusion columns, the taps and the resistor heads.
