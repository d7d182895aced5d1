# Coupling capacitors and varactors in the drawn core

Each half of the output cell now holds, beside its follower and sink, a 30 x 30 um MIM
beyond the substrate join, its 0.69 um gate bias resistor beyond that, and the 2 x 2 um
varactor under the sink. The top plate (m4, via3 on the capm) sits on the sum route, an
m4 strip at 5 um from the axis that leaves the sum collector and runs over the loads. The
bottom plate (m3) takes the follower gate bar through an m2 strip along the bottom edge
of the sink and a tab on its left side. Three things failed on the way, each once.

| Check | Failure | Cause | Fix |
|---|---|---|---|
| LVS | sum_p and sum_n each lacked 30 cascode drains | the sum collectors were cut back to the load rows and lost the via3 to the near sum bus of each row, at 14.4 um | the collectors run out to the channel buses again |
| KLayout DRC | rpm.1a, min. rpm width 1.27 um | the rpm box drawn 0.2 um around a 0.69 um resistor is 1.09 um wide | the rpm box is 1.28 um wide |
| Magic and KLayout DRC | m3.6, min. m3 area 0.24 um² | the via2 and via3 pads at the varactor gate and at the resistor's supply head add up to less | a 0.5 x 0.6 um m3 pad at each stack |

Magic wants unrelated m3 at least 1.34 um from a capm (capm.11), so the capacitor starts
1.4 um beyond the substrate join and the two halves' capacitors are 2 um apart, which
leaves 1.86 um between one capm and the other bottom plate. The capm has nothing under it
on li, m1, poly or diffusion, because KLayout refuses a capm that straddles them
(capm.10).

Magic extracts about 77 fF between each sum route and the bottom plate, beside the MIM
device itself (`signoff extract signoff/ammvec_core.toml ammvec_core`, commit e1d96e5),
where the m4 route and top plate lie over the m3 plate. It adds to the coupling and does
no harm. Each follower gate carries about 33 fF of wiring, 24 fF of it to the substrate,
most from the bottom plate. That capacitance costs twice: it divides the signal with the
coupling capacitor, and because the coupling capacitor is large, almost all of it also
loads the sum node.
