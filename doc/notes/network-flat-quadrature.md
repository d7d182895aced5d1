# Flat quadrature across the band

The quadrature network's values now come from `python/ammvec/network_fit.py`, which fits
them against the load that the real next stage presents, at every corner and at every
supply and temperature point of the trim. This note describes the fit, what it changed in
spice/qaf.spice, and how far the result is from the design target of 2 degrees of
quadrature error at 2.3 and 2.5 GHz after trim.

## Why the old values sloped

The ideal network holds 90 degrees at every frequency when each shunt resistance equals
sqrt(L/C) and nothing loads it ("High Frequency Receiver Front-End Module for Active
Antenna Applications", section 3.3.1). A capacitive load on the I output only adds to the
I arm's series capacitance in the arm's denominator, so it can be re-centred away. The
same load on the Q output, in parallel with a series R + C shunt branch, adds a third
order term to the Q arm's denominator, which no choice of values cancels. Each Q output
carries about 345 fF of gate, Miller and extracted wiring load plus about 230 fF of trim
bank at mid code, and with the old 110 ohm Q shunt that term was large. The previous fit
worked at tt and 2.4 GHz only, so it centred the network without seeing the slope, and
the I and Q arms' phase difference moved by about 7.5 degrees from 2.3 to 2.5 GHz.

## The fit

The fit runs in three stages.

1. Load. At each condition (tt, ss and ff process sets, each at 1.8 V and 27 C where the
   trim is solved and at -40/85 C with 1.62/1.98 V; ss_cold's own point is ss at 1.62 V,
   -40 C) one ngspice run of the extracted core, both DACs and the bias, without the
   network, gives the 6-port S-parameters of the four gates and the two outputs in codes
   0, 8, 16, 24 and 4. From them come the gates' admittance with the outputs in 50 ohm,
   the transfer from the gates to the output, and the output noise of the core alone in
   code 4. The gate conductance follows the state (0.38 mS on the routing arm, 0.28 mS on
   an idle one, at tt), so the I arm is loaded as in codes 0 and 16 and the Q arm as in
   codes 8 and 24.
2. Network runs. The network alone, with the kit's devices at the condition's header,
   drives per-side conductances and capacitors that stand for the gates, in one ngspice
   run per condition that holds a copy for every candidate and every band frequency and
   steps qtrim through its eight codes. The trim solve is imitated as the procedure
   does it (qtrim from the cardinal states, both arms at each code), and the noise
   figure of code 4 adds the core's noise to the network's own. Fits 1 to 5 below ran
   while the procedure still took the I arm at mid qtrim, and imitated that.
3. Least squares (scipy, trust region, at most `--evaluations` evaluations) over the
   input MIM, the I series MIM and shunt inductor, the I shunt segment length, the Q
   series inductor, the Q shunt segment length and the Q shunt MIM. Each Jacobian is one
   batch of candidates per condition. The misses are the quadrature error at the three
   band frequencies with the trim at its continuous null, the imbalance and quadrature at
   mid codes, the null at tt, and the trim reach, noise figure and return loss against
   their targets less a margin.

The header of each condition is written as sign-off writes it, without mismatch. The
model was checked against the benches on the old network, all on the extracted core:

| Figure | Model | Bench |
|---|---|---|
| qaf_trim quad_code4_deg, tt / ss_hot / ss_cold / ff_cold | +0.08 / +1.45 / +0.20 / -2.54 | +0.09 / +1.45 / +0.21 / -2.52 |
| qaf_trim span_min_deg, same corners | 12.84 / 15.26 / 15.56 / 10.03 | 12.84 / 15.26 / 15.56 / 10.03 |
| noise nf_db, same corners | 11.19 / 13.13 / 10.06 / 8.76 | 11.28 / 13.22 / 10.15 / 8.86 |
| slope of codes 8 and 24 from 2.3 to 2.5 GHz after trim, ss_hot, -40 C, 1.98 V | 7.5 deg | 7.5 deg |

The model reads the noise figure 0.09 dB low at every corner, which the fit's noise
margin (0.25 dB) covers. It does not see the gain trim's phase (about 1 to 1.6 degrees
per dB through the cascode-source pole), so it reads the trimmed quadrature error 0.3 to
1.5 degrees low at ss_hot.

