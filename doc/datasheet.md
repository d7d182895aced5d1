# ammvec datasheet

ammvec is a 5-bit phase shifter for one receive element of a 2.4 GHz phased-array radio.
It is an analog hard macro on SKY130 that runs from 1.8 V. It takes a 100 ohm
differential signal, turns its phase in 32 steps of 11.25 degrees and drives a 100 ohm
differential next stage with about 2 dB of gain at tt.

It works by vector sum. A passive RLC all-pass network splits the input into two arms
90 degrees apart, I and Q. Two current-steering amplifiers weight I and Q with signed
4-bit codes, and their drain currents add in one shared resistive load. Source followers
buffer that load to the output. They are AC-coupled from it and biased at VDD, so they sit
at one operating point in every state although the load's common mode falls in the states
that route more current.

The amplifier is what makes this work. Each binary cell has its own input pair, and each
side of the pair feeds three cascodes that share its drain: straight to the load on the
same side, cross to the other load (which flips the sign) and bleed to VDD. Exactly one of
them is on. The input devices carry their full current in every state, so the load that
the network sees does not move with the phase code, and a network that is centred once
stays centred for all 32 states.

Process spread leaves the network out of quadrature and the two arms unequal, so every
part is trimmed once in test. A 3-bit MIM bank on the Q arm trims quadrature, and a 3-bit
gain trim in each current DAC trims the I/Q balance. The codes are solved at 1.8 V and
27 C from the four cardinal states, measured as a tester with a network analyser would,
and then hold the phase error from -40 to 85 C and 1.62 to 1.98 V. A registered decoder,
ammvec_ctrl, turns the 5-bit phase code into the per-cell enables and holds the trim codes.

## Block diagram

```
 in_p/in_n --|C|--+------- qaf -------+-- i_p/i_n --> vm_amp I --+
 100 ohm      AC  | RLC all-pass,     |                          +-- sum_p/sum_n --> combiner --> out_p/out_n
              vg -+ qtrim[2:0] on Q   +-- q_p/q_n --> vm_amp Q --+   (R_D loads,      (source     100 ohm diff
                                                        ^    ^        shared)          followers)
 iref --> bias --> vg, vsf, ibias --> dac I, dac Q: binary tails, cascode gate drivers, gtrim[2:0] each
 phase[5:0], mode, mute, trims --> ammvec_ctrl (SystemVerilog) --> per-cell enables, trim lines
```

| Block | Function |
|---|---|
| qaf | Quadrature all-pass network. Series C and shunt R and L on the I arm, series L and shunt R on the Q arm with a series line resistor, with the 3-bit trim bank (58, 116 and 232 fF) across the Q outputs. The four inductors are lumped, with a Q of 10, and sit outside every drawn block. |
| vm_amp I, vm_amp Q | Four binary cells of 1, 2, 4 and 8 units, each with its own input pair and split straight, cross and bleed cascodes. |
| dac I, dac Q | Binary tail sinks of the cells, the gate drivers of the cascodes, and the 3-bit gain trim of the unit current. |
| combiner | The shared R_D loads from VDD to sum_p and sum_n, and the source followers with their sinks. |
| bias | Mirrors iref to the DACs and the follower sinks, and sets the input gate level vg. |
| ammvec_ctrl | Registered decoder from phase code to enables, and the trim registers. |

Every block is drawn: the core (ammvec_core, both amplifiers and the combiner), the network
without its inductors, the DAC (drawn once and placed for I and Q) and the bias. The top
level that wires them is not drawn yet, so the wiring between the blocks is an estimate
from the planned floorplan, and the figures below come from the four blocks' extractions
with those estimates.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply, vdd to vss | 1.62 to 1.98 V, 1.8 V nominal |
| Temperature | -40 to 85 C |
| Band | 2.3 to 2.5 GHz |
| Source and load | 100 ohm differential |
| Reference current | 100 uA sunk into iref |
| Decoder clock | 3.0 ns period |

## Ports

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | in | RF input, 100 ohm differential, AC-coupled |
| out_p, out_n | out | RF output into 100 ohm differential |
| sum_p, sum_n | probe | Shared load nodes, brought out for S-parameter testbenches and left unconnected in use |
| iref | in | Reference current, 100 uA sunk into the IP |
| vdd, vss | supply | 1.62 to 1.98 V |
| en_st_i[3:0], en_cr_i[3:0], en_bl_i[3:0], and the same for q | in | Per-cell straight, cross and bleed enables, active high, exactly one per cell |
| qtrim[2:0], gtrim_i[2:0], gtrim_q[2:0] | in | Trim codes, mid code 4 |

Bit n of each enable bus belongs to the cell of 2^n units. In normal use every enable and
trim input is driven by ammvec_ctrl.

## Phase code

Code k turns Sdd21 by k x 11.25 degrees from code 0. The I arm leads the Q arm by
90 degrees, so code 0 is I through the straight path, code 8 is Q through the cross path,
code 16 is I through the cross path and code 24 is Q through the straight path.

Each code sets a signed weight for each arm, in units of one cell, and the state's Sdd21
is close to (w_i A_I - w_q A_Q) / 15, where A_I and A_Q are the arm vectors at full
scale. A positive weight routes its cells through the straight cascodes and a negative one
through the cross cascodes. Cell n is on when bit n of the magnitude is set, and bleeds
otherwise. For example, code 4 has w_i = +11 (binary 1011) and w_q = -11, so
en_st_i = 1011, en_bl_i = 0100, en_cr_q = 1011 and en_bl_q = 0100, with every other
enable low.

