# ammvec

ammvec is a 5-bit vector-sum phase shifter hard macro for one receive element of a
2.4 GHz phased-array radio on SKY130, running from 1.8 V (1.62 to 1.98 V, -40 to 85 C).
A differential RLC quadrature all-pass network splits the 100 ohm input into I and Q.
Two current-steering cascode amplifiers weight I and Q with signed 4-bit codes and sum
their drain currents into one shared resistive load, and source followers drive a
100 ohm differential next stage. A 3-bit MIM trim on the Q arm and a 3-bit gain trim in
each current DAC are set once per part by a trim procedure that measures the four
cardinal states, as a tester with a network analyser would. A registered decoder
(SystemVerilog) turns the 5-bit phase code, or a 6-bit code in its 6-bit mode, into the
per-cell enables, and mutes the element for array calibration.

```
 in_p/in_n --|C|--+------- qaf -------+-- i_p/i_n --> vm_amp I --+
 100 ohm      AC  | RLC all-pass,     |                          +-- sum_p/sum_n --> combiner --> out_p/out_n
              vg -+ qtrim[2:0] on Q   +-- q_p/q_n --> vm_amp Q --+   (R_D loads,      (source     100 ohm diff
                                                        ^    ^        shared)          followers)
 iref --> bias --> vg, vsf, ibias --> dac I, dac Q: binary tails, cascode gate drivers, gtrim[2:0] each
 phase[5:0], mode, mute, trims --> ammvec_ctrl (SystemVerilog) --> per-cell enables, trim lines
```

What sets the design apart is the amplifier. Each binary cell has its own input pair,
and each side of it splits into three cascodes that share the input drain: straight to
the load, cross to the other load (the commutating pair for sign) and bleed to VDD.
Exactly one is on. The input devices carry their full current in every state, so the
load that the quadrature network sees does not move with the phase code, and a passive
network that is centred once stays centred for all 32 states.

