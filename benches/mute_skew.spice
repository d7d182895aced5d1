* ammvec isolation in mute with the straight cascodes' gates offset, on a schematic whose vm_unit takes the global node skew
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

* straight cascode gate offset
.global skew
vskew skew 0 dc 0

.control
setplot const
.include include/codes.spice
op
let supply = v(vdd)
set vsup = "$&supply"

* code 0 as the reference
set code = 0
.include include/set_code.spice
sp lin 3 2.3G 2.5G
let sdd21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
let reference = db(sdd21)
setplot const
let reference = sp1.reference

* mute, with every straight cascode's gate offset by each value in turn
* The offset has one sign on every unit, so the leakage of the 30 pairs adds in phase. This is the
* systematic case; a random draw averages over the pairs.
set code = 32
.include include/set_code.spice
foreach offset 0 1 2 5 10
  let gate_offset = $offset*1e-3
  alter vskew dc = $&gate_offset
  sp lin 3 2.3G 2.5G
  let sdd21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
  let isolation = vecmin(const.reference - db(sdd21))
  echo "isolation_offset_{$offset}mv_db = $&isolation"
  setplot const
end
.endc
.end
