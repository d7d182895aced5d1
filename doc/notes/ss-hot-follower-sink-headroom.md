# Follower sinks short of headroom at ss_hot

The first run of the headroom bench at every corner (input devices at w = 12 um and
nf = 4) met the 50 mV row at three corners and missed it at ss_hot.

| Corner | Smallest margin | Device group | Gain trims |
|---|---|---|---|
| tt | 96.7 mV | tail sinks | 7/2 |
| ss_hot | 15.1 mV | follower sinks | 2/7 and 7/2 |
| ss_cold | 91.9 mV | follower sinks | 7/2 |
| ff_cold | 107.4 mV | tail sinks | 2/7 |

The same bench on the input devices at w = 6 um gives 16.2 mV at ss_hot, so the miss
does not come from the wider input pair.

Cause: in code 4 at ss_hot the loads carry 22 units, the sum nodes sit at 1.03 V with
gain trims 2/7 and the followers drop 0.83 V, so the outputs sit at 0.20 V against a
sink saturation voltage of 0.18 V. The follower sink margin follows the total tail
current, which is largest where one DAC is at code 7 and the pair sums to 9.

| Gain trims (either order) | Follower sink margin at ss_hot |
|---|---|
| 2/7 | 15.1 mV |
| 1/7 | 28.9 mV |
| 3/6 | 37.0 mV |
| 0/7 | 39.2 mV |
| 4/5 | 46.2 mV |
| 2/6 | 51.5 mV |
| 4/4 | 68.8 mV |

Ten of the 21 supported pairs miss at ss_hot. Operating points from `op` agreed with
the end of a 3 us power-up transient within 0.05 mV at tt, ss_cold and ss_hot, so the
bench takes `op`.

What would fix it, each tried once on a copy of the circuit at ss_hot and not taken
into the design:

| Change | Smallest margin at ss_hot |
|---|---|
| none | 15.1 mV |
| sinks and the reference diode (and its mirror) 1.5 times wider, same currents | 34.5 mV |
| followers 1.5 times wider (w = 120 um) | 45.7 mV |
| both of the above | 65.6 mV |
| loads 12 % shorter (l = 6.6 um), about 10 % less R_D | 62.7 mV |

Wider followers add gate capacitance on the sum nodes and a lower R_D costs gain and
noise figure.

Fix: the followers were doubled to w = 160 um (32 fingers in the drawn core), which
lowers their gate-source voltage and lifts the outputs, while the sinks and their
reference keep their sizes. The core's gain moved by less than 0.1 dB (core_gain on the
schematic: 3.56 to 3.60 dB at tt, 2.13 to 2.20 dB at ss_hot). The headroom bench on the
schematic then gives, with every supported pair:

| Corner | Smallest margin | Device group |
|---|---|---|
| tt | 96.7 mV | tail sinks |
| ss_hot | 65.6 mV | follower sinks |
| ss_cold | 122.3 mV | tail sinks |
| ff_cold | 107.5 mV | tail sinks |