The states that mix I and Q route up to 22 of the 30 units into the loads, against 15 in
a cardinal state, so the sum nodes' common mode falls by about 190 mV in the 45 degree
states. The followers take only the signal: each follower gate is AC-coupled from its sum
node through a MIM and biased at VDD, so in a settled state the followers and their
sinks sit at one operating point whatever the code. At a code change the sum nodes' step
still passes through the coupling MIMs and decays with a time constant of 8 to 14 ns
(the datasheet's section on the output common mode has the figures). A small nfet varactor on each sum node, biased near
threshold, loses about as much capacitance as the cascode drains gain when the common
mode falls. Together they keep the mixing states within 0.3 degree of the vector sum of
the cardinal states after trim.

The network's values are fitted by `python/ammvec/network_fit.py` against the gates'
load, measured on the extracted core at every corner and at each supply and temperature
point of the trim, so that I and Q stay in quadrature across the band and not only at
2.4 GHz. A series resistor in the Q line (24 res_high_po segments, about 21 ohm at tt)
equalises the I and Q gain, at a cost of 0.34 to 0.39 dB of noise figure (noise bench,
extracted core, with and without it on commit 4fa6e35), and the two Q shunt
resistor halves join directly, with no blocking MIM, because q_p and q_n both sit at vg
through the series inductors. The note on flat quadrature has the fit and what is left.
Once the network was drawn, its four lumped inductors were refitted around the extracted
network and blocks (run fit11, `--drawn`: li 5.65 nH, lq 4.75 nH), because the drawn
resistor heads load the Q arm (the note on the drawn network's offset).

The phase convention: Sdd21 advances by 11.25 degrees per code. I leads Q by 90
degrees, so code 0 is I through the straight path, code 8 is Q through the cross path,
code 16 is I through cross and code 24 is Q through straight.

The trim procedure measures codes 0 and 16 at every qtrim and gtrim_i code and codes 8
and 24 at every qtrim and gtrim_q code (60 states), because the Q bank loads the input
node that both arms share and so turns the I arm as well. It splits every I/Q gain
correction between the two DACs, so the supported gain-trim pairs are those with
gtrim_i + gtrim_q from 7 to 9 (21 pairs, 4/4 among them). Two high codes together are not supported, because the 45 degree states
route 22 of 30 units into the loads and would then run out of headroom. The headroom
bench checks every supported pair in code 4.

## Results

The figures below come from one whole `signoff run` of each configuration in `.ci/run` on a
clean clone of commit e4e0389. In `signoff/ammvec.toml` every block (the network, the core,
both DACs and the bias) is simulated from its extraction (Magic, capacitance only), with
the four lumped Q = 10 inductors of the network and the wiring between the blocks
estimated from the planned floorplan, because the top level is not drawn yet. So these are
not the figures of a fully extracted macro. The model's row compares the model, fitted
from block runs on the same circuit, with the transistor circuit. The decoder's rows come
from its register-level benches in Icarus and from the routed decoder. The last column is
the CI run of commit b6d8309, where only the core was drawn and the network, the DACs and
the bias were simulated as schematics.

| Row | Limit | Every block extracted, worst | Where | Only the core drawn (b6d8309) |
|---|---|---|---|---|
| rms phase error over 32 states after trim, -40 to 85 C, 1.62 to 1.98 V | at most 5.6 deg | 2.21 deg | ss_hot, -40 C, 1.62 V | 2.16 deg |
| rms phase error after trim at half a 6-bit step (stretch project row `phase_rms_fine`) | at most 2.8 deg | 2.21 deg | ss_hot, -40 C, 1.62 V | 2.16 deg |
| rms gain error over 32 states after trim | at most 1.0 dB | 0.33 dB | tt, -40 C, 1.62 V | 0.32 dB |
| rms phase error over the 64 states of the 6-bit mode after trim (project row `phase_rms_6bit`) | at most 3.5 deg | 2.31 deg | ss_hot, -40 C, 1.62 V | 2.25 deg |
| the same at half a 6-bit step (stretch project row `phase_rms_6bit_fine`) | at most 2.8 deg | 2.31 deg | ss_hot, -40 C, 1.62 V | 2.25 deg |
| rms gain error over the 64 states after trim (project row `gain_rms_6bit`) | at most 1.0 dB | 0.35 dB | tt, -40 C, 1.62 V | 0.33 dB |
| rms phase error after trim, 8 mismatch samples | at most 5.6 deg | 1.83 deg | tt, 85 C, 1.98 V, sample 4 | 2.12 deg |
| rms gain error after trim, 8 mismatch samples | at most 1.0 dB | 0.36 dB | tt, 85 C, 1.98 V, sample 4 | 0.35 dB |
| mean gain over 32 states, ss_hot at 85 C and 1.62 V | at least -4 dB | -0.07 dB | ss_hot | -0.27 dB |
| input return loss, every state and mute at mid trims, 2.3 to 2.5 GHz | at least 10 dB | 18.5 dB | ss_hot | 19.5 dB |
| Sdd21 in mute under code 0's, 2.3 to 2.5 GHz (project row `mute_isolation`) | at least 30 dB | 44.9 dB | ss_hot | 45.8 dB |
| noise figure at 2.4 GHz, 45 degree state | at most 15 dB | 13.17 dB | ss_hot | 13.25 dB |
| supply current, highest-current state (both gain trims at 7) | at most 14 mA | 12.6 mA (12.6 mA in mute) | tt | 12.5 mA |
| quadrature trim reach each side of mid code | at least 8 deg | 9.8 deg | ff_cold | 9.8 deg |
| gain trim reach each side of mid code | at least 1.0 dB | 1.77 dB | ss_hot | 1.81 dB |
| Rollett K, I and Q cascodes, 0.1 to 10 GHz, every state | above 1 | 14.7 (I), 127 (Q) | ff_cold | 15.3 (I), 118 (Q) |
| transient with the decoder, 8 codes 45 degrees apart, worst phase error fitted over the last 1.25 ns of each 3 ns hold | at most 11.25 deg | 1.78 deg at tt, the worst corner | tt | 1.72 deg at tt, 2.01 deg worst |
| first 3 ns window after a 30 ns mute against code 4 before it, fitted over the last 1.25 ns of each window (project row `unmute_phase_error`) | at most 11.25 deg | 0.79 deg | tt | 1.09 deg |
| model rms phase error against the transistors | within 1.0 deg | 0.12 deg | tt | 0.04 deg |
| DAC step error from the cells' gains (project row, `dac_step` bench) | at most 0.25 LSB | 0.11 LSB | ff_cold | 0.12 LSB |
| decoder bench mismatches against the table, vectors checked | 0, at least 32 | 0 of 1525 | register level | 0 of 1525 |
| unknown outputs after reset in Icarus | 0 | 0 | register level | 0 |
| routed decoder, worst setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.101 ns, 0.225 ns | slow corner, fast corner | 0.101 ns, 0.225 ns |
| routed decoder, router and DRC violations | 0 | 0 |  | 0 |
| rms phase error before trim under mismatch (stretch) | at most 9 deg | 5.88 deg | tt, sample 7 | 2.42 deg |
| output 1 dB compression (stretch) | above -10 dBm | -10.83 dBm, missed | tt | -11.20 dBm, missed |
| qtrim code that nulls quadrature (project row) | 3 to 5 | 3 | tt | 4 |
| quadrature at mid codes of the drawn network alone (project row `network_quadrature`, `signoff/qaf.toml`) | -6.0 to -1.5 deg | -3.05 to -4.56 deg | tt, ff_cold | not drawn |
| worst ratio of neighbouring DAC tails (project row `tail_binary_ratio`, `signoff/dac.toml`) | 1.99 to 2.01 | 2.000 | every corner | not drawn |
| lower DAC reference current of the drawn bias (project row `dac_reference_current`, `signoff/bias.toml`) | 90 to 106 uA | 93.1 to 102.4 uA | ss_cold, ff_cold | not drawn |
| I channel gain of the core alone, code 0 (project row, `signoff/ammvec_core.toml`) | -0.5 to 4.7 dB | -0.17 to 3.46 dB | ss_hot, ff_cold | -0.21 to 3.36 dB |
| antenna violations of each drawn block, kit's Magic rules (project row `antenna` of each block's configuration) | 0 | 0 in every block | tt | not counted |
| steering, DC branch currents against binary weight (project row, schematic) | at most 5 % | 0.021 % | ss_hot | 0.021 % |
| saturation margin, code 4, every supported trim pair (project row, schematic) | at least 50 mV | 103 mV | ss_hot, input pairs | 96.2 mV |

The steering and saturation rows run in `signoff/ammvec_schematic.toml` on the schematic,
because they read devices by their schematic names. The saturation margin rose because the
bias now simulates its mirrors in their drawn fingers (the note on the bias mirror fingers).

Two design targets of the accuracy work are printed by the trim bench beside its rows,
with no row of their own:

| Figure (trim bench) | Target | Worst in CI | Where | Only the core drawn (b6d8309) |
|---|---|---|---|---|
| quadrature error of the cardinal states after trim at 2.3 and 2.5 GHz (`quadrature_edge_max_deg`) | at most 2 deg | 3.26 deg | ss_hot, -40 C, 1.98 V | 2.97 deg at ss_hot, 85 C, 1.98 V |
| mean phase of the 28 mixing states against the cardinal states' vector sum at 2.4 GHz (`mixing_offset_deg`) | within 0.3 deg either way | +0.29 deg | ss_hot, -40 C, 1.98 V | +0.26 deg |

The mixing target is met at every corner and point. The band-edge target is met at tt
(0.88 to 1.24 deg) and ff_cold (0.76 to 1.00 deg) and missed at ss_hot (2.83 to 3.26 deg),
where the loaded network's slope does not track the poly resistors and MIMs. The drawn
network's resistor heads load the Q arm (the note on the drawn network's offset), and the
refit of the lumped inductors around the extracted network (fit11) flattened the band
again but not to the schematic network's figures. The note on flat quadrature has the
earlier fit, its attempts and what is left.

