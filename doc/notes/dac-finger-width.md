# Finger width of the DAC

Each 45 um tail unit of the DAC (l = 1 um) is drawn as five 9 um fingers, and the 18 um
fixed part of the reference diode as two 9 um fingers, so the tails and the fixed part
share one finger width and keep their ratio. The trim segments (3, 6 and 12 um) stay in
3 um fingers, one, two and four of them, on a short strip beside the fixed part in the
reference row. The array keeps its plan: four rows of four unit slots, the upper two rows
the lower two turned through 180 degrees, cell 0 split between the inner rows (two
fingers in the upper one, three in the lower one), and one 9 um dummy finger at each row
end.

## Why the fingers are wide

Magic extracts every drawn finger as a transistor of its own. With 3 um fingers (15 per
unit) the extracted DAC held 331 transistors, and with both DACs extracted the main
configuration's simulations ran about 40 % slower than with the schematic DAC, which took
CI past its 30 minute aim.

Merging fingers in the netlist does not help, because the sign-off simulates the netlist
that it extracts from the GDS, so the count has to come down in the drawing. At DC the
merged form is not the problem: in `dac_ratio` at tt on commit 5676142, a copy of the
schematic with nf = 15 on every tail unit (and nf on the reference) gave 159.75 uA per
unit, the same as the extracted 3 um fingers.

Note that cell 0's split must fall on a source column. Three fingers in the upper row
and two in the lower one would leave a grounded-gate finger between tail0 and vss, which
LVS reports as an extra device.

## Results

`grep -ci fet build/extracted/dac.spice` after `signoff extract signoff/dac.toml dac`
gives 331 transistors on commit 5676142 and 157 on commit 4dfe632 (75 tail fingers, 15
dummy fingers, 9 reference fingers, 4 trim switches, 6 in the trim inverters and 48 in
the drivers). The block went from 122.17 x 49.0 um to 66.31 x 79.0 um.

Unit current from `dac_ratio` (code 0, mid gain trim, schematic core and bias) on the
extracted DAC, for the old drawing (commit 5676142) and the new one (the `signoff run` of
commit 4dfe632), with the schematic DAC in the last column:

| Corner | 3 um fingers | 9 um fingers | Schematic |
|---|---|---|---|
| tt | 159.75 uA | 165.88 uA | 165.41 uA |
| ss_hot | 157.31 uA | 164.71 uA | 163.87 uA |
| ss_cold | 147.91 uA | 154.59 uA | 154.70 uA |
| ff_cold | 161.80 uA | 166.65 uA | 166.41 uA |

The unit rose by 3.0 to 4.7 % and now lies within -0.1 to +0.5 % of the schematic. Narrow
fingers carry less current per um than wide ones, and with the tails and the fixed part
both wide only the trim segments (9 of the 27 um at mid trim) are still narrow.
`tail_binary_ratio` reads 2.000 at all four corners, and with the missing tail unit fault
planted it reads 1.752 (the same run).
