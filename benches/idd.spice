* ammvec supply current through every state and mute, gain trims at the highest current
.param vdd=1.8
.include include/rig.spice
.include ../spice/ammvec.spice

vp1 in_p 0 dc 0
vp2 in_n 0 dc 0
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
set gtrim_i = 7
set gtrim_q = 7
.include include/set_trim.spice
set highest = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  .include include/set_code.spice
  tran 20p 4n
  meas tran idd_state avg i(vsup) from=2n to=4n
  let idd_ma = -1000*idd_state
  if idd_ma > $highest
    set highest = "$&idd_ma"
  end
  destroy all
end
echo "idd_max_ma = $highest"

* mute, entry 32 of the table
set code = 32
.include include/set_code.spice
tran 20p 4n
meas tran idd_state avg i(vsup) from=2n to=4n
let idd_mute = -1000*idd_state
echo "idd_mute_ma = $&idd_mute"
.endc
.end
