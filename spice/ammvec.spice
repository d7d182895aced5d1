* ammvec top level: network, core, two DACs and bias

.include ind_q10.spice

.subckt ammvec in_p in_n out_p out_n sum_p sum_n iref
+ en_st_i0 en_st_i1 en_st_i2 en_st_i3 en_cr_i0 en_cr_i1 en_cr_i2 en_cr_i3 en_bl_i0 en_bl_i1 en_bl_i2 en_bl_i3
+ en_st_q0 en_st_q1 en_st_q2 en_st_q3 en_cr_q0 en_cr_q1 en_cr_q2 en_cr_q3 en_bl_q0 en_bl_q1 en_bl_q2 en_bl_q3
+ qtrim0 qtrim1 qtrim2 gtrim_i0 gtrim_i1 gtrim_i2 gtrim_q0 gtrim_q1 gtrim_q2 vdd vss

xqaf in_p in_n i_p i_n q_p q_n vg n_p n_n ri_p ri_n lq_p lq_n qtrim0 qtrim1 qtrim2 vss qaf

* network inductors, lumped with Q = 10 and never drawn
xli_p ri_p vg ind_q10 l=6n
xli_n ri_n vg ind_q10 l=6n
xlq_p n_p lq_p ind_q10 l=4.95n
xlq_n n_n lq_n ind_q10 l=4.95n

xbias iref vg vsf ibias_i ibias_q vdd vss bias

xdac_i ibias_i en_st_i0 en_st_i1 en_st_i2 en_st_i3 en_cr_i0 en_cr_i1 en_cr_i2 en_cr_i3 en_bl_i0 en_bl_i1 en_bl_i2 en_bl_i3
+ gtrim_i0 gtrim_i1 gtrim_i2 tail_i0 tail_i1 tail_i2 tail_i3
+ g_st_i0 g_st_i1 g_st_i2 g_st_i3 g_cr_i0 g_cr_i1 g_cr_i2 g_cr_i3 g_bl_i0 g_bl_i1 g_bl_i2 g_bl_i3 vdd vss dac
xdac_q ibias_q en_st_q0 en_st_q1 en_st_q2 en_st_q3 en_cr_q0 en_cr_q1 en_cr_q2 en_cr_q3 en_bl_q0 en_bl_q1 en_bl_q2 en_bl_q3
+ gtrim_q0 gtrim_q1 gtrim_q2 tail_q0 tail_q1 tail_q2 tail_q3
+ g_st_q0 g_st_q1 g_st_q2 g_st_q3 g_cr_q0 g_cr_q1 g_cr_q2 g_cr_q3 g_bl_q0 g_bl_q1 g_bl_q2 g_bl_q3 vdd vss dac

xcore i_p i_n q_p q_n sum_p sum_n out_p out_n vsf tail_i0 tail_i1 tail_i2 tail_i3 tail_q0 tail_q1 tail_q2 tail_q3
+ g_st_i0 g_st_i1 g_st_i2 g_st_i3 g_cr_i0 g_cr_i1 g_cr_i2 g_cr_i3 g_bl_i0 g_bl_i1 g_bl_i2 g_bl_i3
+ g_st_q0 g_st_q1 g_st_q2 g_st_q3 g_cr_q0 g_cr_q1 g_cr_q2 g_cr_q3 g_bl_q0 g_bl_q1 g_bl_q2 g_bl_q3 vdd vss ammvec_core

* DAC reference lines from the bias, estimated
cw_ibias_i ibias_i vss 20f
cw_ibias_q ibias_q vss 20f

* wiring from the network to the core gates, estimated
cw_i_p i_p vss 8f
cw_i_n i_n vss 8f
cw_q_p q_p vss 8f
cw_q_n q_n vss 8f

.ends ammvec
