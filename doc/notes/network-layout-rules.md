# Rule failures in the first drawing of the network

The drawn network (layout/qaf.py) draws its n half above the axis and mirrors it for the
p half. The coupling capacitors stand at the left edge beside the inductor and input
ports, the 24-segment Q line resistor lies in three rows next to the axis, and the I
series capacitor and I shunt lie below it. The Q shunt, the fixed capacitor and the three
trim units straddle the axis to the right, each switch with its channel across the axis
so that t_p and t_n mirror each other. Both outputs leave on m4 at the same x for the
right edge. Its first DRC run failed on four rules, and LVS matched at once.

| Check | Failure | Cause | Fix |
|---|---|---|---|
| KLayout and Magic DRC | via3.1_a and the MiM contact width, on the 32 cuts of ct1 | the 7.465 um capacitor's cut array started off the 5 nm grid, so each cut's edges were snapped apart to 0.195 um | `mim()` snaps its first cut to the grid, which leaves the core's GDS unchanged |
| Magic and KLayout DRC | met2.2, 0.11 um of m2 at each trim unit | the via2 pad on the capacitor's tab stood out of the 0.3 um t node strap and faced the strap from the channel bias resistor | the strap is 0.37 um wide, as wide as the pad |
| Magic DRC | LU.2 on all three switches | the nearest p tap was the strip under the channel bias resistors' far heads, 27 um away | a substrate tap at the left end of each switch, its psdm abutting the switch's nsdm |
| Magic DRC | met1.3a at the Q shunt's centre | the m1 joining the rq_c heads across the axis was shorter than the heads, which left notches in a wide m1 shape | the join covers both heads' whole m1 |

ct1 is drawn at 7.465 um, because 7.466 um is off the grid. LVS accepts it, since sizes
must agree within 1%.
