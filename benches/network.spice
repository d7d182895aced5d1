* Loaded network at 2.4 GHz: quadrature and I/Q imbalance at mid trim, and the trim span
.param vdd=1.8
.include include/rig.spice
.include ../spice/ammvec.spice

* next stage, as schematics
.include ../spice/ammvec_core.spice
.include ../spice/dac.spice
.include ../spice/bias.spice

vin src_p 0 dc 0 ac 1
ein src_n 0 src_p 0 -1
rs_p src_p in_p 50
rs_n src_n in_n 50
cblk_p out_p o_p 100p
cblk_n out_n o_n 100p
rl_p o_p 0 50
rl_n o_n 0 50

.control
op
let supply = v(vdd)
set vsup = "$&supply"
set gtrim_i = 4
set gtrim_q = 4
foreach qtrim 0 7 4
  .include include/set_trim.spice
  ac lin 1 2.4G 2.4G
  * the Q vector should lead I by 90 degrees
  let vi = v(xdut.i_p) - v(xdut.i_n)
  let vq = v(xdut.q_p) - v(xdut.q_n)
  let quad = 180/pi*ph(-vq/vi*(-j(1)))
  let imbalance = db(vq/vi)
  set quad_$qtrim = "$&quad"
  set imbalance_$qtrim = "$&imbalance"
  destroy all
end
let span = $quad_0 - $quad_7
echo "quad_mid_deg = $quad_4"
echo "imbalance_mid_db = $imbalance_4"
echo "quad_code0_deg = $quad_0"
echo "quad_code7_deg = $quad_7"
echo "span_deg = $&span"
.endc
.end
