# Mute and the recovery after unmute

In mute the decoder steers the cells so that no signal reaches the sum nodes, while every
input pair keeps its current, so the supply current and the network's load stay as they
are. At commit 35ed831 every cell bleeds in mute, so every unit leaves the loads and the
sum nodes rise by up to 0.44 V from a 45 degree state. The follower gates are AC-coupled
from the sum nodes (30 x 30 um MIM, about 5 kohm to VDD, about 10 ns), so after a mute
longer than that time constant the unmute drops the output common mode by 0.25 to 0.4 V,
and the first windows after it come out low in gain.

## The unmute bench

The unmute bench (`python/ammvec/unmute.py`, in signoff/ammvec.toml at every corner) solves
the trim as the transient bench does,
then holds code 4, mutes for 30 ns and holds code 4 for 30 ns more, through the decoder in
d_cosim. It fits each 3 ns window's phase and gain over the window's last 1.25 ns and
prints these figures:

| Figure | What it is | Target |
|---|---|---|
| phase_error_deg | first 3 ns window after unmute against code 4 before the mute | row unmute_phase_error, at most 11.25 deg |
| first_window_phase_deg | first window against the window 30 ns after unmute | within 2 deg (design target) |
| first_window_gain_db | the same for gain | within 0.5 dB (design target) |
| cm_step_mv | output common-mode change across the unmute | |
| cm_left_mv | output common mode 30 ns after unmute against the operating point | |

Every run in this note is `signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1 --out
build/run_NAME`, with `--schematic` where it says schematic. "Extracted" means the drawn
core from its extraction with the other blocks as schematic, as signoff/ammvec.toml
simulates it. The base is commit 35ed831 unchanged, and each change was made on a scratch
copy of that commit and is named exactly in its section. Base figures of `signoff sim
signoff/ammvec.toml unmute`:

| Corner | Circuit | phase_error_deg | first_window_phase_deg | first_window_gain_db | cm_step_mv | cm_left_mv |
|---|---|---|---|---|---|---|
| ss_hot | extracted | 1.07 | -0.85 | -0.91 | -407 | -51.6 |
| ss_hot | schematic | 1.15 | -1.04 | -0.71 | -365 | -43.9 |
| ss_cold | extracted | 0.74 | -0.58 | -0.68 | -366 | -40.9 |
| tt | extracted | 0.75 | -0.69 | -0.70 | -324 | -26.2 |
| ff_cold | extracted | 0.46 | -0.48 | -0.40 | -252 | -9.4 |

The gain target is missed at ss_hot, ss_cold and tt. The extracted figures at ss_hot and
tt equal those measured on commit f036714. The first window's gain follows the output
common mode. In the base schematic run at ss_hot the amplitude after unmute is 63.3 mV
with the common mode 302 mV under the operating point, 65.5 mV at 186 mV under it and 66.9
mV at 115 mV under it, against 68.9 mV before the mute. That is about 2.3 dB per volt, so
the 0.5 dB target needs the first window within roughly 200 mV of the operating point.

## Attempt 1: a shorter coupling time constant

The follower-gate resistors (xrg_p, xrg_n) or the coupling MIMs (xcc_p, xcc_n) in
spice/combiner.spice were made smaller. The drawn core was not changed, so every figure of
this attempt comes from the schematic (`--schematic`) at ss_hot, base included, which
keeps the comparison like for like. The time constant is fitted to the output common
mode's recovery over the first four windows after unmute.

| Change to spice/combiner.spice | Fitted time constant |
|---|---|
| none (res_high_po w 0.69, l 10, MIM 30 x 30 um) | 13.3 ns |
| resistor l 10 to l 5 | 7.6 ns |
| resistor l 10 to l 2.5 | 4.7 ns |
| MIM 30 x 30 to 20 x 20 um | 6.3 ns |
| resistor l 5 and MIM 20 x 20 um | 3.5 ns |