| Code | w_i | w_q | Code | w_i | w_q | Code | w_i | w_q | Code | w_i | w_q |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | +15 | 0 | 8 | 0 | -15 | 16 | -15 | 0 | 24 | 0 | +15 |
| 1 | +15 | -3 | 9 | -3 | -15 | 17 | -15 | +3 | 25 | +3 | +15 |
| 2 | +14 | -6 | 10 | -6 | -14 | 18 | -14 | +6 | 26 | +6 | +14 |
| 3 | +12 | -8 | 11 | -8 | -12 | 19 | -12 | +8 | 27 | +8 | +12 |
| 4 | +11 | -11 | 12 | -11 | -11 | 20 | -11 | +11 | 28 | +11 | +11 |
| 5 | +8 | -12 | 13 | -12 | -8 | 21 | -8 | +12 | 29 | +12 | +8 |
| 6 | +6 | -14 | 14 | -14 | -6 | 22 | -6 | +14 | 30 | +14 | +6 |
| 7 | +3 | -15 | 15 | -15 | -3 | 23 | -3 | +15 | 31 | +15 | +3 |

The cardinal states route 15 of the 30 units into the loads and the 45 degree states
(codes 4, 12, 20 and 28) route 22. The bleed current goes to VDD, so the supply current
does not depend on the code.

### 6-bit mode

With mode high the decoder reads phase[5:0] as an index n that turns Sdd21 by
n x 5.625 degrees. Index 2k has the weights of the 5-bit code k, so the 5-bit rows keep
their meaning and only the odd indices are new. We chose each odd entry as the pair of
magnitudes from 0 to 15 with the least phase error whose magnitude lies within 0.5 dB of
full scale (15 units), taking the magnitude nearer full scale on a tie
(`python/ammvec/table.py`). The odd states route 16 to 20 units, inside the 22 of a
45 degree state. The table alone leaves 0.76 degree rms of phase error over the 64 states
(1.81 degrees at worst, at indices such as 1 and 15).

The table below is generated by `python -m ammvec.table --markdown` and is checked
against that command in the tests.

| Index | w_i | w_q | Index | w_i | w_q | Index | w_i | w_q | Index | w_i | w_q |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | +15 | 0 | 16 | 0 | -15 | 32 | -15 | 0 | 48 | 0 | +15 |
| 1 | +15 | -1 | 17 | -1 | -15 | 33 | -15 | +1 | 49 | +1 | +15 |
| 2 | +15 | -3 | 18 | -3 | -15 | 34 | -15 | +3 | 50 | +3 | +15 |
| 3 | +14 | -4 | 19 | -4 | -14 | 35 | -14 | +4 | 51 | +4 | +14 |
| 4 | +14 | -6 | 20 | -6 | -14 | 36 | -14 | +6 | 52 | +6 | +14 |
| 5 | +13 | -7 | 21 | -7 | -13 | 37 | -13 | +7 | 53 | +7 | +13 |
| 6 | +12 | -8 | 22 | -8 | -12 | 38 | -12 | +8 | 54 | +8 | +12 |
| 7 | +11 | -9 | 23 | -9 | -11 | 39 | -11 | +9 | 55 | +9 | +11 |
| 8 | +11 | -11 | 24 | -11 | -11 | 40 | -11 | +11 | 56 | +11 | +11 |
| 9 | +9 | -11 | 25 | -11 | -9 | 41 | -9 | +11 | 57 | +11 | +9 |
| 10 | +8 | -12 | 26 | -12 | -8 | 42 | -8 | +12 | 58 | +12 | +8 |
| 11 | +7 | -13 | 27 | -13 | -7 | 43 | -7 | +13 | 59 | +13 | +7 |
| 12 | +6 | -14 | 28 | -14 | -6 | 44 | -6 | +14 | 60 | +14 | +6 |
| 13 | +4 | -14 | 29 | -14 | -4 | 45 | -4 | +14 | 61 | +14 | +4 |
| 14 | +3 | -15 | 30 | -15 | -3 | 46 | -3 | +15 | 62 | +15 | +3 |
| 15 | +1 | -15 | 31 | -15 | -1 | 47 | -1 | +15 | 63 | +15 | +1 |

Mute steers every cell to bleed, whatever the code and mode. The input pairs keep their
current, so the supply current and the input match stay as in every other state.

## Decoder and trim registers

ammvec_ctrl is a small synchronous block beside the macro. It decodes the phase code
through the weight table above and holds the three trim codes. Every output comes from a
flip-flop, so the cells see one clean step per code change and never a decoding glitch.

| Port | Direction | Description |
|---|---|---|
| clk | in | Clock, 3.0 ns period |
| rst_n | in | Reset, active low, asynchronous |
| phase[5:0] | in | Phase code, taken on every rising edge of clk. With mode low only phase[4:0] is read |
| mode | in | Low for the 5-bit code k (the 6-bit index 2k), high for the 6-bit index |
| mute | in | When high, every cell bleeds, whatever the code and mode |
| trim_load | in | When high at a rising edge of clk, the three trim codes are loaded |
| qtrim_in[2:0], gtrim_i_in[2:0], gtrim_q_in[2:0] | in | Trim codes to load |
| en_st_i[3:0] to en_bl_q[3:0] | out | The 24 per-cell enables of the macro |
| qtrim[2:0], gtrim_i[2:0], gtrim_q[2:0] | out | Trim codes of the macro |

