* Binary ratio of the DAC tail sinks at mid gain trim, under the core and the bias
.param vdd=1.8

* next stage and bias, from their schematics
.include ../spice/bias.spice
.include ../spice/ammvec_core.spice

vsup vdd 0 {vdd}
iref vdd iref 100u

xbias iref vg vsf ibias_i ibias_q vdd 0 bias

* both DACs, each tail port through a 0 V sense source to the core
xdac_i ibias_i en_st_i0 en_st_i1 en_st_i2 en_st_i3 en_cr_i0 en_cr_i1 en_cr_i2 en_cr_i3 en_bl_i0 en_bl_i1 en_bl_i2 en_bl_i3
+ gtrim_i0 gtrim_i1 gtrim_i2 sink_i0 sink_i1 sink_i2 sink_i3
+ g_st_i0 g_st_i1 g_st_i2 g_st_i3 g_cr_i0 g_cr_i1 g_cr_i2 g_cr_i3 g_bl_i0 g_bl_i1 g_bl_i2 g_bl_i3 vdd 0 dac
xdac_q ibias_q en_st_q0 en_st_q1 en_st_q2 en_st_q3 en_cr_q0 en_cr_q1 en_cr_q2 en_cr_q3 en_bl_q0 en_bl_q1 en_bl_q2 en_bl_q3
+ gtrim_q0 gtrim_q1 gtrim_q2 sink_q0 sink_q1 sink_q2 sink_q3
+ g_st_q0 g_st_q1 g_st_q2 g_st_q3 g_cr_q0 g_cr_q1 g_cr_q2 g_cr_q3 g_bl_q0 g_bl_q1 g_bl_q2 g_bl_q3 vdd 0 dac
vsense_i0 tail_i0 sink_i0 dc 0
vsense_i1 tail_i1 sink_i1 dc 0
vsense_i2 tail_i2 sink_i2 dc 0
vsense_i3 tail_i3 sink_i3 dc 0
vsense_q0 tail_q0 sink_q0 dc 0
vsense_q1 tail_q1 sink_q1 dc 0
vsense_q2 tail_q2 sink_q2 dc 0
vsense_q3 tail_q3 sink_q3 dc 0

* core with every input gate at the network's dc level
xcore vg vg vg vg sum_p sum_n out_p out_n vsf tail_i0 tail_i1 tail_i2 tail_i3 tail_q0 tail_q1 tail_q2 tail_q3
+ g_st_i0 g_st_i1 g_st_i2 g_st_i3 g_cr_i0 g_cr_i1 g_cr_i2 g_cr_i3 g_bl_i0 g_bl_i1 g_bl_i2 g_bl_i3
+ g_st_q0 g_st_q1 g_st_q2 g_st_q3 g_cr_q0 g_cr_q1 g_cr_q2 g_cr_q3 g_bl_q0 g_bl_q1 g_bl_q2 g_bl_q3 vdd 0 ammvec_core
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
op

* each sink against the one below it, and the ratio furthest from 2
let ratio = vector(6)
let ratio[0] = i(vsense_i1) / i(vsense_i0)
let ratio[1] = i(vsense_i2) / i(vsense_i1)
let ratio[2] = i(vsense_i3) / i(vsense_i2)
let ratio[3] = i(vsense_q1) / i(vsense_q0)
let ratio[4] = i(vsense_q2) / i(vsense_q1)
let ratio[5] = i(vsense_q3) / i(vsense_q2)
let worst = ratio[0]
let k = 1
while k < 6
  if abs(ratio[k] - 2) > abs(worst - 2)
    let worst = ratio[k]
  end
  let k = k + 1
end
let unit_i = 1e6 * i(vsense_i0)
let unit_q = 1e6 * i(vsense_q0)
let total_i = 1e6 * (i(vsense_i0) + i(vsense_i1) + i(vsense_i2) + i(vsense_i3))
set numdgt=7
echo "binary_ratio_worst = $&worst"
echo "unit_i_ua = $&unit_i"
echo "unit_q_ua = $&unit_q"
echo "total_i_ua = $&total_i"
.endc
.end
