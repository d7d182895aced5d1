# Noise bench source was at 317 K, not 290 K

The noise bench held its two 50 ohm source resistors at the reference temperature with
an instance `temp=16.85`, so that the noise figure would be referred to T0 = 290 K at
every corner. A single resistor in a small deck shows that ngspice 45 (with the hsa
compatibility that sign-off sets) takes that value as 16.85 C above the nominal 27 C,
so the source sat at 317 K at tt, ss_hot, ss_cold and ff_cold alike. The model bench,
whose source is quiet and whose noise figure adds kT0 from the gain, read 11.28 dB at
tt where the noise bench read 11.31 dB. The error adds 317/290 - 1 = 0.093 to the
noise factor, so every earlier noise figure in the project reads 0.02 to 0.05 dB high,
on the safe side of the limit. The breakdown in the note on the noise figure margin was
made with the source at 317 K.

The bench now keeps its source resistors quiet and takes the noise figure as
1 + (output noise) / (kT0 x 100 ohm x gain squared), the same way the model bench does.