To repeat the fit (about 9 minutes of load runs on two jobs, then about a minute per
evaluation):

```
signoff extract signoff/ammvec.toml ammvec_core --to /tmp/runs/net/extract
PYTHONPATH=python build/venv/bin/python -m ammvec.network_fit --out /tmp/runs/net/study \
    --core /tmp/runs/net/extract/ammvec_core.spice --line-segments 0 --evaluations 10
```

`--reuse-loads` takes the loads from the run folder's previous characterisation, and the
fitted network is written beside them as qaf_fitted.spice.

## What changed

| Part | Before | Now |
|---|---|---|
| input coupling MIM | 54.62 um | 53.65 um |
| I series MIM | 31.46 um | 18.68 um |
| I line resistor | 3.3 ohm, three w = 60 um segments | none |
| I shunt resistor | four segments, l = 2.1 um (48 ohm) | four segments, l = 0.5 um (25 ohm) |
| I shunt inductor | 6.0 nH | 6.3 nH |
| Q series inductor | 6.3 nH | 5.55 nH |
| Q shunt resistor | two segments, l = 2.6 um (110 ohm) | two segments, l = 2.48 um (106 ohm) |
| Q shunt MIM | 37.84 um (2.9 pF) | 79.37 um (12.6 pF) |
| fixed MIM on I, trim bank | as before | as before |

Resistances are at tt. The topology and the ports are unchanged. The I line resistor is
gone because, with the shunt resistors free, the fit balances I and Q without it at tt
(0.2 dB), and the w = 60 um segments could not have been drawn (Magic recognises
res_high_po only at widths 0.35, 0.69, 1.41, 2.85 and 5.73 um). The fit drove the Q shunt
MIM to its bound, so the Q shunt branch is now mostly its resistor at 2.4 GHz, and the
I shunt resistor to its shortest segment. Both move the arms' phase slope in the same
direction as a lower Q-side load.

## Result

All figures are from `signoff sim signoff/ammvec.toml BENCH --corner C --samples 0`, on
the extracted core with the network, DACs and bias as schematic, at commit c868f2f.

Trim bench at the points of the phase rows (`trim --at temp=-40,85 --at vdd=1.62,1.98`).
The trim codes are qtrim / gtrim_i / gtrim_q.

| Corner | Point | Trim codes | quadrature_edge_max_deg | phase_rms_deg | gain_rms_db | gain_mean_db | mixing_offset_deg |
|---|---|---|---|---|---|---|---|
| tt | -40 C, 1.62 V | 4 / 4 / 4 | 2.27 | 1.98 | 0.28 | 3.22 | -0.32 |
| tt | -40 C, 1.98 V | 4 / 4 / 4 | 2.40 | 2.10 | 0.29 | 4.48 | -0.32 |
| tt | 85 C, 1.62 V | 4 / 4 / 4 | 1.74 | 1.88 | 0.30 | 0.87 | -0.44 |
| tt | 85 C, 1.98 V | 4 / 4 / 4 | 1.85 | 1.98 | 0.30 | 2.00 | -0.39 |
| ss_hot | -40 C, 1.62 V | 4 / 5 / 3 | 3.75 | 2.81 | 0.33 | 2.73 | -0.41 |
| ss_hot | -40 C, 1.98 V | 4 / 5 / 3 | 3.63 | 2.69 | 0.32 | 3.96 | -0.34 |
| ss_hot | 85 C, 1.62 V | 4 / 5 / 3 | 3.05 | 2.59 | 0.34 | 0.30 | -0.64 |
| ss_hot | 85 C, 1.98 V | 4 / 5 / 3 | 3.06 | 2.45 | 0.32 | 1.65 | -0.45 |
| ff_cold | -40 C, 1.62 V | 3 / 3 / 5 | 1.42 | 1.34 | 0.29 | 3.67 | -0.29 |
| ff_cold | -40 C, 1.98 V | 3 / 3 / 5 | 0.96 | 1.42 | 0.28 | 5.05 | -0.32 |
| ff_cold | 85 C, 1.62 V | 3 / 3 / 5 | 2.14 | 1.36 | 0.30 | 1.07 | -0.32 |
| ff_cold | 85 C, 1.98 V | 3 / 3 / 5 | 1.84 | 1.27 | 0.30 | 2.17 | -0.34 |

