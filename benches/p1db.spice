* ammvec output 1 dB compression at 2.4 GHz, codes 0 and 4, transient power sweep
.param vdd=1.8
.include include/rig.spice
.include ../spice/ammvec.spice

vrf src_p 0 sin(0 0.01 2.4G)
erf src_n 0 src_p 0 -1
rs_p src_p in_p 50
rs_n src_n in_n 50
rl out_p out_n 100

.control
setplot const
.include include/codes.spice
op
let supply = v(vdd)
set vsup = "$&supply"

* code 4 routes 22 of 30 units into the loads and sits lowest in common mode
set worst = 1e3
set found = 0
foreach code 0 4
  .include include/set_code.spice
  set reference = 0
  set compressed = 0
  set previous_out = 0
  set previous_drop = 0
  foreach peak 0.01 0.02 0.04 0.063 0.1 0.126 0.158 0.2 0.251 0.316 0.398 0.501 0.631 0.794 1.0
    alter @vrf[sin] = [ 0 $peak 2.4G ]
    * six periods after 3.5 ns of settling
    tran 5p 6n 3.5n 10p
    linearize v(out_p) v(out_n)
    let vd = v(out_p) - v(out_n)
    let in_phase = 2*mean(vd*cos(2*pi*2.4e9*time))
    let quadrature = 2*mean(vd*sin(2*pi*2.4e9*time))
    let out_dbm = 10*log10((in_phase^2 + quadrature^2)/(2*100)/1e-3)
    * available power of a 2 x peak differential EMF in 100 ohm
    let in_dbm = 10*log10((2*$peak)^2/(8*100)/1e-3)
    let gain = out_dbm - in_dbm
    if $reference = 0
      set reference = "$&gain"
    end
    let drop = $reference - gain
    if $compressed = 0
      if drop ge 1
        let fraction = (1 - $previous_drop)/(drop - $previous_drop)
        let op1db = $previous_out + fraction*(out_dbm - $previous_out)
        set compressed = 1
        echo "op1db_code{$code}_dbm = $&op1db"
        if op1db lt $worst
          set worst = "$&op1db"
        end
      end
    end
    set previous_out = "$&out_dbm"
    set previous_drop = "$&drop"
    destroy all
    * higher drive levels add nothing once the point is found
    if $compressed = 1
      break
    end
  end
  if $compressed = 0
    echo "no 1 dB compression at code $code up to the last drive level"
  else
    let count = $found + 1
    set found = "$&count"
  end
end
if $found = 2
  echo "op1db_dbm = $worst"
end
.endc
.end
