# Contacts on the input gate bars

Magic reported licon.1 and licon.8 (poly contact width, poly overlap of contact) at both
ends of every input gate bar.

Cause: the bar that joins the four in_p (or in_n) fingers ended at the outer gate's
edge, so the contact centred on that gate stood out of the poly. The inner end could not
simply be extended, because the in_p and in_n bars then come within the 0.21 um poly
spacing.

Fix: each bar reaches 0.165 um beyond its outer gate, and the two inner gates carry no
contact. The bars stay 0.33 um apart.
