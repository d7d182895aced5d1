# Metal 3 area at the driver supply stacks

Both decks reported met3.6 (m3 area 0.24 um²) at the two ends of the driver column in
the first drawing of the DAC.

Cause: each end of the drivers' supply rails rises from m1 to the m4 supply rail through
a stack of via1, via2 and via3. The only m3 in such a stack is the landing of via2, 0.34 um
square, which is 0.12 um².

Fix: a 0.5 um square of m3 at both stacks.
