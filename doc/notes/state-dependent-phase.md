# State-dependent phase of the 45 degree states

The 45 degree states route 22 of the 30 units into the shared loads, against 15 in the
cardinal states, so the sum nodes sit 143 mV lower at tt and 166 mV lower at ss_hot.
Those states land late against the vector sum that the trim predicts from the cardinal
states, and the trim cannot see it because it measures the cardinal states only. This
note splits the lateness of code 4 into its mechanisms, on the circuit of commit ba2228a,
and then records the change that took most of it out.

## How it was measured

`benches/phase_state.spice` measures Sdd21 at 2.4 GHz of codes 0, 8, 16 and 24 and of
the diagonals 4, 12, 20 and 28, with 50 ohm ports as in the trim, and compares each
diagonal with the trim's prediction (w_i A_I - w_q A_Q)/15, where A_I = (S0 - S16)/2
and A_Q = (S8 - S24)/2. A negative angle is late. Every figure below comes from
`signoff sim benches/phase_state.toml phase_state --corner CORNER --schematic` at tt
and at ss_hot, on the schematic with the input devices at w = 12 um and nf = 4. The
bench is not part of CI.

The trims are at mid code (qtrim 4, gtrim 4/4). With unequal gain trims the I and Q
cardinal states already sit at different common modes, so there would be no single
level to hold. The trimmed figure also depends on the gain trims that the procedure
picks, and it was not measured here.

The figures of this section and the next come from the deck as it stood at commit
ba2228a. It simulated the product beside a copy of the top level and core with two hooks,
which stay at zero in the cardinal states:

- An ideal DC current from VDD into each sum node, set in each diagonal state by three
  secant steps so that the sum-node common mode equals that of code 0.
- An ideal DC level shift in series with each follower gate, set so that the follower
  gates sit at the code 0 level while the sum nodes move.

With both hooks at zero the copy matches the product within 1e-10 degrees. A third
study sets ad and pd of every straight and cross cascode to zero, which removes about
70 % of their drain junction capacitance (the gate-edge sidewall stays). The deck also
reads the admittance of one sum node at codes 0 and 4 from a differential test current
with the input quiet.

## Results

Code 4 error at 2.4 GHz in degrees, and the change of one sum node's load from code 0
to code 4 at ss_hot:

| Study | tt, output | tt, sum nodes | ss_hot, output | ss_hot, sum nodes | ss_hot sum-node change |
|---|---|---|---|---|---|
| As drawn | -1.05 | -0.89 | -1.99 | -1.08 | +13.3 fF, +63 uS |
| Sum-node common mode held | -0.36 | -0.36 | -0.20 | -0.20 | +6.0 fF, +41 uS |
| Follower gates held | -0.85 | -0.85 | -0.93 | -0.93 | +12.3 fF, +68 uS |
| Cascode drain junctions removed | -1.13 | -0.97 | -2.13 | -1.22 | +11.2 fF, +63 uS |
| Junctions removed, follower gates held | -0.93 | -0.93 | -1.03 | -1.03 | +10.2 fF, +67 uS |

At code 0 one sum node carries 218 fF and 4.12 mS at tt, and 233 fF and 3.54 mS at
ss_hot. The mean over the four diagonals is within 0.1 degree of code 4 in every study.

| Mechanism | Separated by | tt | ss_hot |
|---|---|---|---|
| Followers and their sinks | as drawn against follower gates held | -0.20 | -1.07 |
| Sum-node common mode on the cascode drains | follower gates held against common mode held | -0.49 | -0.73 |
| More cascodes on at a fixed common mode | common mode held | -0.36 | -0.20 |
| Code 4, total | | -1.05 | -1.99 |

Followers. At ss_hot, -0.91 degree of the followers' share lies between the sum nodes
and the outputs and -0.15 degree in their load on the sum nodes. The followers
themselves hardly move (gm from 17.9 to 17.5 mS, Cgs down 1.5 %). Their sinks do: the
output common mode falls with the sum nodes, the sink margin drops from 205 mV at code 0
to 69 mV at code 4, its output conductance rises from 0.45 to 1.08 mS and its drain
capacitance by 46 fF. At tt the sinks keep 340 mV in code 4 and the followers give only
-0.20 degree.

Cascode drains. The common mode alone adds 6.3 fF to each sum node at ss_hot (12.3 fF
with the followers held, less 6.0 fF with the common mode held). Each cascode drain
junction grows from 1.449 to 1.512 fF at the lower voltage, which makes 3.8 fF over the
60 drains on a sum node, and removing 70 % of the junctions takes 2.1 fF off the rise.
At about 0.12 degree per fF on this node, the junctions give about -0.4 degree and the
on cascodes, at 160 mV less margin (gds up from 45 to 52 uS each), the remaining -0.3
degree. Note that removing the junctions makes the diagonals later, not earlier: the
node drops from 233 to 171 fF, which raises its phase sensitivity to every other
change, so the junctions' share is taken from the capacitance and not from that study's
phase.

