# Headroom at the slow cold corner

Operating points of the amplifier chain at ss, 1.62 V, -40 C in the 45 degree state
(first-cut sizes) showed two shortfalls against the plan.

1. The input pair keeps 0.14 V above its saturation voltage, not about 0.3 V. The
   cascode keeps 0.46 V. Cause: at twice the input current density and with body
   effect the cascode's gate-source voltage reaches about 1.06 V, so its source sits
   at 0.56 V rather than 0.7 V. Fix: the cascodes were widened to 1.3 times the input
   density, the tail sinks widened and the input pair widened, for the same cause at
   ss_hot (see the note on the gain trim and noise figure at ss_hot).
2. With both gain trims at code 7 the sum node falls to 0.95 V and the follower sinks
   leave saturation. The trim solver no longer raises both trims together (see the
   note on the gain split), which removes this case from normal use.

Status: the headroom bench (project row `headroom`) now prints these margins at every
corner, in code 4 over every supported gain-trim pair. At ss_cold, with the input
devices at w = 12 um and nf = 4, the smallest margins are 229 mV for the input pairs,
383 mV for the cascodes that are on, 122 mV for the tail sinks and 92 mV for the
follower sinks (gain trims 7/2). The tightest corner is now ss_hot, where the follower
sinks keep 15 mV, and that row stands in the pending list.
