# Bias mirrors in their drawn fingers

The schematic gave every mirror device as one finger: xref 12 um, xmir_n 6.4 um, xmir_p
and xsrc_vg 20 um, xsrc_i and xsrc_q 40 um. Once drawn, the mirrors are interdigitated in
equal fingers, and the extracted bias moved away from the schematic twice.

## Reference fingers and vsf

The first drawing split xref into four 3 um fingers beside xmir_n's two 3.2 um fingers.
In bias_point on that extracted bias, vsf rose from 788.7 to 803.5 mV at tt. A study
at tt with the kit's models (one 8 um follower-sink finger at 0.8 V drain, times 36)
put the follower sink at 2.39 mA on the 12 um schematic reference and at 2.78 mA on the
four 3 um fingers, 16 % more.

Cause: vsf is xref's gate voltage, and narrow fingers have a higher threshold than the
sinks' 8 um fingers.

Fix: xref is two single 6 um fingers, one on each side of xmir_n. The same study gives
2.46 mA, and bias_point gives vsf = 791.4 mV at tt.

## DAC reference currents

With equal pfet fingers, bias_point on the extracted bias gave 105.1 uA into each DAC at
tt and vg 13 mV above the schematic's.

Cause: the single-finger schematic simulated each device in a model bin of its own width,
and the 6.4 um of xmir_n had been sized with those bins. Drawn in fingers of like width,
both mirrors come closer to their width ratios, and the DACs got 4 % more.

Fix: the schematic gives each mirror the number of fingers that is drawn (nf = 2 for xref,
4 for xmir_p and xsrc_vg, 8 for xsrc_i and xsrc_q), so that it simulates as the layout does,
and xmir_n is 6.15 um. bias_point from the full `signoff run` of commit 788c655 on the
extracted bias, against the schematic of commit 3a6e33c:

| Corner | vg | vsf | DAC reference current |
|---|---|---|---|
| tt | 1169.9 mV (1177.3) | 791.4 mV (788.7) | 100.5 uA (100.7) |
| ss_hot | 1231.3 mV (1232.5) | 794.6 mV (791.2) | 98.4 uA (98.5) |
| ss_cold | 1243.4 mV (1235.8) | 833.1 mV (828.6) | 93.1 uA (91.3) |
| ff_cold | 1104.5 mV (1117.0) | 795.9 mV (793.6) | 102.4 uA (102.3) |

One knob cannot hold both vg and the DAC currents, and we kept the currents. vg follows
xsrc_vg's current, whose ratio to the DAC currents changed with the fingers, so vg moved
by -12.5 to +7.6 mV. The headroom bench (signoff sim through a scratch configuration)
with the extracted bias of commit 788c655 and the other blocks as schematics gives these
smallest margins, with the schematic bias of commit 659e4c4 in parentheses. All stay well
above the 50 mV of the headroom row:

| Corner | Smallest margin | Tail sinks |
|---|---|---|
| tt | 146.5 mV (152.4) | 146.5 mV (152.4) |
| ss_hot | 96.1 mV (96.2) | 147.6 mV (147.1) |
| ss_cold | 159.0 mV (168.6) | 180.0 mV (175.5) |
| ff_cold | 144.7 mV (156.4) | 144.7 mV (156.4) |