| Register | Bits | Loaded | Value after reset |
|---|---|---|---|
| quadrant, first-quadrant magnitudes, mute | 2, 8, 1 | every rising edge of clk, from phase, mode and mute | index 0, mute off |
| enables | 24 | every rising edge of clk, from the first stage | code 0 (I cells straight, Q cells bleed) |
| qtrim | 3 | rising edge of clk with trim_load high | 4 |
| gtrim_i | 3 | rising edge of clk with trim_load high | 4 |
| gtrim_q | 3 | rising edge of clk with trim_load high | 4 |

The mode selects the 6-bit index ahead of the first register, which also looks up the
index's place in the first quadrant. The second stage turns those magnitudes into the
quadrant, signs them, applies mute and registers the enables. The table is split this way
to balance the two stages, because with the whole table after the first register the
routed decoder missed setup at the slow corner by 0.48 ns. A new phase code, mode or mute
must be set up before the rising edge that takes it, and the enables change one
clock-to-output delay after the next rising edge, so they follow the inputs two edges
later. The cascode gate drivers in the DACs follow the enables. In the transient
testbench each code is presented half a clock (1.5 ns) before its edge, and the output
phase is fitted over the last 1.25 ns of each 3.0 ns window. Eight codes 45 degrees apart
land within 1.78 degrees of their targets at tt, the worst corner, and within 0.70 degree
at ff_cold (run CI). The last four of them go in as 6-bit indices 32 to 56 with
mode high, and two odd indices follow (9 and 57), so the 6-bit mode passes through the
co-simulated decoder as well. The odd indices land within 0.49 degree of their targets
at ss_hot and 1.43 degrees at tt, the worst corner (run CI).

Phase changes never touch the trim registers. Reset is asynchronous. While rst_n is low,
the macro is held at code 0 with every trim at mid code 4 and mute off. The trim codes of
the part must therefore be loaded again with trim_load after every reset.

## Electrical characteristics

Every figure below names its run. The runs are:

| Run | What was run | Commit | Circuit |
|---|---|---|---|
| CI | `signoff run signoff/ammvec.toml` in `.ci/run` on a clean clone, with every corner, the trim at -40 and 85 C and 1.62 and 1.98 V, and 8 mismatch samples at tt | e4e0389 | every block extracted, the wiring between them estimated; the model fitted from block runs on the same circuit |
| CI schematic | `signoff run signoff/ammvec_schematic.toml` in the same CI run | e4e0389 | schematic |
| CI core | `signoff run signoff/ammvec_core.toml` in the same CI run | e4e0389 | extracted core alone, DACs and bias as schematic |
| CI blocks | `signoff run` of `signoff/qaf.toml`, `signoff/dac.toml` and `signoff/bias.toml` in the same CI run | e4e0389 | each block extracted alone, its next stage as schematic |
| record | `make model-record`, the model bench at every corner from 2.2 to 2.6 GHz in 5 MHz steps | 18756f1 | model, and the transistors at the band points, every block extracted |
| mismatch | `make mismatch`, the mismatch rows at ss_hot and ff_cold with the 8 samples of CI, on the network before its last refit | 88662d8 (ss_hot only) | extracted core, the rest schematic |
| plots | `make datasheet-plots` at tt, 1.8 V and 27 C: the main job (`python -m ammvec.main`) and the sweeps of `python -m ammvec.sweeps`, with the blocks' pictures | 18756f1 | every block extracted, the wiring between them estimated |

Commits 18756f1 and e4e0389 hold the same circuits and layout; the second adds only the
plots and a note.

The least and greatest figures are over the four corners of sign-off: tt (tt, 1.8 V, 27 C),
ss_hot (ss, 1.62 V, 85 C, R and C high), ss_cold (ss, 1.62 V, -40 C, R and C high) and
ff_cold (ff, 1.98 V, -40 C, R and C low). Rows that the specification states at one corner
are given there. Phase and gain come from Sdd21 at 2.3, 2.4 and 2.5 GHz, and each rms
figure is that of the worst frequency. The typical column is tt at 1.8 V and 27 C. The
limits are the specification's unless the row is marked as a project row or a design
target.

