* ammvec isolation in mute against code 0, and the return loss in both, 2.3 to 2.5 GHz
.param vdd=1.8
.include include/rig.spice
.include ../spice/ammvec.spice

* 50 ohm ports, outputs DC-blocked
vp1 in_p 0 dc 0 ac 1 portnum 1 z0 50
vp2 in_n 0 dc 0 ac 1 portnum 2 z0 50
cblk_p out_p o_p 100p
cblk_n out_n o_n 100p
vp3 o_p 0 dc 0 ac 1 portnum 3 z0 50
vp4 o_n 0 dc 0 ac 1 portnum 4 z0 50

.control
setplot const
.include include/codes.spice
op
let supply = v(vdd)
set vsup = "$&supply"

* code 0, then mute (entry 32)
foreach code 0 32
  .include include/set_code.spice
  sp lin 3 2.3G 2.5G
  let sdd11 = (S_1_1 - S_1_2 - S_2_1 + S_2_2)/2
  let sdd21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
  let loss = vecmin(-db(sdd11))
  let gain_low = db(sdd21[0])
  let gain_mid = db(sdd21[1])
  let gain_high = db(sdd21[2])
  if $code = 0
    set code0_low = "$&gain_low"
    set code0_mid = "$&gain_mid"
    set code0_high = "$&gain_high"
    set code0_loss = "$&loss"
  else
    compose isolation values $code0_low $code0_mid $code0_high
    let isolation = isolation - db(sdd21)
    let isolation_min = vecmin(isolation)
    set mute_isolation = "$&isolation_min"
    set mute_loss = "$&loss"
  end
  destroy all
end
echo "code0_gain_db = $code0_mid"
echo "code0_return_loss_db = $code0_loss"
echo "mute_return_loss_db = $mute_loss"
echo "mute_isolation_min_db = $mute_isolation"
.endc
.end