The stretch row phase_rms_fine (2.8 degrees) is met at 11 of the 12 points and missed by
0.01 degrees at ss_hot, -40 C, 1.62 V. At that point the eight mismatch samples
(`--samples 8`) read 2.68 to 3.01 degrees rms after trim, 0.32 to 0.34 dB rms gain error,
3.44 to 4.21 degrees rms before trim and 3.51 to 4.02 degrees of band-edge quadrature
error.

Before the fit, the worst point (ss_hot, -40 C, 1.98 V) read 4.49 degrees of band-edge
quadrature error and 3.24 degrees rms. There, codes 8 and 24 now land +0.1 and +0.5
degrees from code 0 at 2.3 GHz and -4.0 and -3.6 degrees at 2.5 GHz, a slope of about 4
degrees against 7.5 before.

The network's own benches at each corner's own supply and temperature, before and after:

| Corner | qaf_trim null_code | span_min_deg | imbalance_mid_db | noise nf_db | s11 return_loss_min_db |
|---|---|---|---|---|---|
| tt | 4 (was 4) | 12.24 (12.84) | +0.20 (+0.40) | 10.65 (11.28) | 17.02 |
| ss_hot | 4 (4) | 14.96 (15.26) | +1.40 (+1.36) | 12.69 (13.22) | 19.08 |
| ss_cold | 4 (4) | 15.19 (15.56) | +1.38 (+1.26) | 9.66 (10.15) | 18.64 |
| ff_cold | 3 (3) | 9.38 (10.03) | -1.35 (-0.91) | 8.17 (8.86) | 14.82 |

The noise figure fell by about half a decibel at every corner. In the model a fifth of a
decibel of that comes from taking out the I line resistor alone (fit1's start against the
old network, ss_hot), and the rest from the fitted values. The return loss was not run on
the old network. The quadrature reach at ff_cold is the tightest figure, 0.4 degrees over
the 9 degree target.

Other rows that the network can move, after the fit:

| Bench, corners | Figure | After | Before |
|---|---|---|---|
| kstab, four corners | k_min_i / k_min_q, worst | 13.7 / 114 (ff_cold) | not run |
| dac_trim, four corners | span_min_db, worst | 1.51 (ss_hot) | not run |
| model, tt | phase_rms_delta_deg | 0.13 | not run |
| p1db, tt | op1db_dbm | -11.17 | -11.17 |
| tran, tt | phase_error_max_deg | 1.72 | not run |

The output compression point is a stretch row that was missed before the fit as well.

## Attempts

1. Fit with the null left free (run fit1 in /tmp/runs/net/study). The fit moved the null
   to qtrim 1 at tt and 0 at ff_cold, where the bank adds the least capacitance to the Q
   outputs and the slope is smallest, so the trim lost its reach. A miss on the mid-code
   quadrature at every corner now holds the null near code 4.
2. Fit with the solve's view of the trim (run fit2). The procedure then measured the I
   arm at mid qtrim only, and with a smaller input MIM the input node's phase moved with qtrim,
   so the model's procedure picked qtrim 3 at tt and left 3.2 degrees at 2.4 GHz. The
   misses now use the procedure's choice of code with the true quadrature at it, and the
   fit raised the input MIM again.
3. Fit with six I shunt segments and the Q shunt MIM allowed to 120 um (run fit4, stopped
   after 27 evaluations). The Q shunt MIM went to 120 um and the cost fell by about 10 %,
   which was not worth a MIM of that size. Not taken.
