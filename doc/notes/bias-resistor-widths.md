# Bias resistors at widths that Magic extracts

The schematic drew the follower-gate filter resistor (xr_vsf, 1 x 30 um) and the tail
level resistor (xr_lvl, 1 x 22.5 um) 1 um wide. Magic extracts res_high_po only at 0.35,
0.69, 1.41, 2.85 and 5.73 um, so neither could be drawn and matched.

Cause: the widths were chosen on the schematic alone.

Fix: xr_vsf is now 0.69 x 20.38 um and xr_lvl 1.41 x 32.175 um. Each length keeps the
resistance at tt with the heads counted (about 346 ohm per square of width for both ends
together besides the body's 325 ohm/sq), which gives 10.14 and 7.70 kohm as before. xr_lvl
sets the tail level, so vg was compared in bias_point on the schematic, with the bias of
commit 659e4c4 and of commit 3a6e33c:

| Corner | vg before | vg after |
|---|---|---|
| tt | 1177.3 mV | 1177.3 mV |
| ss_hot | 1231.0 mV | 1232.5 mV |
| ss_cold | 1234.6 mV | 1235.8 mV |
| ff_cold | 1118.4 mV | 1117.0 mV |

The corner and the temperature move the body and not the heads, and the heads take a
smaller share of the wider resistor, so the corners move by a millivolt or so while tt
does not.