Fixed common mode. With the common mode held, each sum node still gains 6.0 fF (6.4 fF
at tt), because seven more cascodes on it are on in code 4 (22 against 15) and an on
cascode loads its drain with about 0.85 fF more than an off one.

The same bench at ss_hot on the circuit of commit 0961da9 (input devices at w = 6 um)
gives -1.94 degree with the same split: followers -1.06, cascode drains -0.69 and
fixed common mode -0.19.

## What would fix it

1. Keep the follower sinks well in saturation in every state at ss_hot. The headroom
   row needs the same change. On a copy of the circuit with the followers and sinks
   1.5 times wider (reference diode and its mirror scaled with them), code 4 at ss_hot
   moved from -1.99 to -1.67 degree and the followers' share from -1.07 to -0.74.
2. Keep the current into the loads the same in every state, so the common mode does
   not move. One way is to split each bleed cascode into two halves with one drain on
   each sum node: the signal of a bleeding unit cancels within each load, and every
   state then routes all 30 units. R_D would have to fall by about a quarter to keep
   the sum nodes where the 45 degree states put them now, which costs about 2.7 dB of
   gain and some noise figure. A common-mode current into the loads, switched with the
   number of routed units, keeps R_D but adds a noise source. Either removes the first
   two mechanisms together, about -1.8 of the -2.0 degrees at ss_hot.
3. Cascodes built as two fingers around one shared drain would roughly halve the
   junction share (about -0.2 degree at ss_hot).

The fixed common-mode part (-0.2 to -0.4 degree) comes with steering itself and would
stay.

## Coupled follower gates and sum-node varactors

Two changes in the combiner deal with the first two mechanisms. The coupled gates remove
the followers' share at its cause, and a varactor on each sum node cancels the share of
the cascode drains. The input pairs and cascodes are as they were, so the gates' load is
the same as before in every state.

- Each follower gate is coupled from its sum node through a 30 x 30 um MIM (about
  1.9 pF, top plate on the sum node) and biased at VDD through a res_high_po of about 5 kohm.
  The followers and their sinks then sit at one operating point in every state. The
  output common mode is 0.73 V at ss_hot and no longer moves with the state (`headroom`
  prints a spread of 0 mV, against 140 mV in the CI run of commit ba2228a).
- Each sum node carries the gate of an nfet of w = 2 um and l = 2 um whose source and
  drain sit on vsf. Its gate sits below or near threshold, so its capacitance falls as
  the sum nodes' common mode falls, which takes back the extra junction capacitance and
  output conductance of the cascodes in the mixing states. At ss_hot the varactor goes
  from 11.2 fF at code 0 to 7.0 fF at code 4, at tt from 20.8 to 12.4 fF, and at ff_cold
  from 28.3 to 24.8 fF ([cgg] after `op` in a copy of the mixing_states deck, schematic,
  mid trims).

The coupling divider and the varactors' load cost gain, so the loads went from 250 to
280 ohm (l = 8.5 um) and the follower sinks from 2.0 to 2.4 mA (w = 288 um, 24 copies of
the reference diode).

### Mixing offset after trim

`signoff sim signoff/ammvec.toml trim --corner CORNER --samples 0` on the extracted core,
mixing_offset_deg in degrees at 2.4 GHz. The figures before the change are from commit
ec1850a, those after from commit a3279cc. Points marked with a dash were not run before
the change.

| Corner | -40 C, 1.62 V | -40 C, 1.98 V | 85 C, 1.62 V | 85 C, 1.98 V |
|---|---|---|---|---|
| tt, before | -0.33 | -0.32 | -0.44 | -0.40 |
| tt, after | -0.02 | +0.11 | +0.08 | -0.03 |
| ss_hot, before | - | - | -0.56 | - |
| ss_hot, after | -0.07 | +0.22 | +0.03 | +0.02 |
| ff_cold, after | +0.11 | -0.11 | +0.11 | -0.10 |

The target of 0.3 degree either way is met at all twelve points. The rms phase error
after trim at 2.4 GHz fell at every point that was run both ways (tt 85 C, 1.62 V from
1.13 to 1.11 degree, ss_hot 85 C, 1.62 V from 1.37 to 1.26 degree). The trim bench's
phase_rms_deg, which takes the worst frequency, rose at some points (ss_hot 85 C, 1.62 V
from 2.72 to 2.94 degree), because the band edges dominate it. At 2.3 GHz every state
already sits early from the network's quadrature slope, and the mixing states now sit
about 0.4 degree earlier at every frequency. At 2.5 GHz the same shift helps.

With the network fitted for flat quadrature and the trim measuring the I states at every
qtrim (commit abe73c8, the same command at tt, ss_hot and ff_cold), the mixing offset
reads -0.02 to +0.12 degree at tt, -0.08 to +0.25 at ss_hot and -0.08 to +0.13 at
ff_cold, and the worst rms phase error after trim is 2.66 degrees (ss_hot, -40 C, 1.62 V).
The note on flat quadrature has that table.

