* ammvec noise figure at 2.4 GHz, 45 degree state and the diagonals
.param vdd=1.8
.include include/rig.spice
.include ../spice/ammvec.spice

* 100 ohm differential source, quiet
* Its noise at T0 is added from the gain instead. An instance temp=16.85 holds a resistor at
* 16.85 C above the nominal 27 C in ngspice 45 (317 K at every corner), not at 290 K.
vin src_p 0 dc 0 ac 1
ein src_n 0 src_p 0 -1
rs_p src_p in_p 50 noisy=0
rs_n src_n in_n 50 noisy=0

* the next stage's 100 ohm is no part of this block's noise
cblk_p out_p o_p 100p
cblk_n out_n o_n 100p
rl_p o_p 0 50 noisy=0
rl_n o_n 0 50 noisy=0

.control
setplot const
.include include/codes.spice
op
let supply = v(vdd)
set vsup = "$&supply"
set diagonal = -1000
foreach code 4 12 20 28
  .include include/set_code.spice
  noise v(o_p,o_n) vin lin 1 2.4G 2.4G
  * vin drives a differential EMF of twice its value, so the source's own noise referred to vin is kT0 x 100 ohm
  let nf = 10*log10(1 + inoise_spectrum^2/(1.380649e-23*290*100))
  if $code = 4
    set nf_code4 = "$&nf"
  end
  if nf > $diagonal
    set diagonal = "$&nf"
  end
  destroy all
end
echo "nf_db = $nf_code4"
echo "nf_diagonal_max_db = $diagonal"
.endc
.end
