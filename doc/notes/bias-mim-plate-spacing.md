# Bottom plate spacing between the bias MIMs

KLayout's deck reported capm.2b (1.2 um between MIM bottom plates) between xc_vg and
xc_vsf, whose capm stood 1.0 um apart with m3 filling the gap to join both bottom plates
to vss.

Cause: the deck measures between the bottom plates as the capm grown by 0.14 um, and
an m3 fill between them does not count. The fill only hid the straight part of the gap,
and the check still fired at the corner where the shorter capacitor ends.

Fix: the two capacitors stand 1.5 um apart (1.22 um between the plates). The m3 fill
stays, because it is what joins the bottom plates.
