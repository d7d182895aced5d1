# Quadrature offset of the drawn network

The drawn network reads about 5 degrees lower in quadrature than its schematic, at mid
codes and 2.4 GHz, loaded by the schematic core, DACs and bias (network bench,
`signoff sim signoff/qaf.toml network --corner C`, layout of commit bb42c06, with and
without `--schematic`):

| Corner | quad_mid_deg, schematic / extracted | imbalance_mid_db, schematic / extracted | span_deg, schematic / extracted |
|---|---|---|---|
| tt | +2.33 / -2.57 | -0.31 / +0.54 | 27.6 / 28.8 |
| ss_hot | +2.89 / -3.35 | +0.59 / +1.28 | 32.5 / 33.1 |
| ss_cold | +2.46 / -3.92 | +0.71 / +1.39 | 33.1 / 33.8 |
| ff_cold | -0.20 / -3.11 | -1.62 / -0.58 | 21.9 / 23.4 |

Note that this bench loads the network with the schematic core, so its quadrature is not
the one that the fit centred on the extracted core.

Cause: Magic extracts the poly of every resistor head as wiring to the substrate, beside
the capacitance that the kit's model already gives each segment. The line resistor puts
24 heads on each of lq_p and q_p, and q_p carries two more from the Q shunt, so each of
these nets gets about 30 fF of head poly out of its 35 and 48 fF to the substrate. We
took the substrate capacitance of one net pair at a time out of the extracted netlist of
the tt run above and reran it:

| Taken out | quad_mid_deg | imbalance_mid_db |
|---|---|---|
| nothing | -2.57 | +0.54 |
| every wire to the substrate | +2.06 | -0.13 |
| q_p and q_n to the substrate (48 fF each) | +1.04 | +0.50 |
| lq_p and lq_n to the substrate (35 fF each) | +0.05 | +0.34 |
| i_p and i_n to the substrate (24 and 25 fF) | -3.47 | +0.24 |
| ri_p and ri_n to the substrate (13 fF each) | -3.43 | +0.45 |
| top plate over bottom plate, every MIM | -3.23 | +0.45 |

The last line is a second effect of Magic's. Under each top plate it extracts m4 to m3
overlap capacitance beside the MIM device, about 4.4 % of each capacitor (263 fF on each
coupling capacitor, 27.7 fF on each I series capacitor, 5.2 fF on the fixed capacitor and
2.8, 5.3 and 10.5 fF on the trim capacitors), which the core's coupling capacitors carry
too.

Fix: none in the drawing. The segment count and size are part of the fit, and the heads
are as short as the kit's 2 um contact slots allow. With the schematic core, the qaf_trim
bench's null moved from code 5 to code 3 at tt and from code 4 to code 3 at ff_cold (the
bench run at those two corners through a copy of signoff/qaf.toml, layout of commit
bb42c06), and its smaller reach stayed at 12.1 and 10.1 degrees.

## Re-centre on the extracted blocks

With every block extracted in the main configuration, qaf_trim read a null at code 3 at tt
and code 2 at ss_hot and ff_cold (quad_code4_deg -6.14, -7.40 and -5.84, reach 11.7, 12.4
and 10.0 degrees), against code 4 at every corner with the schematic network. The null
and reach targets still held, but the trim solve sat two codes below mid code.

Run fit11 (`python -m ammvec.network_fit --drawn --evaluations 8`) holds the extracted qaf
as drawn, loads it with the extracted core, DACs and bias, and fits only the four lumped
inductors, which are outside every drawing. It took li from 6.0 to 5.65 nH and lq from 4.95
to 4.75 nH. In its own figures, the band-edge quadrature after trim fell from 4.66 to 3.74
degrees at ss_hot and from 1.90 to 1.22 at tt, for 0.07 dB of noise figure at ss_hot
(13.32 dB) and about 2 dB of return loss (18.5 dB worst), while the null stayed at code 3 at
tt (quad_code4_deg -6.25) and the solve kept qtrim 2. The inductors move the band slope
much more than the mid-code offset.

The offset needs a drawn part. On the schematic network at tt (network bench), the fixed
I capacitor at 9.5 um instead of 7.47 um moved the mid-code quadrature by +6.1 degrees, as
much as the offset, but also the imbalance at mid code by +1.7 dB, on top of the +1.0 dB
that the extraction already leaves, which the gain trim would then spend. Centring the
null and the imbalance together takes the whole fit on the network's MIMs and resistors
with the extracted parasitics in it, and a redraw. That is not done: the null stays at
code 3 at tt, inside the row's 3 to 5, with the trim reach at least 9.8 degrees at every
corner in fit11's figures.

In the CI run of commit e4e0389 (every block extracted, the DAC in 9 um fingers) qaf_trim
reads the null at code 3 at tt and ss_hot and at code 2 at ss_cold and ff_cold, with a
reach of 9.8 to 13.0 degrees, and the trim chooses qtrim 2 at every corner.
