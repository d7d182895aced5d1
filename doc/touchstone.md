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

| Corner | Process, res and cap | Supply | Temperature | qtrim, gtrim_i, gtrim_q |
|---|---|---|---|---|
| tt | tt, typical | 1.8 V | 27 C | 4, 4, 4 |
| ss_hot | ss, high | 1.62 V | 85 C | 4, 5, 3 |
| ss_cold | ss, high | 1.62 V | -40 C | 4, 5, 3 |
| ff_cold | ff, low | 1.98 V | -40 C | 3, 3, 5 |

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
`ammvec_tt_phase6_08.s4p` (the 5-bit code 4) leads `ammvec_tt_phase6_00.s4p` by 45.01 degrees
at 2.4 GHz.

### Which run made them

The files are never committed. `make touchstone` writes them for the four corners, two at a
time (about 3 minutes in all), and makes a corner again only when its circuit, a bench, the
Python or the run's configuration has changed. Each corner is one run of the `touchstone`
bench of `crossings/touchstone.toml` under `signoff sim`, which trims, simulates the 65 states
in one ngspice run, writes the files and reads every one back with scikit-rf before it ends.

The figures below come from `make touchstone` on commit e74a36b. The core is simulated from
its extraction (Magic, capacitance only), with the network, the DACs and the bias as
schematic and lumped Q = 10 inductors, as in the main sign-off configuration.

| Corner | Sdd21, index 0, 2.4 GHz | Phase error of index 8 at 2.4 GHz | Mute under index 0, least over 2.3 to 2.5 GHz | Run time, one core |
|---|---|---|---|---|
| tt | 2.31 dB | +0.01 deg | 47.8 dB | 74 s |
| ss_hot | 0.69 dB | -0.99 deg | 47.0 dB | 75 s |
| ss_cold | 2.97 dB | -1.86 deg | 48.8 dB | 83 s |
| ff_cold | 4.46 dB | -0.27 deg | 48.8 dB | 113 s |

At tt the files were checked against the trim bench (`signoff sim signoff/ammvec.toml trim
--corner tt`, commit 00e357f, whose circuit and benches are those of e74a36b). Sdd21 of
indices 0 and 8 agrees with its table of codes 0 and 4 at 2.3, 2.4 and 2.5 GHz to the table's
last digit (0.001 dB and 0.001 degree), on files from commit c109fc3 that are the same as
those of e74a36b but for the commit line. Sdd11 of index 0 agrees with the return-loss bench at
tt to the seven digits that ngspice prints (a copy of that deck with a print of each code's Sdd11
added). The other corners were not compared with a trim run.
