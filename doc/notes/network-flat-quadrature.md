# Flat quadrature across the band

The quadrature network's values come from `python/ammvec/network_fit.py`, which fits them
against the load that the real next stage presents, at every corner and at every supply
and temperature point of the trim. The present values are those of run fit10. The
network has a series resistor in the Q line again, which equalises the I and Q gain, and
the two Q shunt resistor halves join directly, without the Q shunt MIM. This note
describes the fit, what it changed in spice/qaf.spice, and how far the result is from the
design target of 2 degrees of quadrature error at 2.3 and 2.5 GHz after trim.

## Why the old values sloped

The ideal network holds 90 degrees at every frequency when each shunt resistance equals
sqrt(L/C) and nothing loads it ("High Frequency Receiver Front-End Module for Active
Antenna Applications", section 3.3.1). A capacitive load on the I output only adds to the
I arm's series capacitance in the arm's denominator, so it can be re-centred away. The
same load on the Q output, in parallel with the Q shunt branch, adds a third order term
to the Q arm's denominator, which no choice of values cancels. Each Q output carries
about 345 fF of gate, Miller and extracted wiring load plus about 230 fF of trim bank at
mid code. The fit before fit3 worked at tt and 2.4 GHz only, so it centred the network
without seeing the slope, and the I and Q arms' phase difference moved by about 7.5
degrees from 2.3 to 2.5 GHz.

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
   codes 8 and 24. A second run at each condition drives the gates as in codes 0 and 8 at
   gain trim codes 2 to 6 and gives each arm's gain and turn against mid code. At tt a
   step raises the arm by 0.7 dB and turns it by 1.15 degrees, nearly the same at every
   band frequency.
2. Network runs. The network alone, with the kit's devices at the condition's header,
   drives per-side conductances and capacitors that stand for the gates, in one ngspice
   run per condition that holds a copy for every candidate and every band frequency and
   steps qtrim through its eight codes. Candidates of different structure (line resistor
   arm, segment counts, with or without the Q shunt MIM) get a subcircuit each in the same
   run. The trim solve is imitated as the procedure does it, with both arms taken at each
   qtrim code and every supported gain trim pair carrying the arms' measured gain and
   turn. The noise figure of code 4 adds the core's noise to the network's own.
3. Least squares (scipy, trust region, at most `--evaluations` evaluations) over the
   input MIM, the I series MIM and shunt inductor, the I shunt segment length, the Q
   series inductor, the Q shunt segment length, the Q shunt MIM where there is one and the
   line resistor's segment length where there is one. The segment counts and the line
   resistor's arm are set on the command line. Each Jacobian is one batch of candidates
   per condition. The misses are the quadrature error at the three band frequencies with
   qtrim at its continuous null and the gain trim at the solve's codes, the imbalance and
   quadrature at mid codes, the null at tt, and the trim reach, noise figure and return
   loss against their targets less a margin (0.25 dB of noise figure, 1 dB of return loss,
   1 degree of reach). An imbalance of 0.7 dB weighs as much as a degree of quadrature
   (`--imbalance-db`).

The header of each condition is written as sign-off writes it, without mismatch. On
fit10's network the model and the benches agree as follows (bench figures from commit
4fa6e35, extracted core):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| qaf_trim quad_code4_deg, model / bench | -0.67 / -0.62 | -0.88 / -0.84 | -1.41 / -1.37 | -1.97 / -1.91 |
| qaf_trim span_min_deg, model / bench | 11.95 / 11.95 | 13.22 / 13.22 | 13.79 / 13.79 | 9.81 / 9.80 |
| noise nf_db, model / bench | 11.19 / 11.18 | 13.25 / 13.25 | 10.18 / 10.18 | 8.74 / 8.74 |
| s11 return_loss_min_db, model / bench | 20.37 / 20.33 | not run | not run | 22.17 / 22.13 |

