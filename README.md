# ammvec

ammvec is a 5-bit vector-sum phase shifter hard macro for one receive element of a
2.4 GHz phased-array radio on SKY130, running from 1.8 V (1.62 to 1.98 V, -40 to 85 C).
A differential RLC quadrature all-pass network splits the 100 ohm input into I and Q.
Two current-steering cascode amplifiers weight I and Q with signed 4-bit codes and sum
their drain currents into one shared resistive load, and source followers drive a
100 ohm differential next stage. A 3-bit MIM trim on the Q arm and a 3-bit gain trim in
each current DAC are set once per part by a trim procedure that measures the four
cardinal states, as a tester with a network analyser would. A registered decoder
(SystemVerilog) turns the 5-bit phase code into the per-cell enables.

```
 in_p/in_n --|C|--+------- qaf -------+-- i_p/i_n --> vm_amp I --+
 100 ohm      AC  | RLC all-pass,     |                          +-- sum_p/sum_n --> combiner --> out_p/out_n
              vg -+ qtrim[2:0] on Q   +-- q_p/q_n --> vm_amp Q --+   (R_D loads,      (source     100 ohm diff
                                                        ^    ^        shared)          followers)
 iref --> bias --> vg, vsf, ibias --> dac I, dac Q: binary tails, cascode gate drivers, gtrim[2:0] each
 phase[4:0], trims --> ammvec_ctrl (SystemVerilog) --> per-cell enables, trim lines
```

What sets the design apart is the amplifier. Each binary cell has its own input pair,
and each side of it splits into three cascodes that share the input drain: straight to
the load, cross to the other load (the commutating pair for sign) and bleed to VDD.
Exactly one is on. The input devices carry their full current in every state, so the
load that the quadrature network sees does not move with the phase code, and a passive
network that is centred once stays centred for all 32 states.

The phase convention: Sdd21 advances by 11.25 degrees per code. I leads Q by 90
degrees, so code 0 is I through the straight path, code 8 is Q through the cross path,
code 16 is I through cross and code 24 is Q through straight.

The trim procedure splits every I/Q gain correction between the two DACs, so the
supported gain-trim pairs are those with gtrim_i + gtrim_q from 7 to 9 (21 pairs, 4/4
among them). Two high codes together are not supported, because the 45 degree states
route 22 of 30 units into the loads and would then run out of headroom. The headroom
bench checks every supported pair in code 4.

## Results

The extracted figures below come from one whole `signoff run signoff/ammvec.toml` in
`.ci/run` on a clean clone of commit 462dacb. In it, the drawn core is simulated from
its extraction (Magic, capacitance only), with the network, the DACs and the bias as
schematic and lumped Q = 10 inductors, as the specification asks. signoff labels these
rows "on the schematic" because part of the circuit is schematic. The schematic column
comes from `signoff sim --schematic` runs of the same circuits (commit 7a6a46b), in
which the core is its schematic with no wiring at all, since the wire estimates were
dropped when the core was drawn. Only the benches named there were run that way. The
model does not exist yet.

| Row | Limit | Extracted core, worst | Where | Schematic core, worst |
|---|---|---|---|---|
| rms phase error over 32 states after trim, -40 to 85 C, 1.62 to 1.98 V | at most 5.6 deg | 3.24 deg | ss_hot, -40 C, 1.98 V | 3.77 deg (ss_hot only, -40 C, 1.62 V) |
| rms gain error over 32 states after trim | at most 1.0 dB | 0.45 dB | ss_hot, 85 C, 1.62 V | 0.44 dB (ss_hot only) |
| rms phase error after trim, 8 mismatch samples | at most 5.6 deg | 3.39 deg | tt, -40 C, 1.62 V, sample 3 | not run |
| rms gain error after trim, 8 mismatch samples | at most 1.0 dB | 0.41 dB | tt, 85 C, 1.98 V, sample 5 | not run |
| mean gain over 32 states, ss_hot at 85 C and 1.62 V | at least -4 dB | -0.19 dB | ss_hot | 2.12 dB |
| input return loss, every state, 2.3 to 2.5 GHz | at least 10 dB | 14.3 dB | ff_cold | 14.4 dB |
| noise figure at 2.4 GHz, 45 degree state | at most 15 dB | 13.24 dB | ss_hot | 13.28 dB |
| supply current, highest-current state (both gain trims at 7) | at most 14 mA | 11.5 mA | tt | not run |
| quadrature trim reach each side of mid code | at least 8 deg | 10.0 deg | ff_cold | 10.1 deg |
| gain trim reach each side of mid code | at least 1.0 dB | 1.57 dB | ss_hot | 1.58 dB |
| Rollett K, I and Q cascodes, 0.1 to 10 GHz, every state | above 1 | 19.4 (I), 155 (Q) | ff_cold | 16.7 (I), 157 (Q) |
| transient with the decoder, 8 codes 45 degrees apart, worst phase error | at most 11.25 deg | 1.98 deg at tt, 2.41 deg worst | ss_hot | not run |
| model rms phase error against the transistors | within 1.0 deg | not built |  |  |
| rms phase error before trim under mismatch (stretch) | at most 9 deg | 2.41 deg | tt, sample 6 | not run |
| output 1 dB compression (stretch) | above -10 dBm | -11.17 dBm, missed | tt | not run |
| qtrim code that nulls quadrature (project row) | 3 to 5 | 4 | tt | 5 |
| I channel gain of the core alone, code 0 (project row, `signoff/ammvec_core.toml`) | -0.5 to 4.7 dB | 0.14 to 4.44 dB | ss_hot, ff_cold | 2.05 to 5.88 dB |
| steering, DC branch currents against binary weight (project row) | at most 5 % | runs on the schematic only | | 0.018 % at ss_hot (CI) |
| saturation margin, code 4, every supported trim pair (project row) | at least 50 mV | runs on the schematic only | | 60.0 mV at ss_hot (CI) |

