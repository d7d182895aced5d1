# Trim solver raised both gain trims at once

With the network centred, the solver chose gtrim_i = gtrim_q = 7 at tt because the
gain trims move phase by about 1 degree per dB and this shaved a few hundredths of a
degree off the predicted rms. In the transient through the decoder the code 4 window
then landed 19.9 degrees off.

Cause: both DACs at code 7 raise every tail by 1.5 times. In the 45 degree states
22 units flow into each load, the sum node drops by about 0.7 V and the followers and
cascodes run out of headroom. The solver never sees this, because the cardinal states
that it measures route only 15 units.

Fix: the solver splits each I/Q correction between the DACs, keeping
gtrim_i + gtrim_q within one step of 8, so the total tail current stays near nominal.
The transient at tt then gives 1.0 degree of worst error.
