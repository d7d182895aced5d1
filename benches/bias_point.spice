* bias operating point: vg, vsf and both DAC reference currents, loaded by the network, the DACs and the core
.param vdd=1.8
.include include/rig.spice
.include ../spice/ind_q10.spice
.include ../spice/qaf.spice
.include ../spice/dac.spice
.include ../spice/ammvec_core.spice
.include ../spice/bias.spice

* The top level of spice/ammvec.spice, with a 0 V sense source in each DAC reference line,
* because a drawn block's own devices can't be read by their schematic names.
.subckt ammvec in_p in_n out_p out_n sum_p sum_n iref
+ en_st_i0 en_st_i1 en_st_i2 en_st_i3 en_cr_i0 en_cr_i1 en_cr_i2 en_cr_i3 en_bl_i0 en_bl_i1 en_bl_i2 en_bl_i3
+ en_st_q0 en_st_q1 en_st_q2 en_st_q3 en_cr_q0 en_cr_q1 en_cr_q2 en_cr_q3 en_bl_q0 en_bl_q1 en_bl_q2 en_bl_q3
+ qtrim0 qtrim1 qtrim2 gtrim_i0 gtrim_i1 gtrim_i2 gtrim_q0 gtrim_q1 gtrim_q2 vdd vss

xqaf in_p in_n i_p i_n q_p q_n vg n_p n_n ri_p ri_n lq_p lq_n qtrim0 qtrim1 qtrim2 vss qaf

* network inductors, lumped with Q = 10 and never drawn
xli_p ri_p vg ind_q10 l=5.65n
xli_n ri_n vg ind_q10 l=5.65n
xlq_p n_p lq_p ind_q10 l=4.75n
xlq_n n_n lq_n ind_q10 l=4.75n

xbias iref vg vsf ibias_i ibias_q vdd vss bias

* sense sources, out of the bias and into each DAC
vsense_i ibias_i ref_i 0
vsense_q ibias_q ref_q 0

xdac_i ref_i en_st_i0 en_st_i1 en_st_i2 en_st_i3 en_cr_i0 en_cr_i1 en_cr_i2 en_cr_i3 en_bl_i0 en_bl_i1 en_bl_i2 en_bl_i3
+ gtrim_i0 gtrim_i1 gtrim_i2 tail_i0 tail_i1 tail_i2 tail_i3
+ g_st_i0 g_st_i1 g_st_i2 g_st_i3 g_cr_i0 g_cr_i1 g_cr_i2 g_cr_i3 g_bl_i0 g_bl_i1 g_bl_i2 g_bl_i3 vdd vss dac
xdac_q ref_q en_st_q0 en_st_q1 en_st_q2 en_st_q3 en_cr_q0 en_cr_q1 en_cr_q2 en_cr_q3 en_bl_q0 en_bl_q1 en_bl_q2 en_bl_q3
+ gtrim_q0 gtrim_q1 gtrim_q2 tail_q0 tail_q1 tail_q2 tail_q3
+ g_st_q0 g_st_q1 g_st_q2 g_st_q3 g_cr_q0 g_cr_q1 g_cr_q2 g_cr_q3 g_bl_q0 g_bl_q1 g_bl_q2 g_bl_q3 vdd vss dac

xcore i_p i_n q_p q_n sum_p sum_n out_p out_n vsf tail_i0 tail_i1 tail_i2 tail_i3 tail_q0 tail_q1 tail_q2 tail_q3
+ g_st_i0 g_st_i1 g_st_i2 g_st_i3 g_cr_i0 g_cr_i1 g_cr_i2 g_cr_i3 g_bl_i0 g_bl_i1 g_bl_i2 g_bl_i3
+ g_st_q0 g_st_q1 g_st_q2 g_st_q3 g_cr_q0 g_cr_q1 g_cr_q2 g_cr_q3 g_bl_q0 g_bl_q1 g_bl_q2 g_bl_q3 vdd vss ammvec_core

