* ammvec state-dependent phase: the 45 degree states against the vector sum of the cardinal states
.param vdd=1.8
.include include/rig.spice
.include ../spice/ammvec.spice

* Hooks on the product's sum-node ports, 0 unless altered: an ideal current from vdd into
* each sum node, which holds the common mode, and a differential test current.
ihold_p vdd sum_p dc 0
ihold_n vdd sum_n dc 0

* 50 ohm ports as in the trim measurement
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

* Sdd21 of each state at 2.4 GHz at the output and at the sum nodes, in real and imaginary parts
let output_re = vector(32)*0
let output_im = vector(32)*0
let sum_re = vector(32)*0
let sum_im = vector(32)*0
let common_mode = vector(32)*0
let load_ff = vector(2)*0
let load_ms = vector(2)*0

* signed weights of every state, from the code table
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

* Cardinal states set the reference, and every study keeps its hooks at 0 there.
* studies: 0 as built, 1 sum-node common mode held, 2 cascode drain junctions removed
set index = 0
foreach study base hold junction
  if $index eq 2
    * ad = pd = 0 leaves the gate-edge sidewall, about 30 % of each junction
    foreach channel i q
      foreach cell 0 1 2 3
        foreach unit 0 1 2 3 4 5 6 7
          if $unit lt 2^$cell
            foreach device st_p st_n cr_p cr_n
              set path = @m.xdut.xcore.xamp_{$channel}.xcell{$cell}_{$unit}.xcas_{$device}.msky130_fd_pr__nfet_01v8
              alter {$path}[ad] = 0
              alter {$path}[pd] = 0
            end
          end
        end
      end
    end
  end

  foreach code 0 8 16 24 4 12 20 28
    .include include/set_code.spice
    alter @ihold_p[dc] = 0
    alter @ihold_n[dc] = 0
    op
    let level = (v(sum_p) + v(sum_n))/2
    let common_mode[$code] = level
    let shortfall = common_mode[0] - level

    * sum-node common mode held at the cardinal level, three secant steps
    * each op opens a new plot, so the loop keeps its numbers in variables
    if $code % 8 ne 0
      if $index eq 1
        let first_step = shortfall/280
        set step = "$&first_step"
        set current = 0
        set previous = "$&level"
        foreach iteration 1 2 3
          let total = $current + $step
          set current = "$&total"
          alter @ihold_p[dc] = $current
          alter @ihold_n[dc] = $current
          op
          let now = (v(sum_p) + v(sum_n))/2
          let next_step = $step*(common_mode[0] - now)/(now - $previous)
          set step = "$&next_step"
          set previous = "$&now"
        end
        let common_mode[$code] = (v(sum_p) + v(sum_n))/2
      end
    end

    ac lin 1 2.4G 2.4G
    let response = v(o_p) - v(o_n)
    let output_re[$code] = real(response)
    let output_im[$code] = imag(response)
    let response = v(sum_p) - v(sum_n)
    let sum_re[$code] = real(response)
    let sum_im[$code] = imag(response)

    * sum-node admittance of one side, from a differential test current with the input quiet
    if $code eq 0 or $code eq 4
      alter @vin[acmag] = 0
      alter @ihold_p[acmag] = 1
      alter @ihold_n[acmag] = 1
      alter @ihold_n[acphase] = 180
      ac lin 1 2.4G 2.4G
      let admittance = 2/(v(sum_p) - v(sum_n))
      let load_ff[$code/4] = 1e15*imag(admittance)/(2*pi*2.4e9)
      let load_ms[$code/4] = 1e3*real(admittance)
      alter @vin[acmag] = 1
      alter @ihold_p[acmag] = 0
      alter @ihold_n[acmag] = 0
    end

    * small-signal parameters of sample devices, for reading
    * I cell 3 straight is on and Q cell 3 straight is off at both codes 0 and 4
    if $index eq 0
      if $code eq 0 or $code eq 4
        foreach device xamp_i.xcell3_0.xcas_st_p xamp_q.xcell3_0.xcas_st_p xcomb.xvar_p xcomb.xsf_p xcomb.xsink_p
          set path = @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8
          let gm = 1e3*{$path}[gm]
          let gds = 1e3*{$path}[gds]
          let cdd = 1e15*{$path}[cdd]
          let cgg = 1e15*{$path}[cgg]
          let margin = 1e3*({$path}[vds] - {$path}[vdsat])
          echo "code $code $device: gm $&gm mS, gds $&gds mS, cdd $&cdd fF, cgg $&cgg fF, margin $&margin mV"
        end
      end
    end
    destroy all
  end

  * each diagonal against the trim's prediction from the cardinal states, negative is late
  setplot const
  let output = output_re + j(output_im)
  let sum_node = sum_re + j(sum_im)
  let late_output = 0
  foreach code 4 12 20 28
    foreach name output sum_node
      let arm_i = ({$name}[0] - {$name}[16])/2
      let arm_q = ({$name}[8] - {$name}[24])/2
      let predicted = (weight_i[$code]*arm_i - weight_q[$code]*arm_q)/15
      let error = 180/pi*ph({$name}[$code]/predicted)
      let error_{$name} = error
    end
    let late_output = late_output + error_output/4
    if $code eq 4
      let code4_output = error_output
      let code4_sum = error_sum_node
    end
  end
  let drop = 1000*(common_mode[0] - common_mode[4])
  echo "{$study}_code4_deg = $&code4_output"
  echo "{$study}_code4_sum_deg = $&code4_sum"
  echo "{$study}_diagonal_mean_deg = $&late_output"
  echo "{$study}_cm_drop_mv = $&drop"
  let delta_ff = load_ff[1] - load_ff[0]
  let delta_ms = load_ms[1] - load_ms[0]
  let reference_ff = load_ff[0]
  let reference_ms = load_ms[0]
  echo "{$study}_sum_node_code0_ff = $&reference_ff"
  echo "{$study}_sum_node_code0_ms = $&reference_ms"
  echo "{$study}_sum_node_delta_ff = $&delta_ff"
  echo "{$study}_sum_node_delta_ms = $&delta_ms"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
