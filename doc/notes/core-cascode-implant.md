# N implant spacing between the cascode strips

KLayout's deck reported nsdm.1 (nsdm spacing 0.38 um) between the three cascode and
bleed strips of every unit, where each strip had its own implant 0.06 um from the next.

Cause: the strips stand 0.31 um apart in diffusion, so implants drawn 0.125 um around
each strip neither merge nor keep their spacing.

Fix: one implant over all three strips of a unit. The unit pitch is now derived so that
the implants of neighbouring units keep 0.38 um, which a longer cascode would otherwise
break.
