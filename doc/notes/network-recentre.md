# Quadrature network re-centred for the real amplifier load

The network was first centred by hand calculation for 150 fF on each gate plus the Q
bank at mid code. The amplifier came out at 95 fF per gate (with Miller, at 2.4 GHz),
and the first trim run at tt showed +2.3 degrees of quadrature error and -0.86 dB of
I/Q imbalance at mid codes, so the trim spent a code and two gain steps on the
network's own offset.

Cause: the lighter load and the Q bank's switch resistance left Q both late and weak.
The inductor loss (Q = 10) sits in the Q arm's series path, so Q is the lossier arm.

Fix: a 10 ohm series resistor in each I line (three wide res_high_po segments,
because the head resistance alone is 17 ohm at w = 20 um) levels I and Q, and the Q
shunt capacitor and series inductor were re-centred in three `qaf_trim` runs at tt.
The result at tt is 0.3 degrees of quadrature error and -0.03 dB of imbalance at mid
code, with the null at code 4. The bank was then enlarged to 58, 116 and 232 fF so
that the fast cold corner nulls at code 1 rather than at the end code.

## Re-centred for the drawn core

The wider input devices (w = 12 um) and the drawn core's gate lines (54 to 68 fF each,
extracted) put the network 12.9 degrees out of quadrature at tt with 1.2 dB of
imbalance, and the trim's null moved to code 1 (`qaf_trim` on the extracted core).

Cause: each output now carries about 180 fF of gate load with Miller, 60 fF of wiring
and the bank or fixed cap at mid code, so the shunt branches no longer sit at the
values that a lighter load wanted.

Fix: series C, shunt L, series L, shunt C and both shunt resistors were fitted at tt
on the extracted core by least squares (quadrature at 2.3, 2.4 and 2.5 GHz, balance,
match, and the noise figure at ss_hot), then rounded. The I shunt is now 48 ohm and
6 nH, the I series C 1.98 pF and the I line resistor 3.3 ohm; the Q series L is 6.3 nH,
the Q shunt 110 ohm with 2.86 pF. The fit itself was a one-off script and is not kept.

| Corner | Quadrature at mid code, 2.4 GHz | Imbalance | Null code | Trim reach, smaller side |
|---|---|---|---|---|
| tt | +0.11 deg | +0.40 dB | 4 | 12.8 deg |
| ss_hot | +1.53 deg | +1.35 dB | 4 | 15.3 deg |
| ss_cold | +0.28 deg | +1.26 dB | 4 | 15.6 deg |
| ff_cold | -2.53 deg | -0.91 dB | 3 | 10.0 deg |

All from `signoff sim signoff/ammvec.toml qaf_trim` on the extracted core. The corner
spread of the quadrature error is now much smaller than before (it was +10.5 degrees
at ss and -12.4 at ff at 27 C). This was not studied further; the larger I series C,
whose reactance is now a smaller part of the arm, is the likely reason.
