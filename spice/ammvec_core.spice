* ammvec core: both amplifiers and the combiner

.include vm_amp.spice
.include combiner.spice

.subckt ammvec_core i_p i_n q_p q_n sum_p sum_n out_p out_n vsf tail_i0 tail_i1 tail_i2 tail_i3 tail_q0 tail_q1 tail_q2 tail_q3 g_st_i0 g_st_i1 g_st_i2 g_st_i3 g_cr_i0 g_cr_i1 g_cr_i2 g_cr_i3 g_bl_i0 g_bl_i1 g_bl_i2 g_bl_i3 g_st_q0 g_st_q1 g_st_q2 g_st_q3 g_cr_q0 g_cr_q1 g_cr_q2 g_cr_q3 g_bl_q0 g_bl_q1 g_bl_q2 g_bl_q3 vdd vss

* amplifiers
xamp_i i_p i_n sum_p sum_n tail_i0 tail_i1 tail_i2 tail_i3 g_st_i0 g_st_i1 g_st_i2 g_st_i3 g_cr_i0 g_cr_i1 g_cr_i2 g_cr_i3 g_bl_i0 g_bl_i1 g_bl_i2 g_bl_i3 vdd vss vm_amp
xamp_q q_p q_n sum_p sum_n tail_q0 tail_q1 tail_q2 tail_q3 g_st_q0 g_st_q1 g_st_q2 g_st_q3 g_cr_q0 g_cr_q1 g_cr_q2 g_cr_q3 g_bl_q0 g_bl_q1 g_bl_q2 g_bl_q3 vdd vss vm_amp

* load and followers
xcomb sum_p sum_n out_p out_n vsf vdd vss combiner

.ends ammvec_core