| Parameter | Conditions | Least | Typical | Greatest | Limit |
|---|---|---|---|---|---|
| Mean gain over the 32 states after trim | -40 and 85 C, 1.62 and 1.98 V, worst frequency | -0.09 dB at ff_cold, 85 C, 1.62 V (CI) | 1.55 dB (plots) | 3.67 dB at ff_cold, -40 C, 1.98 V (CI) | at least -4 dB at ss_hot (-0.07 dB there, CI) |
| rms phase error over the 32 states after trim | -40 and 85 C, 1.62 and 1.98 V | 1.68 deg at ff_cold, 85 C, 1.62 V (CI) | 1.79 deg at 1.8 V, 27 C (plots) | 2.21 deg at ss_hot, -40 C, 1.62 V (CI) | at most 5.6 deg, stretch 2.8 deg (project row) |
| rms gain error over the 32 states after trim | -40 and 85 C, 1.62 and 1.98 V | 0.28 dB at ss_hot, -40 C, 1.98 V (CI) | 0.33 dB at 1.8 V, 27 C (plots) | 0.33 dB at tt, -40 C, 1.62 V (CI) | at most 1.0 dB |
| rms phase error over the 64 states of the 6-bit mode after trim | -40 and 85 C, 1.62 and 1.98 V | 1.80 deg at ff_cold, 85 C, 1.62 V (CI) | 1.89 deg at 1.8 V, 27 C (plots) | 2.31 deg at ss_hot, -40 C, 1.62 V (CI) | at most 3.5 deg, stretch 2.8 deg (project rows) |
| rms gain error over the 64 states after trim | -40 and 85 C, 1.62 and 1.98 V | 0.29 dB at ss_hot, -40 C, 1.98 V (CI) | 0.34 dB at 1.8 V, 27 C (plots) | 0.35 dB at tt, -40 C, 1.62 V (CI) | at most 1.0 dB (project row) |
| Quadrature error of the cardinal states after trim at 2.3 and 2.5 GHz | -40 and 85 C, 1.62 and 1.98 V | 0.76 deg at ff_cold, 85 C, 1.98 V (CI) | 1.16 deg at 1.8 V, 27 C (plots) | 3.26 deg at ss_hot, -40 C, 1.98 V (CI) | at most 2 deg (design target, missed at ss_hot) |
| Mean phase of the 28 mixing states against the cardinal states' vector sum | 2.4 GHz, -40 and 85 C, 1.62 and 1.98 V | -0.10 deg at ss_hot, -40 C, 1.62 V (CI) | +0.17 deg at 1.8 V, 27 C (plots) | +0.29 deg at ss_hot, -40 C, 1.98 V (CI) | within 0.3 deg (design target) |
| rms phase error after trim, 8 mismatch samples | tt, -40 and 85 C, 1.62 and 1.98 V | | | 1.83 deg at 85 C, 1.98 V, sample 4 (CI) | at most 5.6 deg |
| | ss_hot and ff_cold, same points, only the core drawn | | | 2.59 deg at ss_hot, -40 C, 1.62 V, sample 7 (mismatch) | |
| rms gain error after trim, 8 mismatch samples | tt, -40 and 85 C, 1.62 and 1.98 V | | | 0.36 dB at 85 C, 1.98 V, sample 4 (CI) | at most 1.0 dB |
| | ss_hot and ff_cold, same points, only the core drawn | | | 0.37 dB at ss_hot, 85 C, 1.98 V, sample 3 (mismatch) | |
| rms phase error before trim, 8 mismatch samples | tt, all trims at mid code | 5.64 deg, sample 8 (CI) | | 5.88 deg, sample 7 (CI) | at most 9 deg (stretch) |
| | ss_hot and ff_cold, only the core drawn | | | 4.19 deg at ss_hot (mismatch) | |
| Worst phase error in the transient through the decoder | 8 codes 45 degrees apart, 3.0 ns each | 0.70 deg at ff_cold (CI) | 1.78 deg (CI) | 1.78 deg at tt (CI) | at most 11.25 deg |
| Largest output common-mode step at a code change | the same transient | 104 mV at ff_cold (CI) | 147 mV (CI) | 218 mV at ss_hot (CI) | none |
| Phase of the first 3 ns window after a 30 ns mute, against code 4 before it | code 4, through the decoder, each window fitted over its last 1.25 ns | 0.53 deg at ff_cold (CI) | 0.79 deg (CI) | 0.79 deg at tt (CI) | at most 11.25 deg (project row) |
| Gain of that window against the window 30 ns later | the same transient and fit | 0.34 dB low at ff_cold (CI) | 0.65 dB low (CI) | 1.01 dB low at ss_hot (CI) | within 0.5 dB (design target, missed) |
| Input return loss, every state and mute | 2.3 to 2.5 GHz, at mid trims | 18.5 dB at ss_hot (CI) | 19.1 dB (CI) | 20.7 dB at ff_cold (CI) | at least 10 dB |
| Sdd21 in mute under code 0's | 2.3 to 2.5 GHz | 44.9 dB at ss_hot (CI) | 47.8 dB (CI) | 49.4 dB at ff_cold (CI) | at least 30 dB (project row) |
| Noise figure, code 4 | 2.4 GHz | 8.72 dB at ff_cold (CI) | 11.13 dB (CI) | 13.17 dB at ss_hot (CI) | at most 15 dB |
| Noise figure, worst of codes 4, 12, 20 and 28 | 2.4 GHz | 10.60 dB at ff_cold (CI) | 12.64 dB (CI) | 14.56 dB at ss_hot (CI) | none |
| Supply current, highest-current state | both gain trims at 7 | | 12.6 mA (CI) | | at most 14 mA at tt |
| Supply current in mute | both gain trims at 7 | | 12.6 mA (CI) | | none |
| Output 1 dB compression point | codes 0 and 4, into 100 ohm differential | | -10.83 dBm (CI) | | above -10 dBm (stretch, missed) |
| Quadrature trim reach each side of mid code | 2.4 GHz | 9.8 deg at ff_cold (CI) | 11.6 deg (CI) | 13.0 deg at ss_cold (CI) | at least 8 deg |
| Largest quadrature step of one qtrim code | 2.4 GHz | 3.64 deg at ff_cold (CI) | 4.25 deg (CI) | 4.99 deg at ss_cold (CI) | none |
| qtrim code that nulls quadrature | 2.4 GHz | 2 at ss_cold and ff_cold (CI) | 3 (CI) | 3 at ss_hot (CI) | 3 to 5 at tt (project row) |
| Gain trim reach each side of mid code, smaller of both DACs | 2.4 GHz | 1.77 dB at ss_hot (CI) | 2.23 dB (CI) | 2.23 dB at tt (CI) | at least 1.0 dB |
| Rollett K of the I cascode, every state | 0.1 to 10 GHz | 14.7 at ff_cold (CI) | 19.5 (CI) | 24.5 at ss_hot (CI) | above 1 |
| Rollett K of the Q cascode, every state | 0.1 to 10 GHz | 127 at ff_cold (CI) | 164 (CI) | 207 at ss_hot (CI) | above 1 |
| I channel gain of the core alone, code 0 | 2.4 GHz, into 100 ohm differential | -0.17 dB at ss_hot (CI core) | 1.41 dB (CI core) | 3.46 dB at ff_cold (CI core) | -0.5 to 4.7 dB (project row) |
| Quadrature of the drawn network alone at mid codes, loaded by the schematic core | 2.4 GHz, code 0 | -4.56 deg at ff_cold (CI blocks) | -3.05 deg (CI blocks) | -3.05 deg at tt (CI blocks) | -6.0 to -1.5 deg (project row) |
| Worst ratio of neighbouring DAC tail currents | code 0, mid gain trim | 2.000 (CI blocks) | 2.000 (CI blocks) | 2.000 (CI blocks) | 1.99 to 2.01 (project row) |
| DAC unit current | code 0, mid gain trim | 154.6 uA at ss_cold (CI blocks) | 165.9 uA (CI blocks) | 166.7 uA at ff_cold (CI blocks) | none |
| DAC reference current from the bias | DC | 93.1 uA at ss_cold (CI blocks) | 100.5 uA (CI blocks) | 102.4 uA at ff_cold (CI blocks) | 90 to 106 uA (project row) |
| Input common mode vg | DC | 1104 mV at ff_cold (CI blocks) | 1170 mV (CI blocks) | 1243 mV at ss_cold (CI blocks) | none |
| Smallest saturation margin in code 4, every supported gain-trim pair | DC | 103.0 mV at ss_hot, input pairs (CI schematic) | 146.5 mV (CI schematic) | 166.1 mV at ss_cold (CI schematic) | at least 50 mV (project row) |
| DC branch current against binary weight, codes 0, 4, 8 and 16 | DC | | | 0.021 % at ss_hot (CI schematic) | at most 5 % (project row) |
| Area of the drawn blocks | | | core 12806 um², network 23100 um², DAC 5238 um² (two placed), bias 2452 um² (CI core, CI blocks) | | none |
| Antenna violations of the drawn blocks | kit's Magic antenna rules | | 0 in every block (CI core, CI blocks) | | 0 (project rows) |