| Change | phase_error_deg | first_window_phase_deg | first_window_gain_db | cm_step_mv | cm_left_mv | core_gain_i | trim gain_mean_db | trim phase_rms_deg | noise nf_db |
|---|---|---|---|---|---|---|---|---|---|
| none | 1.15 | -1.04 | -0.71 | -365 | -43.9 | 2.26 dB | 2.58 | 1.61 | 12.51 |
| resistor l 5 | 1.05 | -1.03 | -0.64 | -310 | -8.5 | 2.14 dB | 2.47 | 1.61 | 12.54 |
| resistor l 2.5 | 0.81 | -0.78 | -0.46 | -249 | +0.5 | 1.95 dB | 2.29 | 1.63 | 12.58 |
| MIM 20 x 20 | 0.98 | -0.96 | -0.62 | -290 | -3.2 | 1.82 dB | 2.14 | 1.62 | 12.59 |
| both | 0.72 | -0.69 | -0.42 | -221 | +1.4 | 1.71 dB | not run | not run | not run |

The unmute and noise figures come from signoff/ammvec.toml at ss_hot, core_gain_i from
signoff/ammvec_core.toml at ss_hot, and the trim figures from signoff/ammvec.toml at
ss_hot with `--at temp=85 --at vdd=1.62`, all with `--schematic`.

A shorter constant helps less than it looks. It recovers faster after the unmute, but it
also lets the mute's own upward step decay fully in 30 ns, while with the base constant
about 60 mV of that step was still there to offset the drop. The first window's common
mode therefore moves only from 317 to 249 mV under the operating point when the constant
falls from 13.3 to 4.7 ns. The schematic meets the gain target with the resistor at l 2.5
(-0.46 dB), but the extracted core starts 0.2 dB worse than the schematic (-0.91 against
-0.71 dB), so it would need a still shorter constant.

The cost is gain. The resistor loads the sum node through the MIM, and a smaller MIM
divides against the follower's input. For the same time constant the resistor is the
cheaper knob (0.31 dB of core_gain_i for l 2.5, against 0.44 dB for the smaller MIM). The
extracted core has 0.29 dB of room on core_gain_i at ss_hot (-0.21 dB against -0.5 dB), so
l 2.5 would already take it about 0.02 dB under the row. That is an estimate, which
assumes that the schematic's change carries over to the drawn core. The mean gain and the
noise figure keep their room in every case. We do not recommend this attempt.

## Attempt 2: a mute that keeps units in the loads

A cell with straight and cross on together puts half of each side's current into each
load. It passes no signal, since the two halves cancel in the difference, but its units
stay in the loads as common mode. Each change below sets the MUTE entry of
python/ammvec/table.py (then benches/include/codes.spice is regenerated) and the mute term
of rtl/ammvec_ctrl.sv to the same pattern, followed by `make rtl layout`.

| Change | In mute | Units in the loads |
|---|---|---|
| base | every cell bleeds | 0 |
| I kept | every I cell on straight and cross, every Q cell bleeds | 15 |
| Q kept | every Q cell on straight and cross, every I cell bleeds | 15 |
| 19 units | every I cell and Q cell 2 on straight and cross, Q cells 0, 1 and 3 bleed | 19 |

The 19-unit pattern puts the mute level between the cardinal states (15 units) and the 45
degree states (22), so no unmute moves the sum nodes by more than 4 units. It goes beyond
keeping one channel and was added because the step into a 45 degree state is the one the
bench sees.

Unmute figures, extracted. The code 0 rows set CODE = 0 in python/ammvec/unmute.py on the
scratch copy, so the element mutes from and unmutes to code 0 instead of code 4.

