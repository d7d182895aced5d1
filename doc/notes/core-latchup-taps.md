# Substrate taps of the drawn core

Magic's full rules reported LU.2 (n diffusion within 15 um of a p tap) on every cascode
finger once the shielded gate lines had pushed the outer tap strip to 17 um from the
cascodes, and on the output sinks, whose nearest tap was 17 um away.

Cause: the only taps were the strips along the outer edges of the core.

Fix: a tap strip under the gate bars of every unit, tied through an m1 pad to the first
gate line shield, and a tap strip over each follower and sink, tied to the substrate join
at the right. The unit strips run to the unit edges in li, because strips that stopped
0.04 um short left 0.08 um between the li of neighbouring units (li.3).
