* Steers every cell to phase code $code; needs codes.spice and the variable vsup
alter ven_st_i0 dc = $vsup*tab_st_i0[$code]
alter ven_st_i1 dc = $vsup*tab_st_i1[$code]
alter ven_st_i2 dc = $vsup*tab_st_i2[$code]
alter ven_st_i3 dc = $vsup*tab_st_i3[$code]
alter ven_cr_i0 dc = $vsup*tab_cr_i0[$code]
alter ven_cr_i1 dc = $vsup*tab_cr_i1[$code]
alter ven_cr_i2 dc = $vsup*tab_cr_i2[$code]
alter ven_cr_i3 dc = $vsup*tab_cr_i3[$code]
alter ven_bl_i0 dc = $vsup*tab_bl_i0[$code]
alter ven_bl_i1 dc = $vsup*tab_bl_i1[$code]
alter ven_bl_i2 dc = $vsup*tab_bl_i2[$code]
alter ven_bl_i3 dc = $vsup*tab_bl_i3[$code]
alter ven_st_q0 dc = $vsup*tab_st_q0[$code]
alter ven_st_q1 dc = $vsup*tab_st_q1[$code]
alter ven_st_q2 dc = $vsup*tab_st_q2[$code]
alter ven_st_q3 dc = $vsup*tab_st_q3[$code]
alter ven_cr_q0 dc = $vsup*tab_cr_q0[$code]
alter ven_cr_q1 dc = $vsup*tab_cr_q1[$code]
alter ven_cr_q2 dc = $vsup*tab_cr_q2[$code]
alter ven_cr_q3 dc = $vsup*tab_cr_q3[$code]
alter ven_bl_q0 dc = $vsup*tab_bl_q0[$code]
alter ven_bl_q1 dc = $vsup*tab_bl_q1[$code]
alter ven_bl_q2 dc = $vsup*tab_bl_q2[$code]
alter ven_bl_q3 dc = $vsup*tab_bl_q3[$code]