The model picks the trim bench's codes at all three corners (qtrim / gtrim_i / gtrim_q of
4 / 5 / 4, 3 / 5 / 3 and 4 / 3 / 4). Its band-edge error after trim reads 0.13 to 0.14
degrees above the bench at tt, 0.17 to 0.19 degrees below it at ff_cold and 0.36 to 0.39
degrees below it at ss_hot, at the 12 points of the phase rows.

The gain trim's turn entered the fit at commit 0162100. Before that the fit scaled an arm
without turning it, and on fit6 (below) the bench read the band-edge error 0.9 to 1.1
degrees above that model at tt and ff_cold, where the trim moves one gain code, and picked
qtrim 3 at ss_hot where the model picked 4. The turn of 1.15 degrees a step is a fixed
quadrature offset, which qtrim's steps of 3.4 to 4.9 degrees take out only to within half
a step.

To repeat fit10 (the load runs take about 5 minutes on two jobs and the gain trim runs
about 2.5 minutes on three, then each evaluation about a minute):

```
signoff extract signoff/ammvec.toml ammvec_core --to DIR/extract
PYTHONPATH=python build/venv/bin/python -m ammvec.network_fit --out DIR \
    --core DIR/extract/ammvec_core.spice --start FIT8 --evaluations 12 --jobs 3
```

FIT8 is fit8's network (attempt 7 below), which came from fit6 on the fit of commit
0217a55. fit6 itself ran on the fit of commit f3c0b56:

```
PYTHONPATH=python build/venv/bin/python -m ammvec.network_fit --out DIR \
    --core DIR/extract/ammvec_core.spice --start FIT3 --q-shunt-mim 0 \
    --line-arm q --line-segments 24 --evaluations 12
```

FIT3 is spice/qaf.spice as it stood at commit 00e357f. `--reuse-loads` takes the loads
from the run folder's previous characterisation, and the fitted network is written beside
them as qaf_fitted.spice. `--evaluations 0` reports the model's figures of any network
file without fitting, and `--line-study COUNTS` reports the start without a line
resistor and with one of each segment count in each arm, unfitted.

## The network now

| Part | fit3 (commit 00e357f) | fit6 (commit f3c0b56) | fit10 (now) |
|---|---|---|---|
| input coupling MIM | 53.65 um | 46.61 um | 55.53 um |
| I series MIM | 18.68 um | 17.09 um | 17.71 um |
| I shunt resistor, four segments | l = 0.5 um (25.3 ohm) | l = 0.51 um (25.4 ohm) | l = 0.51 um (25.4 ohm) |
| I shunt inductor | 6.3 nH | 6.3 nH | 6.0 nH |
| Q series inductor | 5.55 nH | 5.1 nH | 4.95 nH |
| Q line resistor, 24 segments | none | l = 5.87 um (16.9 ohm) | l = 7.71 um (21.3 ohm) |
| Q shunt resistor, two segments a half | l = 2.48 um (106.7 ohm) | l = 3.3 um (130.0 ohm) | l = 3.85 um (145.6 ohm) |
| Q shunt MIM | 79.37 um (12.6 pF) | none, the halves are joined | none |
| fixed MIM on I, trim bank, bias resistors | as before | as before | as before |

Every segment of the I shunt, Q shunt and Q line resistors is res_high_po at w = 5.73 um,
a width that Magic recognises, and resistances are at tt. The ports and the rest of the topology are unchanged. The Q line
resistor sits between each Q series inductor and its Q output (nodes lq_p and lq_n on the
inductor side), so when the inductors move out of the drawn cell, lq_p and lq_n become two
more ports of it beside n_p, n_n, ri_p and ri_n.

## The line resistor

The specification asks for a small series resistor in the lower-loss arm to equalise I
and Q gain. With fit3's values the Q arm was the stronger one at tt and ss (Q above I by
0.20 dB at tt and 1.40 dB at ss_hot at mid codes), so the resistor belongs in the Q line.
Two fits tried both arms from fit3's values with the Q shunt halves joined:

| Run | Line resistor | Fit cost | qaf_trim imbalance_mid_db, tt / ss_hot / ff_cold | trim at ss_hot, -40 C, 1.62 V: phase_rms_deg, quadrature_edge_max_deg | noise nf_db, ss_hot | s11 return_loss_min_db, ff_cold |
|---|---|---|---|---|---|---|
| fit6 | Q line, 24 segments, l = 5.87 um (16.9 ohm) | 31.07 | +0.47 / +1.30 / -0.76 | 1.92, 2.82 | 13.26 | 20.46 |
| fit7 | I line, 12 segments, l = 3.15 um (21.0 ohm) | 31.13 | +0.66 / +1.98 / -1.04 | 2.19, 3.43 | 13.32 | 14.93 |

Both ran twelve evaluations (fit7 with `--line-arm i --line-segments 12 --jobs 1`) on
the fit of commit f3c0b56. Both drove the resistor well above the few ohms that would
only balance the gain at tt, because in the model a larger series resistance also lowered
the band-edge error (and in the Q line raised the return loss), until the noise figure
reached the fit's 13.25 dB limit at ss_hot. In the I line it weakens the arm that is
already the weaker one, so the imbalance grew. The Q line was taken. The bench figures of
both come from the same commit with only spice/qaf.spice changed, on the extracted core.
fit10 then set the resistor at 21.3 ohm.

The resistor's part in the gain balance shows when it is taken out of fit10 alone (Q
series inductor straight to the Q output, every other value kept). Q then sits above I by
2.38 dB at tt and 3.54 dB at ss_hot at mid codes, against 0.52 and 1.23 dB with it, and
the null moves to code 6 at tt.

Its cost in noise figure, noise bench at code 4, commit 4fa6e35 with and without the 48
line segments (extracted core, network as schematic):

| Corner | nf_db with the line resistor | nf_db without it | Cost | Before, fit3 (commit 00e357f) |
|---|---|---|---|---|
| tt | 11.18 | 10.85 | 0.34 dB | 10.78 |
| ss_hot | 13.25 | 12.86 | 0.39 dB | 12.81 |
| ss_cold | 10.18 | 9.79 | 0.39 dB | 9.75 |
| ff_cold | 8.74 | 8.39 | 0.35 dB | 8.30 |

fit6's 16.9 ohm cost the same within 0.01 dB (commit f3c0b56 with and without its line
segments: 0.35, 0.39, 0.38 and 0.35 dB). The rest of the refit, the joined Q shunt among
it, adds 0.04 to 0.10 dB. The noise figure at ss_hot is now 0.25 dB under the 13.5 dB
target, against 0.69 dB before.

The segment count is not free. Each segment's capacitance to the substrate (about 4.8 fF
at l = 5.87 um, half at each end) is part of the fitted network, about 58 fF on each of
lq_p and q_p with fit6's 24 segments and 71 fF with fit10's. The same resistance built
from fewer, shorter segments moves the null and raises the noise figure in the model
(`--start spice/qaf.spice --line-study 6,8,12,16,24` on fit6's values, 16.9 ohm,
unfitted, on the fit of commit 0217a55):

| Q line segments | Length | Fit cost | Model nf_db, ss_hot | Model null code, tt |
|---|---|---|---|---|
| 6 | 0.51 um | 186.7 | 13.73 | 6 |
| 8 | 1.10 um | 168.9 | 13.71 | 6 |
| 12 | 2.29 um | 125.9 | 13.63 | 5 |
| 16 | 3.49 um | 80.4 | 13.53 | 5 |
| 24 | 5.87 um | 31.1 | 13.25 | 4 |

When the network is drawn, the 24 segments must keep their size, and the extracted
network is re-centred once more in any case. fit10's resistor follows the res corner from
18.2 ohm (res low) to 24.2 ohm (res high) at 30 C.

