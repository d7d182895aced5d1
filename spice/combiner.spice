* ammvec shared load and output followers

.subckt combiner sum_p sum_n out_p out_n vsf vdd vss

* loads, four segments per side against the head resistance
xrd_p0 vdd sum_p vss sky130_fd_pr__res_high_po w=2.85 l=7.5  $ about 1 kohm each, 250 ohm per side
xrd_p1 vdd sum_p vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrd_p2 vdd sum_p vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrd_p3 vdd sum_p vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrd_n0 vdd sum_n vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrd_n1 vdd sum_n vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrd_n2 vdd sum_n vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrd_n3 vdd sum_n vss sky130_fd_pr__res_high_po w=2.85 l=7.5

* source followers
xsf_p vdd sum_p out_p vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ wide for a low vgs, which keeps the sinks in saturation at ss_hot in the 45 degree states
xsf_n vdd sum_n out_n vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* follower sinks
xsink_p out_p vsf vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58  $ 2 mA, 20 times the reference diode, wide for a low vdsat
xsink_n out_n vsf vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58

.ends combiner