The mismatch rows were also run once outside CI at ss_hot and ff_cold with CI's eight
samples and sweep (`make mismatch`, on the extracted core). At ss_hot (commit 88662d8)
the worst figures are 2.59 deg of rms phase error after trim (-40 C, 1.62 V, sample 7),
0.37 dB of rms gain error (85 C, 1.98 V, sample 3) and 4.19 deg before trim (-40 C,
1.98 V, sample 1), against 3.91 deg, 0.47 dB and 4.88 deg before. The ff_cold corner was
not rerun on this circuit: its first run was starved of CPU beside a CI run and 8 of its
32 runs hit signoff's time limit, and its second run had not finished at the end of the
session. Before this work ff_cold read at most 3.03 deg and 0.41 dB.
`doc/mismatch.rst` has the table. Neither corner was rerun on the network's last refit. On
it, the eight samples at ss_hot, -40 C, 1.62 V read 1.76 to 2.00 deg of rms phase error
after trim and 0.30 to 0.34 dB of gain error (the note on flat quadrature names the runs).

Every block's shortest bench, with the trim and the transient, was run once at the four
crossings of the specification's ranges (`make crossings`, `doc/crossings.rst`, commits
4084269 and a8fbe46, which differ in no circuit or bench, on the network before its last
refit, and not rerun since). Every row is met there. The
tightest are the saturation margin at ss_rc_low (58.8 mV against 50 mV) and the
quadrature trim reach at ss_rc_low (9.2 deg against 8 deg). Two earlier runs missed, and
both were mended: the trim refused to trim with low res and cap before the network was
re-centred, and the tail sinks kept only 12.9 mV with res low at 85 C before the tail
level was raised.

Corners: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, R and C high), ss_cold
(ss, 1.62 V, -40 C, R and C high), ff_cold (ff, 1.98 V, -40 C, R and C low). The
trim rows are run at each of -40 and 85 C with 1.62 and 1.98 V after a solve at 1.8 V
and 27 C, and the mismatch rows trim each of 8 fixed-seed samples on its own.

Project rows sit beside the specification's. `steering` holds the DC current of every
straight, cross and bleed branch at codes 0, 4, 8 and 16 within 5 % of its binary weight,
and a driver of the wrong polarity fails it by 100 %. `headroom` holds the smallest
vds - vdsat of the input pairs, the cascodes that are on, the tail sinks, the followers and
the follower sinks at 50 mV or more in code 4, over every supported gain-trim pair.
`quad_null_code` holds the qtrim code that nulls quadrature at tt between 3 and 5.
`dac_step_error` holds each DAC's worst step at 0.25 LSB, from the cells' gains as the
model fits them. `phase_rms_fine` is a stretch row at 2.8 degrees, half a 6-bit step, on
the trim bench's runs of the specification's row, so it adds none, and the three 6-bit
rows use the same runs. `mute_isolation` and `unmute_phase_error` hold mute (see below).
The steering and headroom benches read devices by their schematic names, which the
extracted blocks do not keep, so they and the driver fault run in a second configuration,
`signoff/ammvec_schematic.toml`, that always simulates the schematic.

The polar plot below is from the main job (`python -m ammvec.main`, the trim procedure at
tt, then all 32 states) as `make datasheet-plots` ran it on commit 18756f1, every block
extracted.

![Sdd21 of the 32 states after trim at tt](doc/datasheet/polar_tt.png)

## Mute and the 6-bit mode

Mute steers every cell to bleed. Every input pair keeps its current, so the supply current
and the network's load stay as in any state: the idd bench reads 12.61 mA in mute at tt
against 12.60 mA in the highest-current state, and the return-loss bench includes mute
among its states. Sdd21 in mute lies 44.9 to 49.4 dB under code 0's over 2.3 to 2.5 GHz
(project row `mute_isolation`, at least 30 dB, return-loss bench). These figures come
from the CI run of the Results, every block extracted.