### Steps on the way

`signoff sim benches/mixing_states.toml mixing_states --corner ss_hot --schematic` gives
the mixing offset at mid trims with no trim solve, in under a minute on the schematic.

| Circuit (schematic, ss_hot, 85 C, 1.62 V, mid trims) | Mixing offset | Code 4 |
|---|---|---|
| commit ec1850a | -0.83 | -1.39 |
| follower gates coupled, no varactor | -0.44 | -0.71 |
| and a 2 x 2 um varactor on each sum node | -0.05 | -0.18 |
| and three such varactors on each sum node | +0.63 | +0.74 |

The first drawn cut (commit e1d96e5, loads at 250 ohm and sinks at 2.0 mA) gave +0.04
degree after trim at ss_hot, 85 C, 1.62 V, but missed the core_gain_i row at ss_hot with
-0.86 dB against at least -0.5 dB (0.14 dB before), and the noise figure at code 4 rose
from 13.22 to 13.44 dB. `signoff sim benches/gain_split.toml gain_split --corner ss_hot`
on the extracted core splits the loss:

| Extracted core, ss_hot | Gain | Sum nodes | Divider | Followers |
|---|---|---|---|---|
| commit ec1850a | 0.14 | 6.34 | | -6.20 |
| commit e1d96e5 | -0.86 | 5.70 | -0.63 | -5.92 |
| commit a3279cc | -0.21 | 5.91 | -0.62 | -5.50 |

The followers' input capacitance (about 126 fF) and the bottom plate's wiring on the
gate (about 33 fF) divide the signal with the coupling capacitor, and because the
coupling capacitor is large almost all of that capacitance still loads the sum node. A
larger capacitor does not help, because its bottom plate grows with it. The higher load
resistance and sink current win back most of it.

### Constraints on the final circuit

Every figure is from commit a3279cc with `--samples 0`, the core extracted unless marked.

| Check | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| core_gain_i (`signoff run signoff/ammvec_core.toml`) | 1.36 dB | -0.21 dB | 2.03 dB | 3.36 dB | -0.5 to 4.7 dB |
| noise figure, code 4 (`noise`) | 11.41 dB | 13.33 dB | 10.24 dB | 8.99 dB | at most 13.5 dB |
| supply current, highest state (`idd`) | 12.52 mA | 12.30 mA | 11.69 mA | | at most 14 mA at tt |
| mean gain after trim, 85 C, 1.62 V (`trim`) | 0.11 dB | -0.42 dB | | -0.62 dB | at least -4 dB at ss_hot |
| K, worst of I and Q (`kstab`) | 26.5 | 37.3 | 30.2 | 18.3 | above 1 |
| return loss (`s11`) | 16.39 dB | 18.21 dB | 17.76 dB | 14.32 dB | at least 14 dB |
| headroom, schematic (`signoff sim signoff/ammvec_schematic.toml headroom --schematic`) | 152 mV | 96 mV | 169 mV | 156 mV | at least 50 mV |

The return loss at ff_cold was 14.31 dB before the change (commit ec1850a, same
command), so the gates' load did not move. The follower sinks now keep 549 mV at ss_hot
(60 mV before), and the smallest margin at ss_hot is the input pairs' 96 mV. The output
1 dB compression point at tt (`p1db`) is -11.28 dBm at code 0 and -10.92 dBm at code 4,
about where it was (-11.17 and -11.15 dBm in the CI runs of commits 462dacb and b8477bf), so the followers were not what compresses
first. The transient bench (`tran --corner tt`) lands every code within 1.29 degree of its
target, with the follower gates' bias time constant of about 10 ns in circuit. It was not run at
the other corners.

## The study bench on the present circuit

With the follower gates coupled there is no follower level left to shift, and the copy
of the core in the deck had fallen behind the product (it still held the followers at
w = 80 um and the old wire estimates). The deck now simulates the product alone. The sum
node hooks are ideal currents into the top level's sum_p and sum_n ports, and the
junction study alters the product's own cascodes, so nothing in it can drift from the
circuit. Its studies are as built, common mode held and cascode drain junctions removed.

`signoff sim benches/phase_state.toml phase_state --corner ss_hot` (schematic, 85 C,
1.62 V, mid trims, commit with the coupled gates and varactors) gives:

| Study | Code 4 | Mean of codes 4, 12, 20, 28 | Sum-node change, code 0 to 4 |
|---|---|---|---|
| As built | -0.32 | -0.26 | +10.1 fF, +86 uS |
| Common mode held | -0.03 | +0.00 | +6.0 fF, +44 uS |
| Cascode drain junctions removed | -0.26 | -0.20 | +7.6 fF, +86 uS |

The sum nodes still drop 187 mV in code 4, and holding them takes out all but 0.03 degree,
so what is left is the common mode on the cascodes that the varactor does not cancel.
Each sum node now carries 281 fF at code 0.