The schematic core reads lower quadrature at mid code (+5.4 degrees at tt, so its null
sits at code 5), because the network is centred for the drawn core's gate lines. Its
mean gain is higher because its sum nodes carry no wiring.

The mismatch rows were also run once outside CI at ss_hot and ff_cold with CI's eight
samples and sweep (`make mismatch`, commits 7a6a46b and f2e8c1a, which differ only in
the main job's netlist, on the extracted core). The worst figures are 3.91 deg of rms
phase error after trim (ss_hot, -40 C, 1.62 V, sample 8) and 0.47 dB of rms gain error
(ss_hot, 85 C, 1.62 V, sample 6); the untrimmed stretch row reads 4.88 deg at worst.
`doc/mismatch.rst` has the table.

Every block's shortest bench, with the trim and the transient, was run once at the four
crossings of the specification's ranges (`make crossings`, `doc/crossings.rst`). Every
row is met there. Two earlier runs missed, and both were mended: the trim refused to
trim with low res and cap before the network was re-centred, and the tail sinks kept
only 12.9 mV with res low at 85 C before the tail level was raised.

Corners: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, R and C high), ss_cold
(ss, 1.62 V, -40 C, R and C high), ff_cold (ff, 1.98 V, -40 C, R and C low). The
trim rows are run at each of -40 and 85 C with 1.62 and 1.98 V after a solve at 1.8 V
and 27 C, and the mismatch rows trim each of 8 fixed-seed samples on its own.

Three project rows sit beside the specification's. `steering` holds the DC current of
every straight, cross and bleed branch at codes 0, 4, 8 and 16 within 5 % of its
binary weight, and a driver of the wrong polarity fails it by 100 %. `headroom` holds
the smallest vds - vdsat of the input pairs, the cascodes that are on, the tail sinks,
the followers and the follower sinks at 50 mV or more in code 4, over every supported
gain-trim pair. `quad_null_code` holds the qtrim code that nulls quadrature at tt
between 3 and 5. The steering and headroom benches read devices by their schematic
names, which the extracted core does not keep, so they and the driver fault run in a
second configuration, `signoff/ammvec_schematic.toml`, that always simulates the
schematic.

The polar plot below is from `make` (the trim procedure at tt, then all 32 states).

![Sdd21 of the 32 states after trim at tt](doc/polar_tt.png)

## Open items

Every row that is not met, and every part of the specification that is not built yet,
stands in `signoff/pending` with its reason, and CI prints that list. Not built yet:
the Python model and its agreement row, the decoder's self-checking bench, reset test
and OpenROAD flow, and two of the four planted faults (the one that must move a figure
of the model, and the logic fault). The stretch row for output compression is missed.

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
drawn once and mirrored about the channel axis.

| Figure (extracted, capacitance only) | Value |
|---|---|
| area (`ammvec_core.area_um2`) | 9435 um² |
| wiring capacitance, all nets (`ammvec_core.wiring_fF`) | 1508 fF |
| sum_p, sum_n | 100.1 fF, 99.6 fF |
| i_p, i_n, q_p, q_n | 53.8, 58.1, 62.6, 68.0 fF |
| out_p, out_n | 66.7 fF, 66.8 fF |