Mute moves every unit out of the loads, so the sum nodes rise, and the step reaches the
outputs through the coupling MIMs. After a 30 ns mute the unmute drops the output common
mode by 253 to 452 mV, and 30 ns later it is still 9 to 57 mV under the operating point's
level (ff_cold to ss_hot), or 2 mV above to 37 mV under its level just before the mute (read
from the run's unmute waveforms, because the level before the mute has not fully settled
either). The bench fits each 3 ns window's phase and gain over its last 1.25 ns. Fitted
this way, the first window after unmute lands within 0.53 to 0.79 degrees of code 4 before the mute
(project row `unmute_phase_error`, at most 11.25 degrees), but its gain is 0.34 to
1.01 dB under the settled gain, against a design target of 0.5 dB that is missed at
ss_hot, ss_cold and tt. These figures come from the unmute bench in the CI run of the
Results, every block extracted. The note on mute
records the two ways tried to meet the gain target and why neither is built.

| Corner | Common-mode step at unmute | Left after 30 ns, against the operating point | First window against the last, phase | Same, gain |
|---|---|---|---|---|
| tt | -331 mV | -27 mV | -0.70 deg | -0.65 dB |
| ss_hot | -452 mV | -57 mV | -0.47 deg | -1.01 dB |
| ss_cold | -420 mV | -46 mV | +0.99 deg | -0.71 dB |
| ff_cold | -253 mV | -9 mV | -0.51 deg | -0.34 dB |

With mode high the decoder reads phase[5:0] as a 6-bit index of 5.625 degree steps. The
5-bit code k is the index 2k with the same weights, and the odd indices take the pair of
magnitudes with the least phase error within 0.5 dB of full scale (the datasheet has the
64-entry table). The trim is unchanged. The trim bench measures the 32 odd states in its
runs of the specification's phase row and prints the 64-state figures, which three project
rows hold: `phase_rms_6bit` at most 3.5 degrees, `phase_rms_6bit_fine` at most
2.8 degrees (stretch) and `gain_rms_6bit` at most 1.0 dB (Results above). The model
predicts the 64 states too, and the datasheet plots its rms across the band with the
transistors' beside it. In the eight-code transient the last four codes go through the
co-simulated decoder as 6-bit indices with mode high, and two odd indices follow them,
which land within 1.43 degrees of their targets (`odd_error_max_deg`, CI run of the
Results, every block extracted).

`make touchstone` writes the 4-port S-parameters of the 64 states and mute after trim at
the four corners, 1 to 4 GHz, into `build/touchstone/`. The datasheet says how to use them.

## Open items

Every row that is not met stands in `signoff/pending` with its reason, and CI prints
that list. Every part of the specification is built, and the only item left is the
stretch row for output compression, which is missed (-10.83 dBm against -10 dBm) after three
recorded attempts and gates nothing (see the note on output compression). Two design
targets without rows are missed and recorded in notes: the band-edge quadrature after trim
(above) and the gain of the first window after unmute (the note on mute). The drawn
network's parasitics leave the quadrature null at qtrim 3 at tt and 2 at the other corners
(the note on the drawn network's offset), inside the project row but two codes under mid
code. The same offset lifts the rms phase error before trim under mismatch from 2.42 to
5.88 degrees (stretch row, at most 9). The macro's top level, which would replace the
wiring estimates, is not drawn.

## Model

`python/ammvec/model.py` predicts every state's Sdd21 as the sum of the I and Q paths
through the output stage:

    Sdd21 = H_out(n) [ H_I(qtrim) sum_k s_Ik G_Ik(n) r_I(gtrim_i) + H_Q(qtrim) sum_k s_Qk G_Qk(n) r_Q(gtrim_q) ]

H_I and H_Q are the network's transfers to the gates against qtrim, G is each binary
cell's gain from its gates to the sum nodes, s is +1, -1 or 0 for straight, cross or
bleed, and H_out carries the sum nodes to the 100 ohm load. n is the number of units
routed into the loads (15 in a cardinal state, 22 in a 45 degree one), and the model is
linear in n between those two points, which is how it sees the 45 degree states land
late. The gain trim scales a channel by its own complex gain at that gtrim code against
mid code, measured at every code. Noise at 2.4 GHz is the network's own noise at
the gates, carried through both channels with its I/Q cross-spectrum, plus each channel's
input-referred noise weighted by the units it routes, plus the output's own noise.

The `model` bench (`python/ammvec/model_bench.py`) fits these parameters at its corner
from block runs on the circuit that sign-off simulates (`python/ammvec/characterise.py`),
every one from 2.2 to 2.6 GHz:

| Parameter | Block run |
|---|---|
| H_I, H_Q against qtrim | the network loaded by the core, code 0, every qtrim code |
| G at 15 and 22 routed units | the whole channel routed, only cell k turned from straight to cross, half the change at the sum nodes |
| H_out at 15 and 22 routed units | sum nodes to the load in the same states |
| r against gtrim | the whole channel straight and then cross at every gtrim code, half the change at the load against mid code |
| noise | `.noise` at the gates (with probes for the cross-spectrum) and at the output with no unit, the I channel or the Q channel routed |

The bench then runs the trim procedure on the model's cardinal states (block runs at
1.8 V and 27 C), predicts the 32 states and the 64 of the 6-bit mode at its corner,
simulates the 64 transistor states with the same codes, and prints both. CI runs it at tt
for the model's row, and `make model-record` at every corner. These figures are from
`make model-record` on commit 18756f1 (every block extracted, the wiring between them
estimated).

