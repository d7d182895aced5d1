* ammvec bias: reference mirror, DAC currents, follower gate and input common mode

.subckt bias iref vg vsf ibias_i ibias_q vdd vss

* reference diode
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 100 uA, the follower sinks are 24 copies of it

* follower sink gate
* An RC filter keeps follower-sink kickback off the reference node. No DC current flows in it.
* Magic extracts res_high_po only at its fixed widths, so the former 1 x 30 um resistor is
* redrawn 0.69 um wide at the same 10.1 kohm at tt, heads included.
xr_vsf iref vsf vss sky130_fd_pr__res_high_po w=0.69 l=20.38  $ about 10 kohm
xc_vsf vsf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25  $ about 1 pF

* pfet mirror
* Every mirror is simulated in its drawn fingers (nf), and xmir_n is sized for 100 uA into
* each DAC with them. At its former 6.4 um the schematic gave 105.1 uA at tt in bias_point.
xmir_n pgate iref vss vss sky130_fd_pr__nfet_01v8 w=6.15 l=0.5 ad=1.784 as=1.784 pd=12.88 ps=12.88  $ 50 uA
xmir_p pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide to keep vsg low at ss cold, for the vg output and the mirror

* DAC currents, sourced out of ibias_i and ibias_q into the DAC reference diodes
xsrc_i ibias_i pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 100 uA
xsrc_q ibias_q pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input common mode
* vg is one input device's gate-source voltage above a resistor level that sets the tail voltage.
xsrc_vg vg pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 50 uA
xrep vg vg lvl vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=8.76 ps=13.16  $ 50 uA on 7.2 um is the unit input density
* The level resistor is redrawn 1.41 um wide for Magic at the 7.70 kohm of the former 1 x 22.5 um
* at tt, heads included, and vg in bias_point on the schematic moved by less than 0.1 mV at tt.
* The tail sinks keep 50 mV with res low at 85 C.
xr_lvl lvl vss vss sky130_fd_pr__res_high_po w=1.41 l=32.175  $ about 7.7 kohm, the tail level
xc_vg vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.9 pF, vg feeds the gates through the network resistors
.ends bias
