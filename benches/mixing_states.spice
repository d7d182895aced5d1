* ammvec mixing states against the cardinal vector sum, mid trims, 2.4 GHz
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
let s_re = vector(32)*0
let s_im = vector(32)*0
let weight_i = vector(32)*0
let weight_q = vector(32)*0
foreach cell 0 1 2 3
  let weight_i = weight_i + 2^$cell*(tab_st_i{$cell} - tab_cr_i{$cell})
  let weight_q = weight_q + 2^$cell*(tab_st_q{$cell} - tab_cr_q{$cell})
end
op
let supply = v(vdd)
set vsup = "$&supply"
set qtrim = 4
set gtrim_i = 4
set gtrim_q = 4
.include include/set_trim.spice
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  .include include/set_code.spice
  op
  if $code = 0
    let cm0 = (v(sum_p)+v(sum_n))/2
    let oc0 = (v(out_p)+v(out_n))/2
    echo "sum_cm0 = $&cm0"
    echo "out_cm0 = $&oc0"
  end
  if $code = 4
    let cm4 = (v(sum_p)+v(sum_n))/2
    let oc4 = (v(out_p)+v(out_n))/2
    echo "sum_cm4 = $&cm4"
    echo "out_cm4 = $&oc4"
  end
  ac lin 1 2.4G 2.4G
  let s = (v(o_p) - v(o_n))/2
  let const.s_re[$code] = real(s)
  let const.s_im[$code] = imag(s)
  destroy all
end
setplot const
let ai_re = (s_re[0] - s_re[16])/2
let ai_im = (s_im[0] - s_im[16])/2
let aq_re = (s_re[8] - s_re[24])/2
let aq_im = (s_im[8] - s_im[24])/2
let total = 0
let worst = 0
foreach code 1 2 3 4 5 6 7 9 10 11 12 13 14 15 17 18 19 20 21 22 23 25 26 27 28 29 30 31
  let p_re = (weight_i[$code]*ai_re - weight_q[$code]*aq_re)/15
  let p_im = (weight_i[$code]*ai_im - weight_q[$code]*aq_im)/15
  let n_re = s_re[$code]*p_re + s_im[$code]*p_im
  let n_im = s_im[$code]*p_re - s_re[$code]*p_im
  let e = 180/pi*atan(n_im/n_re)
  let total = total + e
  if $code = 4
    echo "code4_deg = $&e"
  end
end
let mix = total/28
let g0 = db(sqrt(s_re[0]^2 + s_im[0]^2))
echo "gain0_db = $&g0"
echo "mixing_offset_deg = $&mix"
.endc
.end
