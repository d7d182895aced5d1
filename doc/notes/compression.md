# Output compression

The stretch row output_p1db asks for an output 1 dB compression point above -10 dBm at
tt in codes 0 and 4. The p1db bench reads -11.17 dBm at code 0 and -11.15 dBm at code 4
on the extracted core (`signoff sim signoff/ammvec.toml p1db --corner tt`), and
-10.69 dBm at both codes on the schematic core (the same with `--schematic`). This note
finds the stage that compresses first and records the attempts to move it.

## Where the chain compresses

`benches/compression.spice` drives the chain as the p1db bench does, in steps of about
1 dB, and takes the 2.4 GHz fundamental of the differential gate voltage (I and Q), the
sum nodes and the output. Each stage's gain is its output over its input: the network
from the source EMF to the gates, the amplifiers from the gates to the sum nodes and the
followers from the sum nodes to the output. In code 4 both channels are driven, so the
amplifiers' input is taken as the rms of the I and Q gate voltages. The bench prints the
drive at which each stage has fallen 1 dB, the stage's own input there (peak differential)
and each stage's drop at the drive where the whole chain has fallen 1 dB. It runs outside
CI through its own configuration, on the extracted core by default:

    signoff sim benches/compression.toml compression --corner tt -j 1 --out RUN
    signoff sim benches/compression.toml compression --corner tt --schematic -j 1 --out RUN

Extracted core, tt, trims at mid code:

| Stage | Small-signal gain, code 0 | Own 1 dB point, code 0 | Drop at the chain's 1 dB, code 0 | Small-signal gain, code 4 | Own 1 dB point, code 4 | Drop at the chain's 1 dB, code 4 |
|---|---|---|---|---|---|---|
| network | -5.68 dB | none up to +1 dBm | 0.00 dB | -5.46 dB | none up to +1 dBm | 0.00 dB |
| amplifiers | 7.63 dB | 123 mV at the gates (-11.6 dBm drive) | 0.80 dB | 7.61 dB | 131 mV (-11.3 dBm) | 0.73 dB |
| followers | -5.51 dB | 463 mV at the sum nodes (-2.2 dBm) | 0.22 dB | -5.57 dB | 416 mV (-5.9 dBm) | 0.28 dB |
| chain | 2.47 dB | -12.6 dBm drive | 1 dB | 2.60 dB | -12.7 dBm | 1 dB |

The bench's own op1db is -11.13 dBm (code 0) and -11.12 dBm (code 4). It is 0.04 dB above
the p1db bench because its drive steps are finer where the gain falls. The schematic core
gives the same picture with 1.8 dB more amplifier gain (no sum-node wiring): the
amplifiers take 0.74 and 0.71 dB of the chain's 1 dB at codes 0 and 4 (own 1 dB point at
117 and 125 mV on the gates), the followers 0.28 and 0.31 dB, and op1db is -10.47 and
-10.56 dBm.

The input pairs compress first. Their own 1 dB point of 117 to 131 mV peak differential
is roughly what a square-law pair gives at an overdrive of 110 to 130 mV, as expected at
gm/Id near 15. The network stays linear, and the followers add a quarter of the drop. Because the
amplifiers set the limit at their input, the output compression point is the gate level
at compression times the gain that follows the gates:

    op1db ~ v_gate,1dB x A_amplifiers x A_followers

The network's voltage gain to the gates does not enter. A network with less gain moves
the input compression point up and the gain down by the same amount, and a network with
more gain does the opposite, so we need no change in qaf for this row. The followers lose
5.5 to 5.8 dB into the 100 ohm load. That loss is the largest single term after the
gates, and it is where the attempts below found most of the margin.

The DC margins do not explain the compression at tt. At the largest drive (+1 dBm) the
outputs' lowest point falls from 0.52 to 0.44 V (code 4, extracted), while the follower
sinks keep 334 mV of margin at code 4 over every trim pair (`signoff sim
signoff/ammvec_schematic.toml headroom --corner tt`). On the extracted core the tail nodes
rise by 30 to 40 mV and the sum nodes' common mode moves by less than 15 mV.

## Attempts