| Corner | Codes (q, gi, gq) | rms phase, model | rms phase, transistors | Difference | 64 states, model | 64 states, transistors | NF code 4, model | NF code 4, transistors |
|---|---|---|---|---|---|---|---|---|
| tt | 2, 5, 3 | 1.67 deg | 1.79 deg | 0.12 deg | 1.79 deg | 1.89 deg | 10.97 dB | 11.13 dB |
| ss_hot | 2, 6, 3 | 2.35 deg | 2.18 deg | 0.20 deg | 2.45 deg | 2.28 deg | 13.04 dB | 13.17 dB |
| ss_cold | 2, 6, 3 | 2.36 deg | 2.21 deg | 0.22 deg | 2.46 deg | 2.31 deg | 9.93 dB | 10.05 dB |
| ff_cold | 2, 4, 4 | 1.51 deg | 1.83 deg | 0.32 deg | 1.65 deg | 1.93 deg | 8.55 dB | 8.71 dB |

The difference is the largest gap between the two rms figures over 2.3, 2.4 and 2.5 GHz.
The bench also prints the rms of the state-by-state phase difference (0.29 to 0.42 deg)
and gain difference (0.07 to 0.12 dB).

The DAC step row reads the `dac_step` bench, which runs only the model's cell-gain block
runs at 2.4 GHz with 15 units routed and takes each DAC's worst step from them (0.045 to
0.118 LSB in CI). The planted fault `tests/faults/missing_tail_unit.patch` leaves one tail
unit out of cell 3 of the DAC, and the step error reads 0.72 to 0.80 LSB with it at the
four corners in CI, against the project row's 0.25 LSB.

`make model-record` writes the rms phase and gain error after trim from 2.2 to 2.6 GHz,
over the 32 states and over the 64, to `build/model_record/record.csv`, and the
transistors' figures at the band points to `build/model_record/transistors.csv`. Its run
on commit 18756f1 gives at worst 2.36 deg over the 32 states and 2.46 deg over the 64
inside the band (ss_cold, 2.5 GHz), and 3.5 deg at 2.2 GHz at ff_cold and 4.4 deg at
2.6 GHz at ss_cold outside it. The datasheet plots both.

## Decoder

ammvec_ctrl (`rtl/ammvec_ctrl.sv`) takes the phase code with mode and mute, and the
three trim codes, which load only with trim_load. With mode low it reads phase[4:0] as
the 5-bit code k, which is the 6-bit index 2k, and with mode high it reads phase[5:0] as
the 6-bit index. Mute sends every cell to bleed. The first register stage takes the index's
quadrant, the weight magnitudes of its place in the first quadrant and mute, and the
second turns the magnitudes into the quadrant, signs them and registers the 24 enables,
so the enables follow the inputs two clock edges later. We split the table this way
because the plan's split, with the whole 64-entry table after the first register,
missed setup at the slow corner by 0.48 ns, and the whole table ahead of it by 0.23 ns.
`rtl/ammvec_table.svh` holds the first quadrant, and its generator refuses a table from
which the 64 entries of `python/ammvec/table.py` do not follow by quarter turns.

The testbench (`tb/ammvec_ctrl_tb.sv`) walks every code in both modes, changes mode, mutes
and unmutes in every mode, loads trims with and without trim_load, and resets in the
middle of each, checking every output on every cycle against the enables that the table
generator writes. The reset test (`tb/ammvec_ctrl_reset_tb.sv`) drives every input
unknown, asserts reset and counts the unknown or floating output bits, also after the
first edge out of reset. Both run in Icarus from the `logic` bench: 0 failures in
1525 vectors and 0 unknown bits. The planted fault
`tests/faults/phase_reloads_trims.patch` (a phase change that reloads the trims) gives
1160 failures and `tests/faults/mute_leaves_cell_straight.patch` (cell 3 of I left
straight in mute) gives 204 (`make logic` on a patched copy of commit f036714).

The `flow` bench takes the decoder through the stock OpenROAD flow on sky130_fd_sc_hd
(`flow/ammvec_ctrl/`), with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty views, a 3.0 ns clock and a 5 % derate. These are the kit's nearest views to the
specification's range. The slow one is harsher, and the fast one is 30 mV below the
highest supply. The floorplan is at 40 % utilisation for setup margin.