* Wiring between the blocks, estimated until the top level is drawn
* Lengths are from the planned floorplan: the network left of the core with a 30 um channel
* between them, DAC I above and DAC Q below the network's right half, with their driver
* edges at the channel, and the bias left of the network, mirrored so that its ports face it.
* Each estimate is the line's capacitance to substrate with Magic's area and fringe values for
* its metal.

* network outputs to the core's gate joins, 70 um of 2 um m4 each, I and Q equal
cw_i_p i_p vss 6.3f
cw_i_n i_n vss 6.3f
cw_q_p q_p vss 6.3f
cw_q_n q_n vss 6.3f

* cascode gate lines, 90 um of 0.3 um m2, and tails, 90 um of 0.5 um m2, down the channel
cw_g_st_i0 g_st_i0 vss 7.3f
cw_g_st_i1 g_st_i1 vss 7.3f
cw_g_st_i2 g_st_i2 vss 7.3f
cw_g_st_i3 g_st_i3 vss 7.3f
cw_g_cr_i0 g_cr_i0 vss 7.3f
cw_g_cr_i1 g_cr_i1 vss 7.3f
cw_g_cr_i2 g_cr_i2 vss 7.3f
cw_g_cr_i3 g_cr_i3 vss 7.3f
cw_g_bl_i0 g_bl_i0 vss 7.3f
cw_g_bl_i1 g_bl_i1 vss 7.3f
cw_g_bl_i2 g_bl_i2 vss 7.3f
cw_g_bl_i3 g_bl_i3 vss 7.3f
cw_tail_i0 tail_i0 vss 7.6f
cw_tail_i1 tail_i1 vss 7.6f
cw_tail_i2 tail_i2 vss 7.6f
cw_tail_i3 tail_i3 vss 7.6f
cw_g_st_q0 g_st_q0 vss 7.3f
cw_g_st_q1 g_st_q1 vss 7.3f
cw_g_st_q2 g_st_q2 vss 7.3f
cw_g_st_q3 g_st_q3 vss 7.3f
cw_g_cr_q0 g_cr_q0 vss 7.3f
cw_g_cr_q1 g_cr_q1 vss 7.3f
cw_g_cr_q2 g_cr_q2 vss 7.3f
cw_g_cr_q3 g_cr_q3 vss 7.3f
cw_g_bl_q0 g_bl_q0 vss 7.3f
cw_g_bl_q1 g_bl_q1 vss 7.3f
cw_g_bl_q2 g_bl_q2 vss 7.3f
cw_g_bl_q3 g_bl_q3 vss 7.3f
cw_tail_q0 tail_q0 vss 7.6f
cw_tail_q1 tail_q1 vss 7.6f
cw_tail_q2 tail_q2 vss 7.6f
cw_tail_q3 tail_q3 vss 7.6f

* DAC references, 150 um of 0.3 um m2, the bias line to the network, and the follower
* sink gate, 450 um of 0.4 um m3 round the network and the core
cw_ibias_i ibias_i vss 12.2f
cw_ibias_q ibias_q vss 12.2f
cw_vg vg vss 1f
cw_vsf vsf vss 39f

.ends ammvec

* quiet input, output into its next stage
vp1 in_p 0 dc 0
vp2 in_n 0 dc 0
cblk_p out_p o_p 100p
cblk_n out_n o_n 100p
rl_p o_p 0 50
rl_n o_n 0 50

.control
op
let vg_mv = 1000*v(xdut.vg)
let vsf_mv = 1000*v(xdut.vsf)
let ibias_i_ua = 1e6*i(v.xdut.vsense_i)
let ibias_q_ua = 1e6*i(v.xdut.vsense_q)
echo "vg_mv = $&vg_mv"
echo "vsf_mv = $&vsf_mv"
echo "ibias_i_ua = $&ibias_i_ua"
echo "ibias_q_ua = $&ibias_q_ua"

* the lower DAC reference current, which the row binds
let ibias_low_ua = ibias_i_ua
if ibias_q_ua lt ibias_i_ua
  let ibias_low_ua = ibias_q_ua
end
echo "ibias_low_ua = $&ibias_low_ua"
.endc
.end