Every attempt changes the combiner or the bias. The combiner and its layout are being
reworked separately, so each combiner attempt was first run on the schematic core (a copy
of spice/combiner.spice, `--schematic`). To estimate the extracted core, the extracted
netlist of the base run was then edited in the same way by a one-off script, not kept in
the project: follower gates moved to a new node, the coupling MIMs and gate resistors
added, sink fingers widened, load resistors lengthened, or the followers' body moved to
their source. Those figures keep the drawn wiring of the present core but have no layout
of the new parts (no deep n-well junctions, no MIM wiring), and are marked "extracted,
edited" below.

The AC coupling is the one proposed for the state-dependent phase: a MIM of 30 x 30 um
(about 1.8 pF) from each sum node to its follower gate, and a res_high_po of w = 0.69,
l = 40 (about 20 kohm) from the gate to VDD. The outputs then sit near 0.9 V in every
state, so the sinks no longer limit the sum-node common mode.

The op1db figures come from the p1db bench at tt, the noise figure from `signoff sim
signoff/ammvec.toml noise --corner ss_hot`, the supply current from the idd bench at tt
and the headroom from `signoff sim signoff/ammvec_schematic.toml headroom --corner
ss_hot`, which runs on the schematic core only. Edited netlists were run with ngspice on
the decks of the base runs.

| Attempt | Change | op1db, code 0 / code 4 | NF code 4, ss_hot | Supply current, tt | Smallest headroom margin, ss_hot | Kept |
|---|---|---|---|---|---|---|
| none | as built | -10.69 / -10.69 dBm (schematic), -11.17 / -11.15 dBm (extracted) | 13.26 dB (schematic), 13.22 dB (extracted) | 11.52 mA (extracted) | 60.0 mV, follower sinks | |
| 1 | AC-coupled followers, sinks at 2 mA | -10.86 / -10.69 dBm (schematic) | not run | not run | not run | no |
| 2 | AC-coupled followers, sinks at 3 mA (w = 360) | -9.08 / -9.00 dBm (schematic), -9.93 / -9.62 dBm (extracted, edited) | 13.25 dB (schematic), 13.17 dB (extracted, edited) | 13.81 mA (schematic) | 101.4 mV, input pairs | no |
| 3 | as 2, loads at 300 ohm (l = 9.2) | -8.49 / -8.54 dBm (schematic), -9.55 / -9.33 dBm (extracted, edited) | 13.19 dB (schematic), 13.12 dB (extracted, edited) | 13.81 mA (schematic), 13.74 mA (extracted, edited) | 91.9 mV, input pairs | recommended with AC coupling |
| 4 | sinks at 3 mA from the bias (reference diode w = 8, its 50 uA mirror w = 4.27), followers as built | -9.99 / -9.75 dBm (extracted) | not run | not run | 18.6 mV, follower sinks | no, misses the headroom row |
| 5 | followers' body tied to their source, sinks at 3 mA (w = 360), DC-coupled | -8.08 / -8.11 dBm (schematic), -8.99 / -8.84 dBm (extracted, edited) | 13.20 dB (schematic), 13.11 dB (extracted, edited) | 13.57 mA (schematic), 13.51 mA (extracted, edited) | 64.9 mV, follower sinks | recommended without AC coupling |
| 6 | as 5, sinks at 2.4 mA (w = 288) | -9.90 / -9.83 dBm (extracted, edited) | 13.18 dB (extracted, edited) | not run | 83.7 mV, follower sinks | no, too close to the row |

Attempt 4 is the only one that runs on the drawn core unchanged, because the bias is
still a schematic block. It shows that the follower current alone brings the row to its
limit, but at ss_hot the outputs then sit too low for the sinks (18.6 mV against 50 mV).

The AC-coupled combiner now being drawn (loads at 280 ohm, sinks at 2.4 mA, a varactor
on each sum node, the gates held at VDD through about 5 kohm) reads -9.88 / -9.82 dBm on
the schematic and -10.73 / -10.42 dBm extracted, edited, with an NF of 13.22 dB at ss_hot
(extracted, edited, with the gate resistors at 20 kohm as in attempt 1). Variants of it,
extracted and edited:

| Variant of that combiner | op1db, code 0 / code 4 | NF code 4, ss_hot |
|---|---|---|
| loads at 300 ohm | -10.60 / -10.32 dBm | 13.20 dB |
| sinks at 3 mA | -9.98 / -9.60 dBm | 13.15 dB |
| followers' body tied to their source | -10.26 / -10.02 dBm | 13.28 dB |