| Figure (flow bench, CI run of commit e4e0389) | Value |
|---|---|
| worst setup slack | 0.101 ns (phase[2] to the first stage's magnitudes, slow corner) |
| worst hold slack | 0.225 ns (reset removal, fast corner) |
| router and DRC violations | 0 |
| standard cells, with 52 well taps and without fillers | 299 |
| cell area | 3002 um² |
| core area | 4444 um² |

## Drawn core

ammvec_core is drawn by `layout/ammvec_core.py`, a klayout.db script that writes
`build/gds/ammvec_core.gds` (`make layout`). Every device size is a constant at the top
of the script. The devices are drawn from boxes on the kit's layers, and
`signoff/ammvec_core.toml` checks the result: DRC in Magic's full rules and in the kit's
KLayout deck, LVS in Magic and netgen, capacitance extraction, and the core's gain on the
extracted netlist at the four corners.

![ammvec_core as drawn](doc/ammvec_core_layout.png)

The picture is from `make layout-png`, which writes `build/ammvec_core_layout.png`.

The 30 amplifier units stand in two rows of 15 with a dummy unit at each end. The
bottom row is the top row turned through 180 degrees, so every binary cell is made of
point-symmetric pairs about the array centre, and the two single units of cell 0 sit in
the middle column, I above and Q below. I and Q alternate along each row, and a mirror
about the middle column swaps them. Odd columns are mirrored, so that neighbouring units
face each other with the same sum net. Each unit has its input pair (in_p fingers on one
side, in_n on the other) on the outer side and its three cascode strips (straight and
cross of one side, the bleeds, then the other side) facing the channel between the rows.

The channel holds the cascode gate and tail buses in the middle on m2, and next to each
row that row's sum_p, supply and sum_n buses on m4. The two rows are mirror images of each
other with p and n swapped, so each sum net has one bus next to a row and one a step
away, and the two sum nodes carry 94.9 and 94.4 fF of wiring. The gate lines run along
the outer edge of each row between grounded shields and are joined at the left. The load segments, four
per side, are interleaved p, n, p, n from the top, and the followers with their sinks are
drawn once and mirrored about the channel axis. Each half of that output cell also holds a
sum-node varactor under its sink, and beyond the followers the 30 x 30 um coupling MIM
(top plate on the sum route) with the follower gate's bias resistor past it.

| Figure (extracted, capacitance only) | Value |
|---|---|
| area (`ammvec_core.area_um2`) | 12806 um² |
| wiring capacitance, every capacitor of the extracted netlist | 1753 fF |
| sum_p, sum_n | 176.5 fF, 175.9 fF |
| follower gates | 111.5 fF each |
| i_p, i_n, q_p, q_n | 53.8, 58.1, 62.6, 68.0 fF |
| out_p, out_n | 74.1 fF each |

The area comes from `signoff run signoff/ammvec_core.toml` in the CI run of commit
e4e0389, and the capacitances from the extracted netlist of the same layout (`make extract`,
commit 4084269), summed over every capacitor on each net. The sum nodes carry about 77 fF
more than before the coupling MIMs were added, most of it between the m4 sum route and
the MIM's bottom plate, which adds to the coupling.

The project row `core_gain_i` is the I channel's voltage gain from its gates into 100 ohm
differential at 2.4 GHz, code 0 with mid gain trims, with the DACs and bias as schematic
(`benches/core_gain.spice`). It must lie between -0.5 and 4.7 dB.

| Corner | Drawn core, extracted (CI, commit e4e0389) | Same, before the bias mirrors' fingers (CI, commit b6d8309) | Before the coupled followers (CI, commit b8477bf) |
|---|---|---|---|
| tt | 1.41 dB | 1.36 dB | 2.08 dB |
| ss_hot | -0.17 dB | -0.21 dB | 0.14 dB |
| ss_cold | 2.22 dB | 2.03 dB | 2.47 dB |
| ff_cold | 3.46 dB | 3.36 dB | 4.44 dB |

The coupling MIMs divide the signal against the followers' input (about 0.6 dB), and the
loads at 280 ohm with the sinks at 2.4 mA win most of it back. One missing load segment
raised the drawn core's gain at ff_cold to 4.94 dB when the window was chosen (followers at
16 fingers), and the planted fault `tests/faults/open_tail_finger.patch` (an open source on
one finger of every unit) is caught by LVS.

## Drawn blocks

The network, the DAC and the bias are drawn too, each by a short klayout.db script in
`layout/` that `make layout` runs into `build/gds/`. The scripts share the drawing
primitives of `layout/draw.py` (boxes on the kit's layers, cuts with their pads, contact
columns, taps, MOS strips, poly resistors and MIMs), and each places its own devices.
Every block has its own configuration, which checks DRC in Magic's full rules and in the
kit's KLayout deck, LVS in Magic and netgen and capacitance extraction, counts antenna
violations with the kit's Magic rules (`python/ammvec/antenna.py`, since signoff checks no
antennas), and holds one row on the block alone, loaded by its next stage.

The four inductors are not drawn. They sit in `spice/ammvec.spice` as lumped Q = 10
instances between the network's ports (n_p, n_n, lq_p, lq_n, ri_p, ri_n and vg), so the
drawn network and its schematic hold the same devices. The top level is not drawn yet.
The wiring between the blocks is an estimate in `spice/ammvec.spice`, set from the
planned floorplan: the network left of the core with a 30 um channel between them, DAC I
above and DAC Q below the network's right half with their driver edges at the channel,
and the bias left of the network. Each line's capacitance to substrate comes from its
planned length and Magic's area and fringe values (about 6 fF on each gate line, 7 to
8 fF on each cascode gate line and tail, 12 fF on each DAC reference and 39 fF on vsf).
No figure here is of a fully extracted macro.

