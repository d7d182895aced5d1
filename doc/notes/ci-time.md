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

What was changed then, none of which moves a figure:

- A part that trims to mid codes has one state set, so the verify run measures each state
  once (44 of the 53 trim runs in CI trim to mid codes).
- The three configurations run side by side, so the two short ones fill cores that the
  main one leaves idle.
- The model bench runs its block runs at the row's point beside the solve and its
  transistor check, which do not need them.

That gave 1832 s on commit 4ed1916 and 1866 s on commit c3f7dd7, still over the aim.

## Modes and views

The 6-bit mode, mute and the unmute transient add work to CI, so these were cut with them:

- The DAC step row reads its own bench, `dac_step`, which simulates only the ten states
  that give the cells' gains at 2.4 GHz (about 8 s a corner). Its planted fault, which
  reran the whole model bench at four corners (about 290 s of wall time at the end of the
  run), now reruns that bench. The figure is the one that the model bench printed
  (0.060 LSB at tt both ways).
- The trim bench measures the 32 mid-code states only on mismatch samples, where the row
  before trim reads them, and the 32 odd states of the 6-bit mode only on the nominal part,
  where the 6-bit rows read them. A nominal run that trims away from mid codes measures 64
  states instead of 96.
- The eight-code transient solves its operating point with the enables in its first code
  and the trims held, and measures from clock edge 4 instead of 8, so it simulates 37.7 ns
  instead of 49.7 ns. At ss_hot its worst phase error moved from 1.37 to 1.39 degrees. Two
  windows of odd 6-bit indices then added 6 ns back.
- Mute isolation is measured in the return-loss deck's loop, as one more state.
- The unmute transient simulates about 77 ns through the decoder, one and a half times the
  old eight-code transient, about 210 CPU seconds a corner on an idle machine. Its rows come
  after the specification's in the run's queue, so it was first kept outside CI. The first
  whole run with every other change took 1125 s (clean clone of commit 5e087bf, empty HOME,
  8 cores), which left room for it, so it runs in CI.

The whole run with the unmute bench and the transient's 6-bit windows (clean clone of
commit b6d8309, empty HOME, 8 cores, nothing else running) passed in 1143 s, and the run
before the 6-bit windows (commit 5c13c94) in 1132 s. Most of the saving against 1866 s is
the DAC step row: the model bench used to run at every corner for it and four more times
for its fault, and it now runs at tt alone for the model's row.

Each configuration's share in the run of commit b6d8309:

| Configuration | Rows | Planted faults | Other checks |
|---|---|---|---|
| signoff/ammvec.toml | 1062 s | 32 s | |
| signoff/ammvec_core.toml | 22 s | 11 s | DRC 22 s, LVS 9 s, extraction 8 s |
| signoff/ammvec_schematic.toml | 73 s | 10 s | |

The two short configurations run beside the main one, and the rest of the 1143 s is the
build, the table checks, pytest and the layout.

What was tried and not kept: each trim state costs one operating point, about 80 Newton
iterations of dynamic gmin stepping, because direct Newton never converges on this
circuit. On a copy with the network and the core replaced by resistors, direct Newton
failed with the DACs' gain-trim inverters in place and converged in about 11 iterations
an operating point without them, but a nodeset on their outputs did not rescue the whole
circuit, and gminfactor 100 or 1000, source stepping and
KLU were each slower than the present options. So the trim's cost per state is unchanged
and the cut is in the states measured.

## Every block extracted

With the network, the DACs and the bias drawn and simulated from their extractions, the
first whole run (clean clone of commit 5676142, empty HOME, 8 cores, nothing else running)
passed every configuration but took 2093 s. The main configuration's rows took 1984 s
against 1062 s, and its planted faults 69 s.

Cause: Magic extracts every drawn finger as a transistor, and the DAC was drawn in 3 um
fingers, so each extracted DAC held 331 transistors and the two of them more than the
core's 614. The simulated circuit went from about 770 transistors to about 1310, and each
trim run from about 2 to about 3.5 minutes under CI's load.

Fix: the DAC's tail units and the fixed part of its reference are drawn in 9 um fingers
(the note on the DAC's finger width), which leaves 157 transistors a DAC. Five trim runs
at tt side by side then took 129 s (`signoff sim signoff/ammvec.toml trim --corner tt
--samples 0 -j 5` on commit 4dfe632, idle machine).

The whole run with the redrawn DAC (clean clone of commit e4e0389, empty HOME, 8 cores,
nothing else running) passed in 1487 s:

| Configuration | Rows | Planted faults | Other checks |
|---|---|---|---|
| signoff/ammvec.toml | 1399 s | 43 s | |
| signoff/ammvec_core.toml | 35 s | 9 s | DRC 24 s, LVS 13 s, extraction 12 s |
| signoff/qaf.toml | 19 s | | DRC 22 s, LVS 4 s, extraction 3 s |
| signoff/dac.toml | 15 s | 15 s | DRC 20 s, LVS 6 s, extraction 6 s |
| signoff/bias.toml | 10 s | | DRC 19 s, LVS 2 s, extraction 2 s |
| signoff/ammvec_schematic.toml | 61 s | 11 s | |

Two later whole runs of the same circuit (commits aaef9f1 and 43ef8e7, documents only and an
unused module removed) gave every figure equal to this one and took 1541 s and 1061 s (main
rows 983 s in the second), with nothing else started on the machine, so the wall time
varies by about a third between runs.