### Model against transistors

The model (`python/ammvec/model.py`) is fitted at each corner from block runs on the
circuit above, trimmed by the same procedure on its own cardinal states, and compared
with the transistor states at the same trim codes. CI runs it at tt for the model's row.
The other corners come from the record run, whose tt figures equal CI's.

| Parameter | Least | Typical | Greatest | Limit |
|---|---|---|---|---|
| Difference of rms phase error, model against transistors, worst of 2.3, 2.4 and 2.5 GHz | 0.12 deg at tt (CI) | 0.12 deg (CI) | 0.32 deg at ff_cold (record) | within 1.0 deg at tt |
| rms phase error after trim, model, 32 states | 1.51 deg at ff_cold (record) | 1.67 deg (CI) | 2.36 deg at ss_cold (record) | none |
| rms phase error after trim, model, 64 states | 1.65 deg at ff_cold (record) | 1.79 deg (CI) | 2.46 deg at ss_cold (record) | none |
| Noise figure at code 4, model | 8.55 dB at ff_cold (record) | 10.97 dB (CI) | 13.04 dB at ss_hot (record) | none |
| DAC step error, worst step of either DAC against its mean step, from the cells' gains | 0.043 LSB at ss_hot (CI) | 0.064 LSB (CI) | 0.109 LSB at ff_cold (CI) | at most 0.25 LSB (project row) |

### Decoder

| Parameter | Value | Run |
|---|---|---|
| Testbench mismatches against the table, vectors checked | 0 of 1525 | CI, register level in Icarus |
| Unknown output bits after reset with every input unknown | 0 | CI, register level in Icarus |
| Worst setup slack, slow and fast Liberty, 5 % derate, 3.0 ns clock | 0.101 ns (slow corner, phase[2] to the first stage) | CI, routed |
| Worst hold slack, same conditions | 0.225 ns (fast corner, reset removal) | CI, routed |
| Router and DRC violations | 0 | CI, routed |
| Standard cells (with 52 well taps, without fillers), cell area, core area | 299, 3002 um², 4444 um² | `make flow`, commit f036714 |

The flow uses the kit's ss, 100 C, 1.60 V and ff, -40 C, 1.95 V views, the nearest to the
specification's range. The slow view is harsher than 1.62 V, and the fast view is 30 mV
below the highest supply, so hold at 1.98 V is not timed.

## Output common mode

The follower gates are AC-coupled from the sum nodes and biased at VDD, so in a settled
state the output common mode is one follower's gate-source voltage below VDD and does not
depend on the phase code. The figures below are over the 32 states at mid trims, from the
headroom testbench (run CI schematic). That testbench reads devices by their schematic
names, so it runs on the schematic.

| Corner | Output common mode (mV) | Spread over the 32 settled states (mV) |
|---|---|---|
| tt | 920 | 0 |
| ss_hot | 732 | 0 |
| ss_cold | 681 | 0 |
| ff_cold | 1127 | 0 |