![qaf as drawn](doc/datasheet/qaf.png)

The network (`layout/qaf.py`, 175 x 132 um) draws its n half above the axis and mirrors
it for the p half. The coupling capacitors stand at the left edge beside the inductor and
input ports, the 24-segment Q line resistor lies in three rows next to the axis, and the
I series capacitor and I shunt lie further out. The Q shunt, the fixed I capacitor and
the three trim units straddle the axis on the right, each switch with its channel across
the axis, and both outputs leave on 2 um m4 lines of equal length for the core.

![dac as drawn](doc/datasheet/dac.png)

The DAC (`layout/dac.py`, 66 x 79 um) is drawn once for both channels. Its 15 tail units
stand in four rows of four slots, each unit five 9 um fingers, the upper two rows the lower
two turned through 180 degrees, so cells 1 to 3 are point-symmetric and cell 0 is split
between the two inner rows, with a dummy finger at each row end. The reference diode's
fixed part, two 9 um fingers like the tails', and its trim segments in 3 um fingers lie in
the row at the array's centre. The trim switches and inverters sit on the left, and the
twelve gate drivers form a column on the right edge, towards the core. The fingers are
9 um wide because Magic extracts every finger as a transistor, and the first drawing's
3 um fingers (331 transistors a DAC) made CI's runs too slow (the note on the DAC's finger
width).

![bias as drawn](doc/datasheet/bias.png)

The bias (`layout/bias.py`, 53 x 46 um) holds its two MIMs in the top 33 um. Below them
the pfet mirror and its copies share one strip of 5 um fingers, with drain columns placed
so that each device's centroid is at the strip's middle, and the reference diode's two
fingers stand either side of the nfet mirror.

| Configuration | Area | Extracted wiring | Antenna violations | Row | tt | ss_hot | ss_cold | ff_cold | Window |
|---|---|---|---|---|---|---|---|---|---|
| `signoff/qaf.toml` | 23100 um² | 1060 fF | 0 | `network_quadrature`, quadrature at mid codes, 2.4 GHz | -3.05 deg | -3.09 deg | -3.62 deg | -4.56 deg | -6.0 to -1.5 deg |
| `signoff/dac.toml` | 5238 um² | 403 fF | 0 | `tail_binary_ratio`, worst ratio of neighbouring tails | 2.000 | 2.000 | 2.000 | 2.000 | 1.99 to 2.01 |
| `signoff/bias.toml` | 2452 um² | 199 fF | 0 | `dac_reference_current`, the lower DAC reference | 100.5 uA | 98.4 uA | 93.1 uA | 102.4 uA | 90 to 106 uA |
| `signoff/ammvec_core.toml` | 12806 um² | 1753 fF | 0 | `core_gain_i`, I channel gain of the core | 1.41 dB | -0.17 dB | 2.22 dB | 3.46 dB | -0.5 to 4.7 dB |

Every figure in the table comes from the CI run of commit e4e0389, each block from its own
extraction with its next stage as schematic. The network's row loads the drawn network
with the schematic core, DACs and bias through `spice/ammvec.spice`, the DAC's reads the
tail currents at the DAC's ports through the bench's own sense sources, and the bias's
reads the DAC reference currents the same way, with the network, DACs and core as its
load. The DAC's unit current there lies within 0.5 % of the schematic's at every corner
(the note on the DAC's finger width). The planted fault
`tests/faults/missing_tail_unit.patch` turns one of cell 3's slots into a dummy in
`layout/dac.py` and drops it from `spice/dac.spice`, so LVS still matches, and the DAC's
row reads 1.75 with it at every corner in the same run.

## Using it

Each command does all set-up on a machine with the tools below:

| Command | What it does |
|---|---|
| `make` | The main job: builds the decoder for co-simulation, runs the trim procedure at tt, measures all 32 states, prints the per-state table and writes `build/main/polar_tt.png` |
| `make test` | What CI runs: table checks, decoder lint, pytest, the layout, then `signoff run` on each configuration in `signoff/` |
| `make crossings` | Outside CI: runs each block's shortest bench and the trim and transient benches once at the four crossings of `crossings/crossings.toml`, two runs at a time, and writes `doc/crossings.rst` (36 runs, about 70 CPU minutes) |
| `make mismatch` | Outside CI: runs the mismatch rows with CI's eight samples and sweep at ss_hot and ff_cold (`crossings/mismatch.toml`) and writes `doc/mismatch.rst` (64 trim runs, about 2.8 CPU hours) |
| `make model-record` | Outside CI: the model bench at every corner on a 5 MHz grid from 2.2 to 2.6 GHz, two corners at a time, into `build/model_record/record.csv` (about 12 CPU minutes) |
| `make datasheet-plots` | Runs the main job and the return loss and noise sweeps at tt, draws every block, and writes the datasheet's plots and the blocks' pictures to `doc/datasheet/`, with the model record's plot where `make model-record` has run |
| `make logic` | The decoder's testbench and reset test in Icarus, as the `logic` bench runs them |
| `make flow` | The decoder through the stock OpenROAD flow into `build/flow`, as the `flow` bench runs it (about 4 minutes) |
| `make touchstone` | Outside CI: the 4-port S-parameters of the 64 states of the 6-bit mode and mute after trim, 1 to 4 GHz, at the four corners, into `build/touchstone/` (`crossings/touchstone.toml`, about 9 CPU minutes). The datasheet says how to use them |

The targets outside CI make again only the runs whose circuits, benches or configuration
changed, and exit non-zero while any binding result in their table is not met.

`make` creates `build/venv` and installs numpy, scipy, scikit-rf, matplotlib, pillow
and pytest from PyPI into it. The machine must provide ngspice 45 (with XSPICE and its
Icarus interface for `d_cosim`), Icarus Verilog, GNU make, the SKY130 kit under
`$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE` (or `KLAYOUT_PYTHON`)
for the layout, OpenROAD, Yosys (with read_slang) and OpenROAD-flow-scripts in
`$FLOW_HOME` for the decoder's flow, and the `signoff` command.

`signoff` is the project's sign-off tool and is needed for `make test`. It runs the
benches in `signoff/ammvec.toml` at every corner and judges each row against the
limits in `signoff/ammvec.limits.toml`, and does the same for
`signoff/ammvec_schematic.toml` against `signoff/ammvec_schematic.limits.toml`. The
drawn blocks' configurations (`signoff/ammvec_core.toml`, `signoff/qaf.toml`,
`signoff/dac.toml` and `signoff/bias.toml`) take their corners from
`signoff/drawn.limits.toml` and add DRC, LVS, extraction and their own rows. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. While items stand in
`signoff/pending` the verdict is at best `SIGNOFF OPEN`. One bench at one corner is run
with `signoff sim signoff/ammvec.toml BENCH --corner tt`, and a bench that reads device
names with `signoff sim signoff/ammvec_schematic.toml BENCH --corner tt --schematic`.