Attempt 1 alone costs 0.17 dB, because the coupling MIM divides the signal against the
followers' input capacitance. What pays is the follower current and the follower's own
gain. A follower driving 50 ohm per side at 2 mA swings its current by about 45 % at the
compression point, so its gm, and with it the followers' gain, moves over the cycle. At
3 mA with AC coupling the followers no longer reach their own 1 dB point within the sweep,
their drop at the chain's 1 dB point falls from 0.28 to 0.14 dB and their small-signal
gain rises by 0.3 dB (`benches/compression.toml` on attempt 3, schematic). The higher
loads then add 0.85 dB to the amplifiers' gain.

Tying the followers' body to their source takes the body effect out of their gain and
lowers their gate-source voltage, so the outputs rise and the sinks can take 3 mA without
AC coupling. On the schematic (`benches/compression.toml` on attempt 5) the followers'
small-signal gain rises from -5.83 to -4.53 dB at code 0, their drop at the chain's 1 dB
point falls from 0.28 to 0.18 dB, and the amplifiers still take 0.84 dB of it. In the
layout this needs the followers in an isolated p-well over deep n-well, which adds the
p-well junction to the outputs and the deep n-well junction to VDD. Neither is in the
edited netlist, and whether signoff's extraction and LVS accept the second body net was
not checked. It also leaves the output common mode moving with the
state (159 mV spread at ss_hot against 140 mV, headroom bench), which the AC coupling is
meant to remove.

Every attempt that meets the row costs supply current: attempts 3 and 5 draw 2.0 to
2.2 mA more, which leaves 0.26 to 0.5 mA under the 14 mA limit. They also raise the gain,
which the gain trim absorbs but the core's own gain row (core_gain_i, at most 4.7 dB on
the extracted core with 0.25 dB of room at ff_cold) will not, so that window must be
reconsidered with the combiner. The noise figure improves slightly in each, because the
gain after the input pairs is higher. The trim bench at tt on the schematic core
(`signoff sim signoff/ammvec.toml trim --corner tt --schematic --samples 0`) shows no
phase cost:

| Schematic core, tt | Mean gain | Worst rms phase after trim | Mixing states' mean offset |
|---|---|---|---|
| as built | 3.81 dB | 4.75 deg | -0.55 deg |
| attempt 3 | 4.94 dB | 4.69 deg | -0.44 deg |
| attempt 5 | 5.64 dB | 4.75 deg | -0.54 deg |

The rms phase is high in all three because the network is centred for the extracted core,
so these figures compare the attempts and say nothing about the row.

The follower sinks draw about a third of the supply current, so the follower current is
the expensive lever. The input pairs could be given more range by a lower gm/Id or by
degeneration, but each costs noise figure at ss_hot, which has 0.28 dB of room, so those
were not tried.

## Result

The combiner that went into the product is the one with the AC-coupled followers, loads
at 280 ohm and sinks at 2.4 mA (see the note on the state-dependent phase). On its drawn
core the p1db bench reads -11.28 dBm at code 0 and -10.92 dBm at code 4 (`signoff sim
signoff/ammvec.toml p1db --corner tt`, commit a3279cc), so the row is still missed.

The first of the two changes above was then drawn and extracted in full on top of that
combiner, as a last attempt: sinks at 3 mA (w = 360, 45 fingers) and loads at 300 ohm
(l = 9.2 um), with the layout script's constants changed to match and the core
re-extracted. On the real extraction it reads -10.45 dBm at code 0 and -10.14 dBm at
code 4, with 13.58 mA in the highest-current state at tt and an NF of 12.73 dB at
ss_hot (`signoff sim signoff/ammvec.toml p1db idd --corner tt` and `noise --corner
ss_hot`, on commit 4084269 with those two edits, in a scratch copy). The edited netlist
had read 0.9 dB better than the drawn core does, because it missed the wiring and
junctions of the new parts.

So the row is missed after three recorded attempts that stay within the supply-current
limit and the noise target (attempts 2, 3 and this last one), and the best drawn figure
is -10.45 dBm for 1.1 mA more supply current, leaving 0.42 mA under the 14 mA row. We
did not keep it. A 1 dB compression point that still misses the stretch row is not worth
most of the binding supply row's margin. The body-tied followers (attempt 5) would need a
deep n-well and a second body net in the drawn core, which was not drawn or checked.