This holds at DC only. The sum nodes fall by about 190 mV in a 45 degree state (22 units
routed against 15), and at a code change between a cardinal and a 45 degree state that
step passes through the coupling MIMs to the follower gates. It then decays with the
bias resistor's time constant, about 5 kohm against 1.9 pF. Read from the output common
mode's recovery in the unmute transient of the CI run of commit b6d8309 (only the core
drawn), it is 11 ns at tt, 14 ns at ss_hot, 13 ns at ss_cold and 8 ns at ff_cold (a fit
over the ten windows after unmute). The eight-code transient prints the largest step of
the output common mode across a code change, taken between the last 1.25 ns of the clock
periods on each side of it: 147 mV at tt and 104 to 218 mV over the corners (run CI). Over
the eight codes, each held for one clock, the common mode moves up and down around its
settled level: at tt it read 810 to 973 mV in the fitted part of the windows against
909 mV at the operating point (the waveform of the CI run of commit b6d8309).

Mute moves every unit out of the loads, so the sum nodes rise, and the step reaches the
outputs as well. In the unmute transient, which mutes from code 4, the output common mode
rose by 233 mV (ff_cold) to 390 mV (ss_hot) at mute and was back within 20 to 73 mV of
its level before the mute 30 ns later (waveforms of the CI run of commit b6d8309). The
unmute then drops the output common mode by 253 mV (ff_cold) to 452 mV (ss_hot), 331 mV
at tt, and 30 ns later the common mode is still 9 to 57 mV under its operating-point
level, or between 2 mV above and 37 mV under its level just before the mute (run CI, the
bench's figures checked against its unmute waveforms). The lowest instant of
either output is 0.18 V at ss_hot and 0.17 V at ss_cold, about 0.4 ns after the output
common mode's steepest fall at unmute, where the follower sinks keep little margin (the
unmute waveforms of run CI; 0.20 V in the run of commit b6d8309). At tt it is 0.38 V and
at ff_cold 0.64 V.

The next stage should load the outputs with 100 ohm differential, as every testbench here
does, with no common-mode path. A common-mode termination behind a DC block once took the
followers out of class A (see the note "Transient load took the followers out of class A").

## Trim

### Supported gain-trim pairs

Only pairs with gtrim_i + gtrim_q from 7 to 9 are supported. The 45 degree states route 22
of the 30 units into the loads, and two high gain codes together would then run the
followers and cascodes out of headroom. The trim procedure keeps to these pairs, and the
headroom testbench checks every one of them in code 4.

| gtrim_i + gtrim_q | Pairs (gtrim_i/gtrim_q) |
|---|---|
| 7 | 0/7, 1/6, 2/5, 3/4, 4/3, 5/2, 6/1, 7/0 |
| 8 | 1/7, 2/6, 3/5, 4/4, 5/3, 6/2, 7/1 |
| 9 | 2/7, 3/6, 4/5, 5/4, 6/3, 7/2 |

A higher gtrim code gives a larger unit current and more gain in its channel. A higher
qtrim code puts more capacitance across the Q outputs and moves the quadrature error
down (at tt from +10.2 degrees at code 0 to -17.8 degrees at code 7, run CI).

### Trim procedure

The trim is run once per part at 1.8 V and 27 C, with the part driven by ammvec_ctrl and
iref at 100 uA. A four-port network analyser with 50 ohm single-ended ports (100 ohm
differential) is placed on in_p, in_n, out_p and out_n, with the outputs DC-blocked. Every
state is measured at 2.3, 2.4 and 2.5 GHz and converted to Sdd21.

1. Measure the cardinal states: codes 0 and 16 at every gtrim_i code and at every qtrim
   code, codes 8 and 24 at every qtrim code and at every gtrim_q code, with the other
   trims at mid code 4. This is 60 states. The I states are taken at every qtrim code
   too, because the Q bank loads the input node that both arms share and turns the I arm
   by up to about 1.5 degrees a code.
2. For each trim code, form the arm vectors A_I = (S0 - S16)/2 and A_Q = (S8 - S24)/2.
   The quadrature error is the angle of A_Q conj(A_I) e^(-j pi/2), with both arms taken at
   the same qtrim code, and the imbalance is 20 log10 |A_Q/A_I|.
3. Reject the part if the imbalance at mid codes is beyond 3 dB, or if the code that nulls
   quadrature or imbalance lies more than one step past an end code.
4. For every qtrim code and every supported gain-trim pair, predict all 32 states from the
   measured arm vectors, and take the triple with the smallest rms phase error at the worst
   frequency. Triples within 0.05 degree of the best are separated by the smaller rms gain
   error.
5. Load the three codes with trim_load and measure codes 0, 8, 16 and 24 once more to
   confirm the quadrature error and imbalance.
6. Store the codes, and load them after every reset.

Every phase difference is taken as the angle of a product with a conjugate, so a wrap
through 180 degrees never reads as a 360 degree error. `python -m ammvec.procedure --out
DIR` runs these steps on the simulated part at tt, and the trim testbench runs them at each
corner and mismatch sample.

The trim testbench chose these codes (run CI). The solve is made at 1.8 V and 27 C, so
ss_cold, which shares the process, R and C of ss_hot, gets the same codes as ss_hot.

