* Quadrature trim reach of the loaded network at 2.4 GHz, every qtrim code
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
op
let supply = v(vdd)
set vsup = "$&supply"
set gtrim_i = 4
set gtrim_q = 4
set best = 1000
set step_max = 0
foreach qtrim 0 1 2 3 4 5 6 7
  .include include/set_trim.spice
  ac lin 1 2.4G 2.4G
  * A_Q is the cross-path Q vector, which should lead I by 90 degrees
  let vi = v(xdut.i_p) - v(xdut.i_n)
  let vq = v(xdut.q_p) - v(xdut.q_n)
  let quad = 180/pi*ph(-vq/vi*(-j(1)))
  let size = abs(quad)
  if size < $best
    set best = "$&size"
    set null_code = $qtrim
  end
  if $qtrim > 0
    let step = abs(quad - $previous)
    if step > $step_max
      set step_max = "$&step"
    end
  end
  set previous = "$&quad"
  set quad_$qtrim = "$&quad"
  if $qtrim = 4
    let imbalance = db(vq/vi)
    set imbalance_mid = "$&imbalance"
  end
  destroy all
end
let reach_up = $quad_0 - $quad_4
let reach_down = $quad_4 - $quad_7
let span = reach_up
if reach_down < reach_up
  let span = reach_down
end
echo "quad_code0_deg = $quad_0"
echo "quad_code4_deg = $quad_4"
echo "quad_code7_deg = $quad_7"
echo "span_min_deg = $&span"
echo "null_code = $null_code"
echo "imbalance_mid_db = $imbalance_mid"
echo "step_max_deg = $step_max"
.endc
.end
