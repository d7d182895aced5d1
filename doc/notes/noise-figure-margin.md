# Noise figure margin at ss_hot

The first cut met the noise figure row with little room: 14.71 dB at ss_hot in code 4
against 15 dB. The extracted core adds sum-node and gate-line capacitance, so we set a
design target of 13.5 dB or less at every corner, with the supply current still under
14 mA.

## Where the noise came from

Each figure below is the share of the output noise power at 2.4 GHz in code 4, from the
noise bench's own deck with `print all` on the noise plot, summed by device group. The
grouping was done by a one-off script that is not kept in the project.

| Group | First cut, tt | First cut, ss_hot | Now, tt | Now, ss_hot |
|---|---|---|---|---|
| input pairs | 59.8 % | 61.2 % | 55.0 % | 55.7 % |
| load resistors | 8.3 % | 7.8 % | 7.3 % | 6.5 % |
| follower sinks | 6.8 % | 7.6 % | 6.2 % | 7.8 % |
| Q shunt resistors | 7.6 % | 6.3 % | 8.9 % | 7.0 % |
| followers | 4.7 % | 6.1 % | 5.8 % | 8.1 % |
| source (at 317 K, see the note on the source temperature) | 5.9 % | 3.7 % | 8.1 % | 5.2 % |
| cascodes | 2.2 % | 3.3 % | 4.5 % | 6.0 % |
| Q inductor loss | 1.8 % | 1.5 % | 2.5 % | 2.1 % |
| I line and I shunt resistors | 2.6 % | 2.0 % | 1.2 % | 1.1 % |
| NF, code 4 | 12.68 dB | 14.71 dB | 11.30 dB | 13.20 dB |

"First cut" is commit 0961da9 on the schematic with its estimated wire loads. "Now" is
the circuit as it stands, with the drawn core extracted and the network, DAC and bias as
schematic (`signoff sim signoff/ammvec.toml noise --corner C`).

The input pairs ran at about 83 uA per device with gm/Id near 12, so they were the lever,
and their gm at a fixed current rather than more current.

## Attempts

1. Input devices from w = 6 to 12 um (nf = 4) at the same current, gm/Id about 15, the
   bias replica scaled with them. With the network left as it was, ss_hot read 13.26 dB
   on the schematic, but the larger gate load put the network 8.6 degrees out of
   quadrature at tt and 0.9 dB out of balance.
2. Input devices at w = 18 um read 12.57 dB at ss_hot with the old network, but the
   gates, the Q bank at mid code and the wiring then load each Q output with about
   550 fF. The Q arm's shunt branch can only give up its capacitance, and at 100 ohm
   and 2.4 GHz it has about 330 fF to give, so the network cannot be centred exactly.
   Not taken.
3. w = 12 um with the network re-centred by its series C, shunt L, series L and shunt C
   alone (a least-squares fit of quadrature, balance and match at tt): ss_hot rose to
   13.93 dB. The fit found a solution with a large series C, where the gates see less
   voltage from the source.
4. w = 12 um with the shunt resistors free as well, fitted on the extracted core with the
   noise figure at ss_hot in the objective. The I shunt became 48 ohm and 6 nH and the Q
   shunt 110 ohm, the I line resistor 3.3 ohm. A shunt branch that is centred with the
   gate capacitance in parallel needs a lower resistance on the inductive side and a
   higher one on the capacitive side, so the gates see more voltage. ss_hot reads
   13.20 dB on the extracted core.

The followers had been doubled for sink headroom (see the note on the follower sinks)
before the fit of attempt 4, so its figures include them.

## Result

| Corner | NF, code 4 | Worst diagonal (codes 4, 12, 20, 28) |
|---|---|---|
| tt | 11.31 dB | 11.58 dB |
| ss_hot | 13.24 dB | 13.31 dB |
| ss_cold | 10.19 dB | 10.39 dB |
| ff_cold | 8.91 dB | 9.68 dB |

All four from the `noise` bench in the CI run of commit 462dacb, on the extracted core,
after the tail level was raised (see the note on the tail level with res low, which
moved ss_hot from 13.20 to 13.24 dB). The target of 13.5 dB is met at every corner on
the extracted core, and on the schematic core with no wiring (13.28 dB at ss_hot,
`signoff sim --schematic`, commit 7a6a46b). The supply current in the highest-current state is 11.5 mA at tt
in the same run (`idd`); the tail currents were not raised.
