* Quadrature all-pass network with 3-bit Q trim

* Values from run fit10 of `python -m ammvec.network_fit` (twelve evaluations, started from
* fit8's values, which have the 24-segment Q line resistor and no Q shunt MIM), fitted on the
* extracted core's load at every corner and trim point with the gain trim's own turn. The
* note on flat quadrature lists the runs.

.subckt qaf in_p in_n i_p i_n q_p q_n vg n_p n_n ri_p ri_n lq_p lq_n qtrim0 qtrim1 qtrim2 vss

* input coupling
xcac_p in_p n_p sky130_fd_pr__cap_mim_m3_1 w=55.53 l=55.53
xcac_n in_n n_n sky130_fd_pr__cap_mim_m3_1 w=55.53 l=55.53

* input bias from vg, 20 kohm keeps it off the match
xrb_p n_p vg vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrb_n n_n vg vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* I arm: series C, shunt R, then L (outside) to the vg centre tap
* The shunt resistor is parallel segments, because the head resistance dominates a short one.
xci_p n_p i_p sky130_fd_pr__cap_mim_m3_1 w=17.71 l=17.71
xci_n n_n i_n sky130_fd_pr__cap_mim_m3_1 w=17.71 l=17.71
xri_pa i_p ri_p vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xri_pb i_p ri_p vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xri_pc i_p ri_p vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xri_pd i_p ri_p vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xri_na i_n ri_n vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xri_nb i_n ri_n vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xri_nc i_n ri_n vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xri_nd i_n ri_n vss sky130_fd_pr__res_high_po w=5.73 l=0.51
* stands in for the Q bank at mid code, so both arms carry the same load
xcfix i_p i_n sky130_fd_pr__cap_mim_m3_1 w=7.47 l=7.47

* Q arm: series L (outside), shunt R across the pair
* q_p and q_n both sit at vg through the series inductors, so the shunt halves join
* directly and carry no DC current.
* line resistor, equalises the I and Q gain
* The segments' capacitance to substrate is part of the fit, so keep their count and size
* when drawing. Fewer, shorter segments of the same resistance move the null and the noise.
xre_pa lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pb lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pc lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pd lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pe lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pf lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pg lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_ph lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pi lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pj lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pk lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pl lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pm lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pn lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_po lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pp lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pq lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pr lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_ps lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pt lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pu lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pv lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_pw lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_px lq_p q_p vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_na lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nb lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nc lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nd lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_ne lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nf lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_ng lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nh lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_ni lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nj lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nk lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nl lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nm lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nn lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_no lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_np lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nq lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nr lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_ns lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nt lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nu lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nv lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nw lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xre_nx lq_n q_n vss sky130_fd_pr__res_high_po w=5.73 l=7.71
xrq_pa q_p rq_c vss sky130_fd_pr__res_high_po w=5.73 l=3.85
xrq_pb q_p rq_c vss sky130_fd_pr__res_high_po w=5.73 l=3.85
xrq_na q_n rq_c vss sky130_fd_pr__res_high_po w=5.73 l=3.85
xrq_nb q_n rq_c vss sky130_fd_pr__res_high_po w=5.73 l=3.85

* Q trim bank, 58, 116 and 232 fF, so steps stay under 5.5 degrees and each side reaches 9 at every corner
xct0_p q_p t0_p sky130_fd_pr__cap_mim_m3_1 w=5.235 l=5.235
xct0_n q_n t0_n sky130_fd_pr__cap_mim_m3_1 w=5.235 l=5.235
xsw0 t0_p qtrim0 t0_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xct1_p q_p t1_p sky130_fd_pr__cap_mim_m3_1 w=7.466 l=7.466
xct1_n q_n t1_n sky130_fd_pr__cap_mim_m3_1 w=7.466 l=7.466
xsw1 t1_p qtrim1 t1_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xct2_p q_p t2_p sky130_fd_pr__cap_mim_m3_1 w=10.62 l=10.62
xct2_n q_n t2_n sky130_fd_pr__cap_mim_m3_1 w=10.62 l=10.62
xsw2 t2_p qtrim2 t2_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* switch channels held at 0 V, so an off switch sees Vgs = 0
xrt0_p t0_p vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrt0_n t0_n vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrt1_p t1_p vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrt1_n t1_n vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrt2_p t2_p vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrt2_n t2_n vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
.ends qaf