## The Q shunt without its MIM

q_p and q_n both reach vg through the series inductors, so the Q shunt branch carries no
DC current and the two resistor halves join at one node. fit3 had already driven the MIM
to its 80 um bound, where its 5 ohm of reactance at 2.4 GHz is small against the 107 ohm
halves. Put back at 79.37 um on fit6's values, the MIM raises the fit cost from 31.07 to
32.32 and the model's worst band-edge error at ss_hot from 3.27 to 3.83 degrees, and it
moves the noise figure by 0.02 to 0.04 dB (`--start spice/qaf.spice --q-shunt-mim 79.37
--evaluations 0`, on the fit of commit 0217a55). Every target below is met without it, so
no figure calls for the MIM, and its 6300 um² are gone.

## Result

All figures are from `signoff sim signoff/ammvec.toml BENCH --corner C` on the extracted
core with the network, DACs and bias as schematic. fit10's are from commit 4fa6e35 and
fit6's from commit f3c0b56. fit3's come from the same benches at commit 00e357f for the
network's own benches and at commit abe73c8 for the trim.

The network's own benches at each corner's own supply and temperature:

| Corner | qaf_trim null_code, fit10 / fit6 / fit3 | span_min_deg | imbalance_mid_db | noise nf_db | s11 return_loss_min_db |
|---|---|---|---|---|---|
| tt | 4 / 4 / 4 | 11.95 / 11.73 / 12.24 | +0.52 / +0.47 / +0.20 | 11.18 / 11.21 / 10.78 | 20.33 / 19.08 / 17.03 |
| ss_hot | 4 / 4 / 4 | 13.22 / 13.31 / 14.96 | +1.23 / +1.30 / +1.40 | 13.25 / 13.26 / 12.81 | not run |
| ss_cold | 4 / 4 / 4 | 13.79 / 13.79 / 15.19 | +1.36 / +1.39 / +1.37 | 10.18 / 10.19 / 9.75 | not run |
| ff_cold | 3 / 3 / 3 | 9.80 / 9.45 / 9.38 | -0.61 / -0.76 / -1.37 | 8.74 / 8.78 / 8.30 | 22.13 / 20.46 / 14.83 |

Every target of the network holds: the null at tt within codes 3 to 5, the reach at 9
degrees or more (ff_cold is the tightest, 0.80 degrees over), the noise figure at 13.5 dB
or less and the return loss at 14 dB or more.

Trim bench on fit10 at the points of the phase rows (`trim --corner C --samples 0 --at
temp=T --at vdd=V`, one point a run). These ran on a copy of commit 4fa6e35 whose
spice/qaf.spice differs from it in the header comment only, and the run at ss_hot, -40 C,
1.62 V repeated on the commit itself gave the same figures. The trim codes are qtrim /
gtrim_i / gtrim_q.

| Corner | Point | Trim codes | quadrature_edge_max_deg | phase_rms_deg | gain_rms_db | gain_mean_db | mixing_offset_deg |
|---|---|---|---|---|---|---|---|
| tt | -40 C, 1.62 V | 4 / 5 / 4 | 2.74 | 1.92 | 0.32 | 2.66 | -0.04 |
| tt | -40 C, 1.98 V | 4 / 5 / 4 | 2.81 | 1.86 | 0.30 | 3.59 | +0.17 |
| tt | 85 C, 1.62 V | 4 / 5 / 4 | 2.43 | 1.78 | 0.31 | 0.42 | +0.07 |
| tt | 85 C, 1.98 V | 4 / 5 / 4 | 2.46 | 1.76 | 0.30 | 1.23 | -0.00 |
| ss_hot | -40 C, 1.62 V | 3 / 5 / 3 | 2.72 | 1.87 | 0.31 | 2.00 | -0.08 |
| ss_hot | -40 C, 1.98 V | 3 / 5 / 3 | 2.73 | 1.99 | 0.31 | 2.94 | +0.26 |
| ss_hot | 85 C, 1.62 V | 3 / 5 / 3 | 2.80 | 1.87 | 0.31 | -0.27 | +0.03 |
| ss_hot | 85 C, 1.98 V | 3 / 5 / 3 | 2.97 | 1.98 | 0.31 | 0.71 | +0.05 |
| ff_cold | -40 C, 1.62 V | 4 / 3 / 4 | 2.06 | 1.96 | 0.31 | 2.33 | +0.12 |
| ff_cold | -40 C, 1.98 V | 4 / 3 / 4 | 2.37 | 2.16 | 0.31 | 3.41 | -0.09 |
| ff_cold | 85 C, 1.62 V | 4 / 3 / 4 | 1.88 | 1.77 | 0.30 | -0.28 | +0.12 |
| ff_cold | 85 C, 1.98 V | 4 / 3 / 4 | 2.10 | 1.94 | 0.30 | 0.58 | -0.09 |

