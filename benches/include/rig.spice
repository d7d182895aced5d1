* Supply, reference, steering and trim sources around one ammvec

vsup vdd 0 {vdd}
iref vdd iref 100u

* code 0, every trim at mid code 4
ven_st_i0 en_st_i0 0 dc {vdd}
ven_st_i1 en_st_i1 0 dc {vdd}
ven_st_i2 en_st_i2 0 dc {vdd}
ven_st_i3 en_st_i3 0 dc {vdd}
ven_cr_i0 en_cr_i0 0 dc 0
ven_cr_i1 en_cr_i1 0 dc 0
ven_cr_i2 en_cr_i2 0 dc 0
ven_cr_i3 en_cr_i3 0 dc 0
ven_bl_i0 en_bl_i0 0 dc 0
ven_bl_i1 en_bl_i1 0 dc 0
ven_bl_i2 en_bl_i2 0 dc 0
ven_bl_i3 en_bl_i3 0 dc 0
ven_st_q0 en_st_q0 0 dc 0
ven_st_q1 en_st_q1 0 dc 0
ven_st_q2 en_st_q2 0 dc 0
ven_st_q3 en_st_q3 0 dc 0
ven_cr_q0 en_cr_q0 0 dc 0
ven_cr_q1 en_cr_q1 0 dc 0
ven_cr_q2 en_cr_q2 0 dc 0
ven_cr_q3 en_cr_q3 0 dc 0
ven_bl_q0 en_bl_q0 0 dc {vdd}
ven_bl_q1 en_bl_q1 0 dc {vdd}
ven_bl_q2 en_bl_q2 0 dc {vdd}
ven_bl_q3 en_bl_q3 0 dc {vdd}
vqtrim0 qtrim0 0 dc 0
vqtrim1 qtrim1 0 dc 0
vqtrim2 qtrim2 0 dc {vdd}
vgtrim_i0 gtrim_i0 0 dc 0
vgtrim_i1 gtrim_i1 0 dc 0
vgtrim_i2 gtrim_i2 0 dc {vdd}
vgtrim_q0 gtrim_q0 0 dc 0
vgtrim_q1 gtrim_q1 0 dc 0
vgtrim_q2 gtrim_q2 0 dc {vdd}

xdut in_p in_n out_p out_n sum_p sum_n iref
+ en_st_i0 en_st_i1 en_st_i2 en_st_i3 en_cr_i0 en_cr_i1 en_cr_i2 en_cr_i3 en_bl_i0 en_bl_i1 en_bl_i2 en_bl_i3
+ en_st_q0 en_st_q1 en_st_q2 en_st_q3 en_cr_q0 en_cr_q1 en_cr_q2 en_cr_q3 en_bl_q0 en_bl_q1 en_bl_q2 en_bl_q3
+ qtrim0 qtrim1 qtrim2 gtrim_i0 gtrim_i1 gtrim_i2 gtrim_q0 gtrim_q1 gtrim_q2 vdd 0 ammvec