| Change | Corner | Code | phase_error_deg | first_window_phase_deg | first_window_gain_db | cm_step_mv | cm_left_mv |
|---|---|---|---|---|---|---|---|
| I kept | ss_hot | 4 | 0.20 | +0.28 | -0.16 | -104 | -12.2 |
| I kept | ss_cold | 4 | 1.07 | +1.15 | -0.06 | -98 | -9.3 |
| I kept | tt | 4 | 0.10 | +0.10 | -0.17 | -104 | -7.9 |
| I kept | ff_cold | 4 | 0.08 | +0.04 | -0.10 | -99 | -3.2 |
| Q kept | ss_hot | 4 | 0.53 | -0.43 | -0.26 | -164 | -20.3 |
| Q kept | ss_cold | 4 | 0.90 | -0.80 | -0.18 | -149 | -15.9 |
| 19 units | ss_hot | 4 | 0.69 | +0.76 | -0.02 | -44 | -3.8 |
| 19 units | ss_cold | 4 | 1.83 | +1.89 | +0.08 | -50 | -2.6 |
| 19 units | tt | 4 | 0.40 | +0.39 | -0.04 | -47 | -2.9 |
| 19 units | ff_cold | 4 | 0.32 | +0.27 | -0.02 | -50 | -1.1 |
| base | ss_hot | 0 | 0.60 | -0.51 | -0.63 | -305 | -38.4 |
| I kept | ss_hot | 0 | 0.03 | -0.01 | -0.00 | +1.9 | +0.6 |
| 19 units | ss_hot | 0 | 0.18 | +0.11 | +0.11 | +66 | +9.0 |

Every change meets both design targets at every corner run, where the base misses the gain
target at three of four corners. I kept does better than Q kept at ss_hot because the trim
set gtrim_i 5 and gtrim_q 3 there, so the I units carry more current and sit nearer code
4's level. That advantage belongs to the part's trim codes, not to the channel. With I
kept a cardinal I state sees no step at all and a 45 degree state sees 7 units. The
19-unit pattern halves that worst case, and at a cardinal state it steps up by 4 units,
which lifts the follower gates and costs no gain.

The gain error is gone, but a fast phase error comes in. In the base the first window's
phase sits 0.5 to 0.9 degree low and creeps back with the common mode over 30 ns. With I
kept or 19 units it starts high and is back within about 0.2 degree after two windows (6
ns). At ss_cold this reaches +1.15 degree with I kept and +1.89 degree with 19 units, so
the 19-unit pattern keeps only 0.11 degree of the 2 degree target there. With Q kept it
goes the other way (-0.80 degree at ss_cold). The sign follows the channel whose cells
leave the two-path state, so we think those cells' gain is briefly off after the unmute,
which code 4 turns into phase. A likely cause is their input drains, which sit higher with
two cascodes at half current and step down when the cell takes one path (vg also steps by
1.7 mV at the unmute with I kept, against 0.4 mV in the base). The waveforms that would
show it were not saved, so this is not confirmed. The row's figure at ss_cold rises from
0.74 degree in the base to 0.90 (Q kept), 1.07 (I kept) and 1.83 degree (19 units),
against a limit of 11.25 degree.

### Isolation, return loss and supply current

Isolation and return loss come from the s11 bench (signoff/ammvec.toml, extracted), the
return loss of the mute state alone from the study bench `benches/mute_isolation.spice`
(`signoff sim benches/mute.toml mute_isolation --corner CORNER`, extracted), which
measures only code 0 and mute, and the supply current in mute from idd_mute_ma of the idd
bench (extracted).

| Change | Corner | s11.mute_isolation_min_db | s11.return_loss_min_db | return loss in mute | idd_mute_ma |
|---|---|---|---|---|---|
| base | ss_hot | 46.07 | 19.08 | 19.33 | 12.303 |
| base | ss_cold | 47.93 | 18.64 | not run | not run |
| base | tt | 47.84 | 17.03 | not run | not run |
| base | ff_cold | 49.87 | 14.83 | 15.04 | not run |
| I kept | ss_hot | 47.43 | 19.08 | 19.13 | 12.304 |
| I kept | tt | 49.52 | 17.03 | not run | not run |
| I kept | ff_cold | 52.06 | 14.83 | 14.98 | not run |
| Q kept | ss_hot | 47.24 | 19.08 | 19.58 | 12.304 |
| Q kept | tt | 49.18 | 17.03 | not run | not run |
| Q kept | ff_cold | 51.48 | 14.83 | 15.11 | not run |
| 19 units | ss_hot | 47.90 | 19.08 | 19.21 | 12.304 |
| 19 units | ss_cold | 49.72 | 18.64 | not run | not run |
| 19 units | tt | 49.98 | 17.03 | not run | not run |
| 19 units | ff_cold | 52.59 | 14.83 | 15.00 | not run |