These come from `signoff run signoff/ammvec_core.toml` and its extracted netlist, on
the layout of commit 7a6a46b (followers at 32 fingers of 5 um).

The project row `core_gain_i` is the I channel's voltage gain from its gates into 100 ohm
differential at 2.4 GHz, code 0 with mid gain trims, with the DACs and bias as schematic
(`benches/core_gain.spice`). It must lie between -0.5 and 4.7 dB.

| Corner | Schematic, no wiring | Drawn core, extracted |
|---|---|---|
| tt | 3.58 dB | 2.08 dB |
| ss_hot | 2.05 dB | 0.14 dB |
| ss_cold | 4.23 dB | 2.47 dB |
| ff_cold | 5.88 dB | 4.44 dB |

Both columns are from commit 7a6a46b, the first from `signoff sim --schematic` and the
second from `signoff run signoff/ammvec_core.toml`. One missing load segment raised the
drawn core's gain at ff_cold to 4.94 dB when the window was chosen (followers at 16
fingers), and the planted fault `tests/faults/open_tail_finger.patch` (an open source on
one finger of every unit) is caught by LVS. The schematic core carries no wire estimates
of its own, since the drawn core brings its wiring.

## Using it

Each command does all set-up on a machine with the tools below:

| Command | What it does |
|---|---|
| `make` | The main job: builds the decoder for co-simulation, runs the trim procedure at tt, measures all 32 states, prints the per-state table and writes `build/main/polar_tt.png` |
| `make test` | What CI runs: table checks, decoder lint, pytest, the layout, then `signoff run` on each configuration in `signoff/` |
| `make crossings` | Outside CI: runs each block's shortest bench and the trim and transient benches once at the four crossings of `crossings/crossings.toml`, two runs at a time, and writes `doc/crossings.rst` (36 runs, about 25 CPU minutes) |
| `make mismatch` | Outside CI: runs the mismatch rows with CI's eight samples and sweep at ss_hot and ff_cold (`crossings/mismatch.toml`) and writes `doc/mismatch.rst` (64 trim runs two at a time, about 1.5 CPU hours) |

Both targets outside CI make again only the runs whose circuits, benches or configuration
changed, and exit non-zero while any binding result in their table is not met.

`make` creates `build/venv` and installs numpy, scipy, scikit-rf, matplotlib and pytest
from PyPI into it. The machine must provide ngspice 45 (with XSPICE and its Icarus
interface for `d_cosim`), Icarus Verilog, GNU make, the SKY130 kit under `$PDK_ROOT`,
a Python with the klayout module in `$PYTHON_EXE` (or `KLAYOUT_PYTHON`) for the layout,
and the `signoff` command.

`signoff` is the project's sign-off tool and is needed for `make test`. It runs the
benches in `signoff/ammvec.toml` at every corner and judges each row against the
limits in `signoff/ammvec.limits.toml`, and does the same for
`signoff/ammvec_schematic.toml` against `signoff/ammvec_schematic.limits.toml`. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. While items stand in
`signoff/pending` the verdict is at best `SIGNOFF OPEN`. One bench at one corner is run
with `signoff sim signoff/ammvec.toml BENCH --corner tt`, and a bench that reads device
names with `signoff sim signoff/ammvec_schematic.toml BENCH --corner tt --schematic`.

CI (`.ci/run`) passed on a clean clone of commit b5d9478 with an empty HOME in 2092 s on
8 cores with nothing else running, most of it in the 53 runs of the trim bench on the
extracted core (about 3 CPU minutes each). That is over the 30 minute aim. An earlier
CI run on commit 462dacb, which shared the cores with a one-off `make mismatch`, took
3176 s and gave the same figures, which are the extracted ones in the table above.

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
| `benches/` | ngspice decks, with shared sources in `benches/include/` |
| `python/ammvec/` | Decoder table, measurements, trim solver, trim procedure, the transient bench and the tables of the runs outside CI |
| `layout/` | The layout script of ammvec_core and the script that draws its picture |
| `rtl/` | ammvec_ctrl and its co-simulation wrapper |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `crossings/` | Configurations of the runs outside CI (crossings, mismatch at ss_hot and ff_cold) and the text of their pages |
| `tests/` | pytest cases, and planted faults in `tests/faults/` |
| `doc/` | Design review table, the crossings page, notes on each design failure met, and the picture of the drawn core |