CI (`.ci/run`) passed on a clean clone of commit e4e0389 with an empty HOME in
1487 s on 8 cores, with nothing else running. Two later whole runs, on commits aaef9f1 and
43ef8e7, which change only documents and remove an unused module, gave every figure equal
and took 1541 s and 1061 s (main rows 983 s), so the wall time on this machine varies by
about a third from run to run. The six configurations signed off
with SIGNOFF PASS, with the compression stretch row printed as missed. The main configuration's rows took 1399 s
and its planted faults 43 s, and the other five configurations ran beside it (the drawn
blocks' DRC, LVS, extraction, rows and faults take 32 to 93 s each). Most of
the time goes to the 53 runs of the trim bench on the extracted blocks, each of which
measures 60 cardinal states, 4 to confirm and 32 to 64 to verify, and to the four unmute
and four eight-code transients through the co-simulated decoder. The note on the CI time
says what was cut for the modes and views.

The study benches in `benches/` with their own small configurations (`phase_state`,
`mixing_states`, `gain_split` and `compression`) are not part of CI. Each runs one
corner at a time with `signoff sim benches/NAME.toml NAME --corner CORNER`, and the notes
that use them name their runs. `benches/mute.toml` holds two (`mute_isolation` and
`mute_skew`), which the note on mute describes. `python -m ammvec.network_fit --out DIR` repeats the
network's fit (see the note on flat quadrature), and with `--drawn` it holds the extracted
network as drawn and fits only its four lumped inductors (see the note on the drawn
network's offset).

## Ports

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | in | RF input, 100 ohm differential, AC-coupled |
| out_p, out_n | out | RF output into 100 ohm differential |
| sum_p, sum_n | probe | Shared load nodes, for S-parameter benches |
| iref | in | Reference current, 100 uA sunk into the IP |
| vdd, vss | supply | 1.62 to 1.98 V |
| en_st_i[3:0], en_cr_i[3:0], en_bl_i[3:0], and the same for q | in | Per-cell straight, cross and bleed enables, active high, exactly one per cell |
| qtrim[2:0], gtrim_i[2:0], gtrim_q[2:0] | in | Trim codes, mid code 4 |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One block a file: qaf, ind_q10, vm_amp, dac, bias, combiner, ammvec_core, and the top level ammvec |
| `benches/` | ngspice decks, with shared sources in `benches/include/`, and the study benches with their configurations |
| `python/ammvec/` | ngspice runner and deck fragments, decoder table (5-bit, 6-bit and mute), measurements, trim solver, trim procedure, the quadrature network's fit, the eight-code and unmute transient benches, the model with its block runs and bench, the DAC step bench, the antenna check of a drawn block, the Touchstone writer, the logic and flow benches, the datasheet plots and the tables of the runs outside CI |
| `layout/` | The layout scripts of ammvec_core, qaf, dac and bias, their shared drawing primitives, and the script that draws a picture of a drawn block |
| `rtl/` | ammvec_ctrl and its co-simulation wrapper |
| `tb/` | The decoder's testbench and reset test |
| `flow/` | The decoder's settings and constraints for the stock OpenROAD flow |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `crossings/` | Configurations of the runs outside CI (crossings, mismatch at ss_hot and ff_cold, the unmute transient, the Touchstone views) and the text of their pages |
| `tests/` | pytest cases, and planted faults in `tests/faults/` |
| `doc/` | The datasheet with its plots and the pictures of the drawn blocks, the design review table, the crossings and mismatch pages, notes on each design failure met, and the picture of the drawn core |
