# State-dependent phase of the 45 degree states

The 45 degree states route 22 of the 30 units into the shared loads, against 15 in the
cardinal states, so the sum nodes sit 143 mV lower at tt and 166 mV lower at ss_hot.
Those states land late against the vector sum that the trim predicts from the cardinal
states, and the trim cannot see it because it measures the cardinal states only. This
note splits the lateness of code 4 into its mechanisms. No design change was made.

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

The deck simulates the product beside a copy of the top level and core with two hooks,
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
