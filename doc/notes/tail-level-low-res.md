# Tail sinks short of headroom with res low

The first `make crossings` on the drawn core (circuits of commit 8f8b0df) met the
headroom row at the four corners of the limits file but missed it at two crossings.

| Crossing | Smallest margin | Device group |
|---|---|---|
| ss_rc_low (ss, 1.62 V, 85 C, res and cap low) | 12.9 mV | tail sinks |
| ff_hot_low (ff, 1.62 V, 85 C, res and cap low) | 32.7 mV | tail sinks |

Cause: the bias sets the tail level with a res_high_po carrying 50 uA, and vg is one
replica gate-source voltage above it. The level follows the resistor corner (about
-15 % with res low), while the tail sinks' saturation voltage follows the devices and
grows at 85 C. The corners in the limits file pair res high with ss at 85 C, so none of
them showed it.

Fix: the level resistor went from 6.2 to 7.7 kohm (l = 22.5 um), which lifts the tail
level by about 50 mV and takes the same from the input pairs, which had the most room.
The headroom bench then gives, on the schematic with every supported gain-trim pair:

| Corner | Smallest margin | Device group |
|---|---|---|
| tt | 152.7 mV | tail sinks |
| ss_hot | 60.0 mV | follower sinks |
| ss_cold | 130.7 mV | follower sinks |
| ff_cold | 156.6 mV | tail sinks |
| ss_rc_low | 59.0 mV | tail sinks |
| ff_hot_low | 81.2 mV | tail sinks |

The input pairs keep 101 mV at ss_hot, the least of any corner. The noise figure at
ss_hot moved from 13.20 to 13.24 dB on the extracted core. A level that tracks the
sinks' own saturation voltage (a replica sink) would remove the dependence on the
resistor corner; it was not needed for the rows.
