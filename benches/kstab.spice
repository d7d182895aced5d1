* ammvec cascode stability, network to sum nodes, 0.1 to 10 GHz, every weight and sign
.param vdd=1.8
.include include/rig.spice
.include ../spice/ammvec.spice

* port 1 through the whole network, port 2 on the sum nodes with the combiner attached
vp1 in_p 0 dc 0 ac 1 portnum 1 z0 50
vp2 in_n 0 dc 0 ac 1 portnum 2 z0 50
cblk_sp sum_p s_p 1n
cblk_sn sum_n s_n 1n
vp3 s_p 0 dc 0 ac 1 portnum 3 z0 50
vp4 s_n 0 dc 0 ac 1 portnum 4 z0 50

* followers see their usual 100 ohm differential load
cblk_p out_p o_p 100p
cblk_n out_n o_n 100p
rl_p o_p 0 50
rl_n o_n 0 50

.control
op
let supply = v(vdd)
set vsup = "$&supply"

* I amplifier active, Q amplifier all bleed
alter ven_st_q0 dc = 0
alter ven_cr_q0 dc = 0
alter ven_bl_q0 dc = $vsup
alter ven_st_q1 dc = 0
alter ven_cr_q1 dc = 0
alter ven_bl_q1 dc = $vsup
alter ven_st_q2 dc = 0
alter ven_cr_q2 dc = 0
alter ven_bl_q2 dc = $vsup
alter ven_st_q3 dc = 0
alter ven_cr_q3 dc = 0
alter ven_bl_q3 dc = $vsup
set lowest = 1000
foreach magnitude 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach sign 1 0
    let on0 = floor($magnitude/1) % 2
    let on1 = floor($magnitude/2) % 2
    let on2 = floor($magnitude/4) % 2
    let on3 = floor($magnitude/8) % 2
    alter ven_st_i0 dc = $vsup*on0*$sign
    alter ven_cr_i0 dc = $vsup*on0*(1-$sign)
    alter ven_bl_i0 dc = $vsup*(1-on0)
    alter ven_st_i1 dc = $vsup*on1*$sign
    alter ven_cr_i1 dc = $vsup*on1*(1-$sign)
    alter ven_bl_i1 dc = $vsup*(1-on1)
    alter ven_st_i2 dc = $vsup*on2*$sign
    alter ven_cr_i2 dc = $vsup*on2*(1-$sign)
    alter ven_bl_i2 dc = $vsup*(1-on2)
    alter ven_st_i3 dc = $vsup*on3*$sign
    alter ven_cr_i3 dc = $vsup*on3*(1-$sign)
    alter ven_bl_i3 dc = $vsup*(1-on3)
    sp dec 10 0.1G 10G
    .include include/rollett.spice
    if kworst < $lowest
      set lowest = "$&kworst"
    end
    destroy all
  end
end
echo "k_min_i = $lowest"

* Q amplifier active, I amplifier all bleed
alter ven_st_i0 dc = 0
alter ven_cr_i0 dc = 0
alter ven_bl_i0 dc = $vsup
alter ven_st_i1 dc = 0
alter ven_cr_i1 dc = 0
alter ven_bl_i1 dc = $vsup
alter ven_st_i2 dc = 0
alter ven_cr_i2 dc = 0
alter ven_bl_i2 dc = $vsup
alter ven_st_i3 dc = 0
alter ven_cr_i3 dc = 0
alter ven_bl_i3 dc = $vsup
set lowest = 1000
foreach magnitude 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach sign 1 0
    let on0 = floor($magnitude/1) % 2
    let on1 = floor($magnitude/2) % 2
    let on2 = floor($magnitude/4) % 2
    let on3 = floor($magnitude/8) % 2
    alter ven_st_q0 dc = $vsup*on0*$sign
    alter ven_cr_q0 dc = $vsup*on0*(1-$sign)
    alter ven_bl_q0 dc = $vsup*(1-on0)
    alter ven_st_q1 dc = $vsup*on1*$sign
    alter ven_cr_q1 dc = $vsup*on1*(1-$sign)
    alter ven_bl_q1 dc = $vsup*(1-on1)
    alter ven_st_q2 dc = $vsup*on2*$sign
    alter ven_cr_q2 dc = $vsup*on2*(1-$sign)
    alter ven_bl_q2 dc = $vsup*(1-on2)
    alter ven_st_q3 dc = $vsup*on3*$sign
    alter ven_cr_q3 dc = $vsup*on3*(1-$sign)
    alter ven_bl_q3 dc = $vsup*(1-on3)
    sp dec 10 0.1G 10G
    .include include/rollett.spice
    if kworst < $lowest
      set lowest = "$&kworst"
    end
    destroy all
  end
end
echo "k_min_q = $lowest"
.endc
.end