| Corner | Quadrature error at mid codes, 2.4 GHz | Imbalance at mid codes, 2.4 GHz | qtrim | gtrim_i | gtrim_q | Confirmed, worst over the band |
|---|---|---|---|---|---|---|
| tt | -6.01 deg | +1.00 dB | 2 | 5 | 3 | 1.16 deg, 0.69 dB |
| ss_hot | -7.09 deg | +1.71 dB | 2 | 6 | 3 | 3.16 deg, 0.40 dB |
| ff_cold | -6.30 deg | -0.10 dB | 2 | 4 | 4 | 0.88 deg, 0.62 dB |

The quadrature error left after the trim is largest at the band edges. The network is
fitted to hold quadrature across the band, but at the slow corner its slope is still about
4 degrees from 2.3 to 2.5 GHz, and the trim's steps of 3.6 to 5 degrees can leave the
centre up to half a step off. The drawn network reads about 6 degrees low at mid codes,
so every corner trims at qtrim 2 (the note on the drawn network's offset).

## Touchstone views

For system simulation the macro is given as one Touchstone file per state and corner. Each
file holds the single-ended 4-port S-parameters of the whole macro after trim, with a 50 ohm
reference on every port, from 1 to 4 GHz in 10 MHz steps (301 points). The files are written
by scikit-rf in Touchstone 1.0, as real and imaginary parts with the frequency in GHz.

| Port | Net |
|---|---|
| 1 | in_p |
| 2 | in_n |
| 3 | out_p |
| 4 | out_n |

Each corner has 65 files: the 64 states of the 6-bit mode and mute. Index n targets
n x 5.625 degrees, and index 2k has the weights of the 5-bit code k, so the 5-bit states are
the even files. Mute steers every cell to bleed.

| File | State |
|---|---|
| `build/touchstone/CORNER/ammvec_CORNER_phase6_NN.s4p` | 6-bit index NN, 00 to 63 |
| `build/touchstone/CORNER/ammvec_CORNER_mute.s4p` | mute |
| `build/touchstone/CORNER/run.txt` | the command, commit, trim codes and run time of the corner's run |

All files of a corner share one set of trim codes. They are solved as in test: the cardinal
states are measured at 1.8 V and 27 C on the corner's process, res and cap, and the codes are
then held while every state is simulated at the corner's own supply and temperature. The
comment lines at the top of each file give the ports, the state with its target and its I and
Q weights, the corner with its conditions, the trim codes and the commit that made it.

| Corner | Process, res and cap | Supply | Temperature |
|---|---|---|---|
| tt | tt, typical | 1.8 V | 27 C |
| ss_hot | ss, high | 1.62 V | 85 C |
| ss_cold | ss, high | 1.62 V | -40 C |
| ff_cold | ff, low | 1.98 V | -40 C |

Note that the outputs are measured through 100 pF series DC blocks, as in every S-parameter
testbench of the project (0.66 ohm of reactance at 2.4 GHz), and that the files include them.

### Using the files

The files load directly into scikit-rf. Its `se2gmm(p=2)` pairs ports 1 with 2 and 3 with 4,
plus side first, which is already the file's order, so no renumbering is needed. The
differential ports then have a 100 ohm reference, which is the source and load the macro is
specified for. The conversion works in place.

```python
import skrf

network = skrf.Network("build/touchstone/tt/ammvec_tt_phase6_08.s4p")
network.se2gmm(p=2)
sdd21 = network.s[:, 1, 0]
sdd11 = network.s[:, 0, 0]
```

A state's phase is read against index 0 of the same corner. For example, at tt Sdd21 of
`ammvec_tt_phase6_08.s4p` (the 5-bit code 4) leads `ammvec_tt_phase6_00.s4p` by 43.54 degrees
at 2.4 GHz (run of commit f18c2bf), 1.46 degrees short of its 45 degree target.

### Which run made them

The files are never committed. `make touchstone` writes them for the four corners, two at a
time (about 3 minutes in all), and makes a corner again only when its circuit, a bench, the
Python or the run's configuration has changed. Each corner is one run of the `touchstone`
bench of `crossings/touchstone.toml` under `signoff sim`, which trims, simulates the 65 states
in one ngspice run, writes the files and reads every one back with scikit-rf before it ends.

The figures below come from `make touchstone` on commit f18c2bf. The core is simulated from
its extraction (Magic, capacitance only), with the network, the DACs and the bias as
schematic and lumped Q = 10 inductors, as the main sign-off configuration then did. They
were not made again with every block drawn; `make touchstone` now simulates the four
blocks' extractions, as `crossings/touchstone.toml` lists them.

| Corner | qtrim, gtrim_i, gtrim_q | Sdd21, index 0, 2.4 GHz | Phase error of index 8 at 2.4 GHz | Mute under index 0, least over 2.3 to 2.5 GHz | Run time, one core |
|---|---|---|---|---|---|
| tt | 4, 5, 4 | 2.51 dB | -1.46 deg | 48.2 dB | 113 s |
| ss_hot | 3, 5, 3 | 0.37 dB | +0.35 deg | 46.7 dB | 120 s |
| ss_cold | 3, 5, 3 | 2.61 dB | -0.06 deg | 48.4 dB | 124 s |
| ff_cold | 4, 3, 4 | 3.91 dB | -0.91 deg | 48.6 dB | 192 s |

The writer was checked against the trim bench at tt on an earlier network (commit e74a36b,
`signoff sim signoff/ammvec.toml trim --corner tt`). Sdd21 of indices 0 and 8 agreed with
its table of codes 0 and 4 at 2.3, 2.4 and 2.5 GHz to the table's last digit (0.001 dB and
0.001 degree), and Sdd11 of index 0 agreed with the return-loss bench at tt to the seven
digits that ngspice prints. That comparison was not repeated on the present network, and
the other corners were not compared with a trim run.

