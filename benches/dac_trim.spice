* Gain trim reach of each DAC in channel gain at 2.4 GHz
.param vdd=1.8
.include include/rig.spice
.include ../spice/ammvec.spice

vin src_p 0 dc 0 ac 1
ein src_n 0 src_p 0 -1
rs_p src_p in_p 50
rs_n src_n in_n 50
cblk_p out_p o_p 100p
cblk_n out_n o_n 100p
rl_p o_p 0 50
rl_n o_n 0 50

.control
setplot const
.include include/codes.spice
op
let supply = v(vdd)
set vsup = "$&supply"
set qtrim = 4
set span = 1000

* I channel alone at code 0
set code = 0
.include include/set_code.spice
foreach gtrim 0 4 7
  set gtrim_i = $gtrim
  set gtrim_q = 4
  .include include/set_trim.spice
  ac lin 1 2.4G 2.4G
  let gain = db(v(o_p) - v(o_n))
  set gain_$gtrim = "$&gain"
  destroy all
end
let up = $gain_7 - $gain_4
let down = $gain_4 - $gain_0
echo "gain_up_i_db = $&up"
echo "gain_down_i_db = $&down"
if up < $span
  set span = "$&up"
end
if down < $span
  set span = "$&down"
end

* Q channel alone at code 8
set code = 8
.include include/set_code.spice
foreach gtrim 0 4 7
  set gtrim_q = $gtrim
  set gtrim_i = 4
  .include include/set_trim.spice
  ac lin 1 2.4G 2.4G
  let gain = db(v(o_p) - v(o_n))
  set gain_$gtrim = "$&gain"
  destroy all
end
let up = $gain_7 - $gain_4
let down = $gain_4 - $gain_0
echo "gain_up_q_db = $&up"
echo "gain_down_q_db = $&down"
if up < $span
  set span = "$&up"
end
if down < $span
  set span = "$&down"
end
echo "span_min_db = $span"
.endc
.end