The same runs on fit6 (commit f3c0b56, all 12 points) and on fit3 (commit abe73c8):

| Corner | quadrature_edge_max_deg, four points: fit10 / fit6 / fit3 | phase_rms_deg, worst: fit10 / fit6 / fit3 |
|---|---|---|
| tt | 2.43 to 2.81 / 2.58 to 2.95 / 1.73 to 2.38 | 1.92 / 2.05 / 1.76 |
| ss_hot | 2.72 to 2.97 / 2.82 to 3.13 / 3.32 to 3.96 | 1.99 / 2.04 / 2.66 |
| ff_cold | 1.88 to 2.37 / 2.25 to 3.06 / 1.09 to 2.42 | 2.16 / 1.95 / 1.70 |

Against fit3, the worst rms phase error after trim fell from 2.66 to 2.16 degrees, so the
stretch row of 2.8 degrees holds with 0.64 degrees to spare, and the worst band-edge
error fell from 3.96 to 2.97 degrees. Both got worse at tt, and the rms also at ff_cold,
where the worst point (-40 C, 1.98 V) went from 1.79 degrees on fit6 to 2.16 on fit10.
The band-edge target of 2 degrees, met before at tt at 85 C and at three ff_cold points,
is now met at one point (ff_cold, 85 C, 1.62 V). The mixing offset stays within its 0.3
degree target everywhere. fit10 reads lower band-edge errors than fit6 at 11 of the 12
points (not at ff_cold, -40 C, 1.98 V) and a lower rms at 9 of them.

At ss_hot, -40 C, 1.62 V the eight mismatch samples of fit10 (`trim --corner ss_hot --at
temp=-40 --at vdd=1.62`, commit 4fa6e35) read 1.76 to 2.00 degrees rms after trim, 0.30 to
0.34 dB rms gain error, 4.02 to 4.71 degrees rms before trim and 2.43 to 2.93 degrees of
band-edge error. fit6's read 1.81 to 2.04, 0.30 to 0.34, 3.91 to 4.63 and 2.53 to 3.03.

Other rows that the network can move, each at one corner:

| Bench, corner | Figure | fit10 (commit 4fa6e35) | fit6 (commit f3c0b56) | fit3 (CI run of commit 4ed1916) |
|---|---|---|---|---|
| dac_trim, ss_hot | span_min_db | 1.81 | 1.80 | 1.82 |
| kstab, ff_cold | k_min_i / k_min_q | 15.3 / 118 | 15.1 / 118 | 13.0 / 107 |
| p1db, tt | op1db_dbm (stretch row, -10 dBm) | -11.20 | not run | -11.18 |
| tran, tt | phase_error_max_deg (limit 11.25) | 1.67 | not run | 1.08 |
| model, tt | phase_rms_delta_deg | 0.04 | 0.10 | 0.16 |
| model, tt | trim codes, transistor phase rms | 4 / 5 / 4, 1.75 deg | 3 / 5 / 4, 2.14 deg | 4 / 4 / 4, 1.57 deg |
| model, tt | model / transistor nf_code4_db | 11.03 / 11.18 | 11.05 / 11.21 | 10.63 / 10.78 |
| model, tt | dac_step_error_lsb | 0.068 | 0.072 | 0.060 |

