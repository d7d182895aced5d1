* ammvec compression by stage: gates, sum nodes and output against drive at 2.4 GHz, codes 0 and 4
.param vdd=1.8
.include include/rig.spice
.include ../spice/ammvec.spice

vrf src_p 0 sin(0 0.01 2.4G)
erf src_n 0 src_p 0 -1
rs_p src_p in_p 50
rs_n src_n in_n 50
rl out_p out_n 100

.save v(vdd) v(in_p) v(in_n) v(out_p) v(out_n) v(sum_p) v(sum_n)
.save v(xdut.i_p) v(xdut.i_n) v(xdut.q_p) v(xdut.q_n) v(xdut.tail_i3) v(xdut.tail_q3)

.control
setplot const
.include include/codes.spice
op
let supply = v(vdd)
set vsup = "$&supply"
setplot const

* drive levels, peak of each source in V, about 1 dB apart around the compression point
compose peaks values 0.01 0.0178 0.0316 0.0398 0.0501 0.0631 0.0708 0.0794 0.0891 0.1 0.112 0.126 0.141 0.158 0.178 0.2 0.224 0.251 0.282 0.316 0.355 0.398 0.447 0.501
let levels = length(peaks)

* stages: 0 network (source EMF to gates), 1 amplifiers (gates to sum nodes), 2 followers (sum nodes to output), 3 chain
foreach code 0 4
  .include include/set_code.spice
  let in_dbm = vector(levels)*0
  let out_dbm = vector(levels)*0
  let gain = vector(4*levels)*0
  let stage_in = vector(4*levels)*0
  let out_phase = vector(levels)*0
  echo "code $code: drive dBm, |vI| |vQ| |vsum| |vout| mV, gains dB (network, amplifiers, followers, chain), output phase deg, out min V, tail_i3 and tail_q3 min V, sum cm V"
  let k = 0
  while k < levels
    let p = peaks[k]
    set peak = "$&p"
    alter @vrf[sin] = [ 0 $peak 2.4G ]
    * six periods after 3.5 ns of settling
    tran 5p 6n 3.5n 10p
    linearize v(out_p) v(out_n) v(sum_p) v(sum_n) v(xdut.i_p) v(xdut.i_n) v(xdut.q_p) v(xdut.q_n) v(xdut.tail_i3) v(xdut.tail_q3)
    let c = cos(2*pi*2.4e9*time)
    let s = sin(2*pi*2.4e9*time)

    * fundamentals, peak differential
    let vd = v(xdut.i_p) - v(xdut.i_n)
    let mag_i = 2*sqrt(mean(vd*c)^2 + mean(vd*s)^2)
    let vd = v(xdut.q_p) - v(xdut.q_n)
    let mag_q = 2*sqrt(mean(vd*c)^2 + mean(vd*s)^2)
    let vd = v(sum_p) - v(sum_n)
    let mag_sum = 2*sqrt(mean(vd*c)^2 + mean(vd*s)^2)
    let vd = v(out_p) - v(out_n)
    let in_phase = 2*mean(vd*c)
    let quadrature = 2*mean(vd*s)
    let mag_out = sqrt(in_phase^2 + quadrature^2)

    * code 0 routes the I amplifier alone and code 4 both, so there the input is the rms of the two gates
    if $code = 0
      let gate = mag_i
    else
      let gate = sqrt((mag_i^2 + mag_q^2)/2)
    end
    let const.in_dbm[k] = 10*log10((2*$peak)^2/(8*100)/1e-3)
    let const.out_dbm[k] = 10*log10(mag_out^2/(2*100)/1e-3)
    let const.out_phase[k] = 180/pi*ph(in_phase + j(quadrature))
    let k1 = levels + k
    let k2 = 2*levels + k
    let k3 = 3*levels + k
    let const.gain[k] = 20*log10(gate/(2*$peak))
    let const.gain[k1] = 20*log10(mag_sum/gate)
    let const.gain[k2] = 20*log10(mag_out/mag_sum)
    let const.gain[k3] = const.out_dbm[k] - const.in_dbm[k]
    let const.stage_in[k] = 2*$peak
    let const.stage_in[k1] = gate
    let const.stage_in[k2] = mag_sum
    let const.stage_in[k3] = 2*$peak

    * DC margins over the period
    let out_min = vecmin(v(out_p))
    if vecmin(v(out_n)) lt out_min
      let out_min = vecmin(v(out_n))
    end
    let sum_cm = mean(v(sum_p) + v(sum_n))/2
    let tail_i_min = vecmin(v(xdut.tail_i3))
    let tail_q_min = vecmin(v(xdut.tail_q3))
    let row_in = const.in_dbm[k]
    let row_network = const.gain[k]
    let row_amplifiers = const.gain[k1]
    let row_followers = const.gain[k2]
    let row_chain = const.gain[k3]
    let row_phase = const.out_phase[k]
    let row_i = 1000*mag_i
    let row_q = 1000*mag_q
    let row_sum = 1000*mag_sum
    let row_out = 1000*mag_out
    echo "row $code $&row_in $&row_i $&row_q $&row_sum $&row_out $&row_network $&row_amplifiers $&row_followers $&row_chain $&row_phase $&out_min $&tail_i_min $&tail_q_min $&sum_cm"
    destroy all
    let k = k + 1
  end

  * 1 dB point of every stage, as drive and as the stage's own input, and each stage's drop at
  * the drive where the whole chain has fallen 1 dB
  let drive_1db = vector(4)*0
  let input_1db = vector(4)*0
  let found = vector(4)*0
  foreach stage 0 1 2 3
    let base = $stage*levels
    let k = 1
    while k < levels
      let here = base + k
      let before = here - 1
      let kb = k - 1
      let drop = gain[base] - gain[here]
      let previous = gain[base] - gain[before]
      if found[$stage] = 0
        if drop ge 1
          let fraction = (1 - previous)/(drop - previous)
          let drive_1db[$stage] = in_dbm[kb] + fraction*(in_dbm[k] - in_dbm[kb])
          let input_1db[$stage] = stage_in[before] + fraction*(stage_in[here] - stage_in[before])
          let found[$stage] = 1
        end
      end
      let k = k + 1
    end
  end

  if found[3] = 0
    echo "no 1 dB compression of the chain at code $code up to the last drive level"
  else
    let chain_drive = drive_1db[3]
    set stage = 0
    foreach name network amplifiers followers chain
      let base = $stage*levels
      let k = 1
      let drop_at_chain = 0
      while k < levels
        let here = base + k
        let before = here - 1
        let kb = k - 1
        if in_dbm[kb] le chain_drive
          if in_dbm[k] ge chain_drive
            let fraction = (chain_drive - in_dbm[kb])/(in_dbm[k] - in_dbm[kb])
            let drop_at_chain = gain[base] - (gain[before] + fraction*(gain[here] - gain[before]))
          end
        end
        let k = k + 1
      end
      if found[$stage] = 1
        let drive = drive_1db[$stage]
        let input_mv = 1000*input_1db[$stage]
        echo "{$name}_code{$code}_drive_1db_dbm = $&drive"
        echo "{$name}_code{$code}_input_1db_mv = $&input_mv"
      else
        echo "{$name} at code $code: no 1 dB compression up to the last drive level"
      end
      echo "{$name}_code{$code}_drop_at_chain_db = $&drop_at_chain"
      let next = $stage + 1
      set stage = "$&next"
    end
    let chain_small = gain[3*levels]
    let op1db = chain_drive + chain_small - 1
    echo "op1db_code{$code}_dbm = $&op1db"
  end
  let last = levels - 1
  let phase_shift = out_phase[last] - out_phase[0]
  echo "phase_shift_code{$code}_deg = $&phase_shift"
end
.endc
.end
