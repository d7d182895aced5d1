# CI wall time over the 30 minute aim

The first whole CI run after the accuracy work (`.ci/run` on a clean clone of commit
3ba3908, empty HOME, 8 cores, nothing else running) passed in 2378 s, against 1409 to
1505 s before it. The main configuration's rows took 1875 s, its planted faults 308 s,
and the drawn core's and the schematic's configurations ran after it.

Cause: every trim run measures 14 more cardinal states (the I states at every qtrim),
and each state of the new circuit costs about a third more than before, from the drawn
coupling capacitors and varactors. The 53 trim runs took 9190 of the 13270 CPU seconds
of the main configuration's rows. The four model runs of the DAC step row and of its
planted fault also sit at the end of the run, where only a few cores are busy.

What was changed, none of which moves a figure:

- A part that trims to mid codes has one state set, so the verify run measures each state
  once (44 of the 53 trim runs in CI trim to mid codes).
- The three configurations run side by side, so the two short ones fill cores that the
  main one leaves idle.
- The model bench runs its block runs at the row's point beside the solve and its
  transistor check, which do not need them.

On commit 4ed1916 the main configuration's rows took 1594 s. The whole run is given in the
README, and it is still over the aim. The rest of the trim run's time is its solve
(60 states at 1.8 V and 27 C, repeated at each of a corner's four points, because benches
share no results) and its verify at the row's point, and neither was cut further.