kstab and dac_trim ran at their worst corner only, and the model, p1db and tran at tt
only. The idd bench was not run, since the network carries no DC current.

## Attempts

1. Fit with the null left free (run fit1). The fit moved the null to qtrim 1 at tt and 0
   at ff_cold, where the bank adds the least capacitance to the Q outputs and the slope is
   smallest, so the trim lost its reach. A miss on the mid-code quadrature at every corner
   now holds the null near code 4.
2. Fit with the solve's view of the trim (run fit2). The procedure then measured the I
   arm at mid qtrim only, and the fit imitated that. The procedure now takes both arms at
   every qtrim, and the fit does too.
3. Fit with six I shunt segments and the Q shunt MIM allowed to 120 um (run fit4, stopped
   after 27 evaluations). The MIM went to 120 um and the cost fell by about 10 %, which was
   not worth a MIM of that size. Not taken.
4. Edge errors past 1.5 degrees weighted four times and the imbalance weighted less (run
   fit5, model only, from fit3). ff_cold's imbalance at mid codes went to -2.7 dB (the
   trim refuses 3 dB), its reach to 8.1 degrees and its null to code 2. Not taken.
5. fit3, ten evaluations from fit2's result, without a line resistor and with the Q shunt
   MIM. Taken at the time.
6. fit6 and fit7, the line resistor in the Q and the I line, with the Q shunt halves
   joined (above). fit6 was taken at commit f3c0b56.
7. Imbalance weighted twice as heavily (run fit8, `--imbalance-db 0.35`, ten evaluations
   from fit6 on the fit of commit 0217a55, 18.1 ohm). tt then balanced to +0.26 dB, the
   trim kept mid gain codes there, and tt at -40 C, 1.98 V read 1.66 degrees at the band
   edges and 1.81 degrees rms. But ss_hot read 3.12 and 3.43 degrees at the band edges and
   2.27 and 2.36 degrees rms at -40 C, 1.62 V and 85 C, 1.98 V, and ff_cold at 85 C,
   1.62 V read 3.51 and 2.12 degrees (trim bench with only spice/qaf.spice changed, four
   points run). Not taken, but fit10 starts from it.
8. The fit with the gain trim's turn, from fit6 (run fit9, twelve evaluations). It moved
   no value by more than about 3 % and the cost from 28.75 to 28.67, so fit6 sits at a local
   minimum of the better model too. Not run on the benches. The costs of this fit and the
   next cannot be compared with those of the earlier ones, whose trim imitation differed.
9. The same fit from fit8 (run fit10, twelve evaluations). The cost fell from 29.28 to
   27.95, below fit9's. Taken.

## What limits the band edges

Codes 8 and 24 after trim still move across the band by several degrees, and three terms
remain.

- The slope still follows the process corner, because the gates' capacitance does not
  track the poly resistors and MIMs.
- The trim's largest steps are 3.5 to 4.9 degrees (qaf_trim step_max_deg), so the
  trimmed centre can miss by half a step.
- The gain trim turns the arm that it trims by about 1.15 degrees a step. On fit10 the
  trim moves one gain code at tt and ff_cold and two at ss_hot, and qtrim's coarse steps
  cannot take that turn out.

The fit now sees the third term, and fit8 shows what it is worth: with tt balanced the
trim keeps mid gain codes there, and tt at -40 C, 1.98 V reads 1.66 degrees at the band
edges, but the other corners then move the other way. A finer trim would take the second
and third terms together. The first needs a load on the Q outputs that tracks the
network's passives, for example more of the Q output's capacitance as MIM and less as
gate.
