* ammvec_core gain at 2.4 GHz, code 0, split at the sum nodes and the follower gates
.param vdd=1.8
.include ../spice/dac.spice
.include ../spice/bias.spice

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 100u

* bias and both DACs stay schematic
xbias iref vg vsf ibias_i ibias_q vdd 0 bias
xdac_i ibias_i en_st_i0 en_st_i1 en_st_i2 en_st_i3 en_cr_i0 en_cr_i1 en_cr_i2 en_cr_i3 en_bl_i0 en_bl_i1 en_bl_i2 en_bl_i3
+ gtrim_i0 gtrim_i1 gtrim_i2 tail_i0 tail_i1 tail_i2 tail_i3
+ g_st_i0 g_st_i1 g_st_i2 g_st_i3 g_cr_i0 g_cr_i1 g_cr_i2 g_cr_i3 g_bl_i0 g_bl_i1 g_bl_i2 g_bl_i3 vdd 0 dac
xdac_q ibias_q en_st_q0 en_st_q1 en_st_q2 en_st_q3 en_cr_q0 en_cr_q1 en_cr_q2 en_cr_q3 en_bl_q0 en_bl_q1 en_bl_q2 en_bl_q3
+ gtrim_q0 gtrim_q1 gtrim_q2 tail_q0 tail_q1 tail_q2 tail_q3
+ g_st_q0 g_st_q1 g_st_q2 g_st_q3 g_cr_q0 g_cr_q1 g_cr_q2 g_cr_q3 g_bl_q0 g_bl_q1 g_bl_q2 g_bl_q3 vdd 0 dac

xdut i_p i_n vg vg sum_p sum_n out_p out_n vsf tail_i0 tail_i1 tail_i2 tail_i3 tail_q0 tail_q1 tail_q2 tail_q3
+ g_st_i0 g_st_i1 g_st_i2 g_st_i3 g_cr_i0 g_cr_i1 g_cr_i2 g_cr_i3 g_bl_i0 g_bl_i1 g_bl_i2 g_bl_i3
+ g_st_q0 g_st_q1 g_st_q2 g_st_q3 g_cr_q0 g_cr_q1 g_cr_q2 g_cr_q3 g_bl_q0 g_bl_q1 g_bl_q2 g_bl_q3 vdd 0 ammvec_core

* I gates driven about vg, Q gates held at vg
vin_p i_p vg dc 0 ac 0.5
vin_n i_n vg dc 0 ac 0.5 180

* next stage
rload out_p out_n 100

* code 0: every I cell straight, every Q cell bleed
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

* gain trims at mid code 4
vgt_i0 gtrim_i0 0 dc 0
vgt_i1 gtrim_i1 0 dc 0
vgt_i2 gtrim_i2 0 dc {vdd}
vgt_q0 gtrim_q0 0 dc 0
vgt_q1 gtrim_q1 0 dc 0
vgt_q2 gtrim_q2 0 dc {vdd}

.control
ac lin 1 2.4G 2.4G
let gain = db((v(out_p) - v(out_n))/(v(i_p) - v(i_n)))
let sum_gain = db((v(sum_p) - v(sum_n))/(v(i_p) - v(i_n)))
let divider = db((v(xdut.xcomb_gate_p) - v(xdut.xcomb_gate_n))/(v(sum_p) - v(sum_n)))
let follower = db((v(out_p) - v(out_n))/(v(xdut.xcomb_gate_p) - v(xdut.xcomb_gate_n)))
echo "gain_db = $&gain"
echo "sum_db = $&sum_gain"
echo "divider_db = $&divider"
echo "follower_db = $&follower"
.endc
.end
