* ammvec shared load and output followers

.subckt combiner sum_p sum_n out_p out_n vsf vdd vss

* loads, four segments per side against the head resistance
xrd_p0 vdd sum_p vss sky130_fd_pr__res_high_po w=2.85 l=8.5  $ about 1.1 kohm each, 280 ohm per side
xrd_p1 vdd sum_p vss sky130_fd_pr__res_high_po w=2.85 l=8.5
xrd_p2 vdd sum_p vss sky130_fd_pr__res_high_po w=2.85 l=8.5
xrd_p3 vdd sum_p vss sky130_fd_pr__res_high_po w=2.85 l=8.5
xrd_n0 vdd sum_n vss sky130_fd_pr__res_high_po w=2.85 l=8.5
xrd_n1 vdd sum_n vss sky130_fd_pr__res_high_po w=2.85 l=8.5
xrd_n2 vdd sum_n vss sky130_fd_pr__res_high_po w=2.85 l=8.5
xrd_n3 vdd sum_n vss sky130_fd_pr__res_high_po w=2.85 l=8.5

* follower gates, AC-coupled
* The sum nodes' common mode moves with the number of routed units, so the followers take
* only the signal and sit at VDD in every state. Their sinks then keep one operating point.
xcc_p sum_p gate_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.9 pF against the followers' input
xcc_n sum_n gate_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrg_p vdd gate_p vss sky130_fd_pr__res_high_po w=0.69 l=10  $ about 5 kohm, fast enough to follow the supply
xrg_n vdd gate_n vss sky130_fd_pr__res_high_po w=0.69 l=10

* sum-node varactors
* Mixing states pull the sum nodes' common mode down, which adds junction capacitance on the
* cascode drains. Each gate sits near threshold above vsf, so its capacitance falls as the
* common mode falls and takes that back.
xvar_p vsf sum_p vsf vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvar_n vsf sum_n vsf vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source followers
xsf_p vdd gate_p out_p vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58
xsf_n vdd gate_n out_n vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* follower sinks
xsink_p out_p vsf vss vss sky130_fd_pr__nfet_01v8 w=288 l=0.5 ad=83.52 as=83.52 pd=576.58 ps=576.58  $ 2.4 mA, 24 times the reference diode
xsink_n out_n vsf vss vss sky130_fd_pr__nfet_01v8 w=288 l=0.5 ad=83.52 as=83.52 pd=576.58 ps=576.58

.ends combiner