4. Edge errors past 1.5 degrees weighted four times and the imbalance weighted less (run
   fit5, model only, from fit3). The model's ss_hot band edges came to 2.0 degrees, but
   ff_cold's imbalance at mid codes went to -2.7 dB (the trim refuses 3 dB), its reach to
   8.1 degrees and its null to code 2, and tt's trimmed centre to 2.3 degrees off. Not
   taken and not run on the benches.

The values in spice/qaf.spice are fit3's. fit3 started from fit2's result, and fit2 ran
before the trim imitation took the procedure's view, so a fresh fit from the old network
takes a somewhat different path. `--evaluations 0` reports the model's figures of any
network file without fitting.

## What limits the band edges

The 2 degree target is met at 5 of the 12 points. It is missed at ss_hot (3.05 to 3.75
degrees at all four points), at tt at -40 C (2.27 and 2.40) and at ff_cold at 85 C and
1.62 V (2.14). Codes 8 and 24 after trim now move by about 1.9 degrees from 2.3 to 2.5 GHz
at tt, 4.1 degrees at ss_hot and 1.3 degrees the other way at ff_cold, and three terms
remain.

- The slope still follows the process corner, because the gates' capacitance does not
  track the poly resistors and MIMs.
- The trim's steps are 3.4 to 5.1 degrees, so the trimmed centre can miss by half a step.
- The gain trim corrects up to 1.4 dB of imbalance at ss and ff and turns Q by about a
  degree on the way.

A finer trim (a fourth bit, or steps near 2.5 degrees with the same reach) and a solve that
measures the I arm at each qtrim would take the second term and part of the third. The
first needs a load on the Q outputs that tracks the network's passives, for example more
of the Q output's capacitance as MIM and less as gate.

## With the coupled followers and the I arm measured at every qtrim

Two later changes moved these figures. The combiner's follower gates are now AC-coupled
with a varactor on each sum node (see the note on the state-dependent phase), and on that
circuit the trim at ss_hot chose qtrim 3 and left 3.5 degrees of quadrature at 2.4 GHz,
with 4.7 to 5.4 degrees at the band edges (`trim --corner ss_hot --at temp=-40,85 --at
vdd=1.62,1.98`, commit 6b31488). The solver had predicted 2.0 degrees there. The cause
was the procedure, not the network: it measured the I states at mid qtrim only, and the
Q bank loads the input node that both arms share, so each qtrim code turns the I arm too,
by about 1.5 degrees a code at ss_hot. A quadrature built from the I arm at mid qtrim and
the Q arm at another code was then wrong by that turn. The procedure now measures codes 0
and 16 at every qtrim as well (60 cardinal states instead of 46), and the solver takes
both arms at the same qtrim. A known-answer test with a turn shared by both arms covers it.

On the extracted core with the network of fit3, the coupled followers and the new solve
(`signoff sim signoff/ammvec.toml trim --corner C --samples 0 --at temp=-40,85 --at
vdd=1.62,1.98`, commit abe73c8):

| Corner | Codes | quadrature_edge_max_deg, four points | phase_rms_deg, worst | mixing_offset_deg, range |
|---|---|---|---|---|
| tt | 4 / 4 / 4 | 1.73 to 2.38 | 1.76 | -0.02 to +0.12 |
| ss_hot | 4 / 5 / 3 | 3.32 to 3.96 | 2.66 | -0.08 to +0.25 |
| ff_cold | 3 / 3 / 5 | 1.09 to 2.42 | 1.70 | -0.08 to +0.13 |

The rms phase error after trim is now at most 2.66 degrees at every point, so the
stretch row of 2.8 degrees holds. The band-edge target of 2 degrees is still missed at
ss_hot, at tt at -40 C and at ff_cold at 85 C and 1.62 V, for the first and second
reasons above. Every attempt on the network that reached 2 degrees at ss_hot in the model
(fit5) lost the trim's reach or the imbalance at ff_cold.
