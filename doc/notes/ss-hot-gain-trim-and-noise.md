# Gain trim and noise figure missed at ss_hot

The first whole run of the first-cut schematic met every built row except two, both
at ss_hot (ss, 1.62 V, 85 C):

| Row | Limit | First cut |
|---|---|---|
| gain_trim_span | at least 1.0 dB | -0.36 dB (gain fell when gtrim rose) |
| noise_figure | at most 15 dB | 15.66 dB |

Cause: the input pair ran out of headroom. At ss_hot the cascode source sat at 0.59 V
(its gate-source voltage with body effect was 1.03 V at twice the input density) and
the tail at 0.36 V, so the input device kept 0.08 V above its saturation voltage at
mid trim and almost none at gtrim 7. Its gm then stopped growing with current, and the
low gm at mid trim raised the noise figure.

Attempts, each checked with `dac_trim` and `noise` at ss_hot:

1. Cascodes widened from 2 to 3 um (1.3 times the input density), tail sinks from 30 to
   45 um (reference diode scaled with them) and the vg level resistor cut from 7 to
   6.2 kohm. Gain reach up 0.85 dB, noise figure 15.39 dB.
2. Input devices widened from 4 to 6 um (replica in the bias scaled to match), which
   lowers their overdrive by about 30 mV and raises gm/Id. Gain reach up 1.21 dB,
   noise figure 14.59 dB. The network was re-centred for the larger gate load (the Q
   shunt capacitor went from 3.2 to 4.05 pF single-ended), which leaves 0.3 degrees of
   quadrature error and 0.1 dB of imbalance at mid code at tt.

The whole run after attempt 2 is the one quoted in the README.