On the nominal part the isolation is better than the base's at every corner run, by 1.2 to
2.7 dB, and the return loss in mute moves by at most 0.25 dB. The worst return loss over
all states is unchanged, because mute is not the worst state. The supply current in mute
is unchanged, because the tails carry the same current whichever cascode takes it.

### Isolation against the cascodes' match

The schematic's isolation is numerically perfect with a mute that keeps units (above 280
dB), so on the drawn core the figure is set by the wiring and the other paths, and on a
real part by how equally each straight and cross pair splits its current. No mismatch
samples were run. Instead `benches/mute_skew.spice` moves the gate of every straight
cascode by the same voltage, which is the systematic case, where the leakage of all pairs
adds in phase. It needs the series sources of `benches/mute_skew.patch` on a scratch copy
and runs on the schematic (`signoff sim benches/mute.toml mute_skew --corner CORNER
--schematic`). Isolation with 19 units, schematic:

| Gate offset | ss_hot | ff_cold |
|---|---|---|
| 1 mV | 49.1 dB | 47.6 dB |
| 2 mV | 43.0 dB | 41.6 dB |
| 5 mV | 35.1 dB | 33.6 dB |
| 10 mV | 29.1 dB | 27.6 dB |

With I kept at ss_hot the figures are the same to 0.02 dB. The leakage is proportional to
the offset, 49 dB under code 0 at 1 mV (ss_hot). The kit's threshold mismatch for a w 3, l
0.15 nfet_01v8 is about 5 mV (vth0_slope of 3.356 mV um over the square root of the gate
area), so about 7 mV for a pair. Over the 38 pairs of the 19-unit pattern, each carrying
one unit, a random draw acts like a common offset of about 1.2 mV, so we expect about 46
dB at ff_cold for a typical part and about 37 dB at three sigma. That estimate takes the
threshold term alone. A mismatch run of the isolation with the kit's draw is still needed
before any of these changes is signed off.

### What it costs

Beyond the phase transient and the isolation's reliance on match, a kept cell's input
drain sees two cascodes at half current in mute, so the network's load in mute differs
slightly from every other state (return loss within 0.25 dB of the base). The decoder's
testbench allows exactly one path per cell in every state, so it must allow straight and
cross together in the mute row (never with bleed), and the planted fault that leaves a
cell straight in mute must leave a kept cell on straight alone. On a scratch copy with
those two changes and the 19-unit pattern, the logic bench (`python -m ammvec.logic
--check`) gives 0 failures of 1525 vectors and `pytest tests` passes 262 tests. The routed
decoder there gives 0.118 ns of setup slack and 0.219 ns of hold slack, against 0.101 and
0.225 ns for the base (`signoff sim signoff/ammvec.toml flow` on each). The two runs place
the decoder differently (302 against 299 cells), but the hold slack is a row and it moved.

## Recommendation

We recommend a mute that keeps one channel in the loads, with I kept. It meets both
design targets at every corner run, with 0.33 dB of the gain target left at tt and
0.85 degree of the phase target left at ss_cold, and it needs no change to the circuit.
Q kept was run at two corners and looks alike (0.24 dB and 1.2 degree left), with the
gain error moving with the part's gain trims. The 19-unit pattern gives the smallest gain
error but leaves only 0.11 degree of the phase target at ss_cold. None of them is
committed to the design, because each makes the unmute_phase_error row's figure worse at
ss_cold (0.74 degree in the base), and the one flow run (19 units) moved the routed
decoder's hold slack. The decoder's testbench, planted fault and flow were not run for I
kept. Before either channel's mute lands, the fast phase error should be understood and
the isolation run with the kit's mismatch draw. Attempt 1 is not recommended, because the
gain it costs is more than core_gain_i's room at ss_hot.

## Where it stands

The product keeps the mute that sends every cell to bleed, which is the mute input's
definition in the decoder and the one that the isolation row and the planted fault were
built for. The gain target after unmute stays missed at ss_hot, ss_cold and tt, and
the unmute bench prints it at every corner in CI. A mute that keeps the I channel
in the loads is the way to meet it, once the fast phase error above is understood and the
isolation has been run under mismatch.