## Plots

The plots are drawn by `make datasheet-plots`, which makes its own runs at tt with every
block extracted (the wiring between the blocks estimated) and labels each plot with the
run that made it.

![Gain and phase error of the 32 states after trim at tt](datasheet/gain_tt.png)

Gain and phase error of every state after trim at 2.3, 2.4 and 2.5 GHz, from the main job
(`python -m ammvec.main`) in `make datasheet-plots` at commit 18756f1, tt, every block
extracted. The trim chose qtrim 2 and gtrim 5/3 here, and the rms phase error is 1.79, 0.83
and 0.89 deg at 2.3, 2.4 and 2.5 GHz. The gain ripple follows the magnitudes of the
weight table, which run from 14.4 units (codes 3, 5, 11 and the like) to 15.6 units (the
45 degree states). The phase error repeats every 16 codes, which is the pattern of the
quadrature error and imbalance that the trim leaves at the band edges.

![Sdd21 of the 32 states after trim at tt](datasheet/polar_tt.png)

The same states on a polar plot, from the same run.

![Input return loss at tt](datasheet/return_loss_tt.png)

Input return loss from 2.0 to 2.8 GHz at mid trims for every fourth code, and the least over
all 32 codes, from `python -m ammvec.sweeps s11` in `make datasheet-plots` at commit
18756f1, tt, every block extracted. The band is shaded. The least over the band is
19.1 dB, and the 32 codes lie within 0.5 dB of each other, because the input devices carry their full
current in every state.

![Noise figure against phase code at tt](datasheet/noise_figure_tt.png)

Noise figure at 2.4 GHz of all 32 codes at mid trims, from `python -m ammvec.sweeps noise`
in `make datasheet-plots` at commit 18756f1, tt, every block extracted. Code 4 reads
11.13 dB here. The sweep and the testbench keep their source
resistors quiet and add the source's noise at T0 from the gain. Before commit e11eb31 the
testbench gave them temp=16.85, which ngspice 45 takes as 16.85 degrees above the nominal
27 C, so they sat at 317 K at every corner and the testbench read 0.02 to 0.05 dB high.
The quietest states are codes 8 and 24 (10.87 and 10.89 dB), where the I amplifier bleeds
every cell. The noisiest are codes 13 and 29 (13.0 dB), beside the noisy diagonal of codes
12 and 28. Before the line resistor was restored (commit a8fbe46) the
quietest were codes 0 and 16 (10.39 dB), where the Q amplifier bleeds every cell.

![rms phase error after trim against frequency, model, every corner](datasheet/phase_rms_model.png)

rms phase error over the 32 states after trim from 2.2 to 2.6 GHz at each corner, from the
model (`make model-record` at commit 18756f1, 81 points, model fitted from block runs with
every block extracted). The trim is solved on 2.3, 2.4 and 2.5 GHz at 1.8 V and 27 C, and
each corner is then predicted at its own supply and temperature. Inside the band the worst
is 2.36 deg (ss_cold, 2.5 GHz). Outside it the error grows to 3.5 deg at 2.2 GHz at ff_cold
and 4.4 deg at 2.6 GHz at ss_cold. With only the core drawn (commit a4e4eec) the worst was
1.81 deg inside the band, and the drawn network's parasitics account for most of the rise
at the slow corners (the note on the drawn network's offset).

![rms phase error of the 6-bit mode after trim against frequency, model and transistors](datasheet/phase_rms_6bit_model.png)

The same for the 64 states of the 6-bit mode, from the same run, with the transistors'
figure at 2.3, 2.4 and 2.5 GHz beside it (the model bench's own transistor check, at each
corner's supply and temperature with the model's trim codes). Inside the band the model
reads at most 2.46 deg (ss_cold, 2.5 GHz) and the transistors at most 2.31 deg (ss_cold,
2.5 GHz), against 3.5 deg for the project row. The 6-bit table alone leaves 0.76 deg rms.

![ammvec_core as drawn](datasheet/ammvec_core.png)

The drawn core, from `layout/picture.py` on the layout of commit 18756f1 in
`make datasheet-plots`. The two rows of 15 amplifier units sit left of the loads and the
followers, with the cascode gate and tail buses in the channel between the rows. The two
large MIMs at the right couple the sum nodes to the follower gates.

![qaf as drawn](datasheet/qaf.png)

The drawn network, from the same run. The coupling capacitors stand at the left beside
the input and inductor ports, the Q line resistor's 24 segments a side lie in three rows
next to the axis, and the fixed I capacitor, the Q shunt and the three trim units straddle
the axis at the right, where both outputs leave for the core. The p half is the n half
mirrored about the axis.

![dac as drawn](datasheet/dac.png)

The drawn DAC, from the same run. The 15 tail units, each five 9 um fingers, lie in four
rows of four slots about the reference diode's row at the centre, with a dummy finger at
each row end. The trim switches and inverters
sit at the left and the twelve gate drivers in a column at the right, towards the core.

![bias as drawn](datasheet/bias.png)

The drawn bias, from the same run. The two decoupling MIMs fill the top, and the pfet
mirror strip, the reference and nfet mirror and the replica with its level resistor lie
below them.
