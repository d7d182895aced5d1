* ammvec state-dependent phase: the 45 degree states against the vector sum of the cardinal states
.param vdd=1.8
.include include/rig.spice
.include ../spice/ammvec.spice

* Copy of the top level and core with two hooks, for this study only: an ideal current from
* vdd into each sum node, and an ideal level shift in each follower gate. Both are 0 unless
* altered, so the copy must read exactly as the product (checked below as copy_error).
.subckt study_top in_p in_n out_p out_n sum_p sum_n iref
+ en_st_i0 en_st_i1 en_st_i2 en_st_i3 en_cr_i0 en_cr_i1 en_cr_i2 en_cr_i3 en_bl_i0 en_bl_i1 en_bl_i2 en_bl_i3
+ en_st_q0 en_st_q1 en_st_q2 en_st_q3 en_cr_q0 en_cr_q1 en_cr_q2 en_cr_q3 en_bl_q0 en_bl_q1 en_bl_q2 en_bl_q3
+ qtrim0 qtrim1 qtrim2 gtrim_i0 gtrim_i1 gtrim_i2 gtrim_q0 gtrim_q1 gtrim_q2 vdd vss

xqaf in_p in_n i_p i_n q_p q_n vg qtrim0 qtrim1 qtrim2 vss qaf
xbias iref vg vsf ibias_i ibias_q vdd vss bias
xdac_i ibias_i en_st_i0 en_st_i1 en_st_i2 en_st_i3 en_cr_i0 en_cr_i1 en_cr_i2 en_cr_i3 en_bl_i0 en_bl_i1 en_bl_i2 en_bl_i3
+ gtrim_i0 gtrim_i1 gtrim_i2 tail_i0 tail_i1 tail_i2 tail_i3
+ g_st_i0 g_st_i1 g_st_i2 g_st_i3 g_cr_i0 g_cr_i1 g_cr_i2 g_cr_i3 g_bl_i0 g_bl_i1 g_bl_i2 g_bl_i3 vdd vss dac
xdac_q ibias_q en_st_q0 en_st_q1 en_st_q2 en_st_q3 en_cr_q0 en_cr_q1 en_cr_q2 en_cr_q3 en_bl_q0 en_bl_q1 en_bl_q2 en_bl_q3
+ gtrim_q0 gtrim_q1 gtrim_q2 tail_q0 tail_q1 tail_q2 tail_q3
+ g_st_q0 g_st_q1 g_st_q2 g_st_q3 g_cr_q0 g_cr_q1 g_cr_q2 g_cr_q3 g_bl_q0 g_bl_q1 g_bl_q2 g_bl_q3 vdd vss dac
cw_i_p i_p vss 8f
cw_i_n i_n vss 8f
cw_q_p q_p vss 8f
cw_q_n q_n vss 8f

* core
xamp_i i_p i_n sum_p sum_n tail_i0 tail_i1 tail_i2 tail_i3 g_st_i0 g_st_i1 g_st_i2 g_st_i3
+ g_cr_i0 g_cr_i1 g_cr_i2 g_cr_i3 g_bl_i0 g_bl_i1 g_bl_i2 g_bl_i3 vdd vss vm_amp
xamp_q q_p q_n sum_p sum_n tail_q0 tail_q1 tail_q2 tail_q3 g_st_q0 g_st_q1 g_st_q2 g_st_q3
+ g_cr_q0 g_cr_q1 g_cr_q2 g_cr_q3 g_bl_q0 g_bl_q1 g_bl_q2 g_bl_q3 vdd vss vm_amp
cw_sum_p sum_p vss 15f
cw_sum_n sum_n vss 15f

* combiner
xrd_p0 vdd sum_p vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrd_p1 vdd sum_p vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrd_p2 vdd sum_p vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrd_p3 vdd sum_p vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrd_n0 vdd sum_n vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrd_n1 vdd sum_n vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrd_n2 vdd sum_n vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrd_n3 vdd sum_n vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xsf_p vdd gate_p out_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsf_n vdd gate_n out_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsink_p out_p vsf vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
xsink_n out_n vsf vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
cw_out_p out_p vss 10f
cw_out_n out_n vss 10f

* hooks
ihold_p vdd sum_p dc 0
ihold_n vdd sum_n dc 0
vshift_p gate_p sum_p dc 0
vshift_n gate_n sum_n dc 0
.ends study_top

xstudy s_in_p s_in_n s_out_p s_out_n s_sum_p s_sum_n s_iref
+ en_st_i0 en_st_i1 en_st_i2 en_st_i3 en_cr_i0 en_cr_i1 en_cr_i2 en_cr_i3 en_bl_i0 en_bl_i1 en_bl_i2 en_bl_i3
+ en_st_q0 en_st_q1 en_st_q2 en_st_q3 en_cr_q0 en_cr_q1 en_cr_q2 en_cr_q3 en_bl_q0 en_bl_q1 en_bl_q2 en_bl_q3
+ qtrim0 qtrim1 qtrim2 gtrim_i0 gtrim_i1 gtrim_i2 gtrim_q0 gtrim_q1 gtrim_q2 vdd 0 study_top
is_ref vdd s_iref 100u

* 50 ohm ports as in the trim measurement, one source for both circuits
vin src_p 0 dc 0 ac 1
ein src_n 0 src_p 0 -1
rs_p src_p in_p 50
rs_n src_n in_n 50
cblk_p out_p o_p 100p
cblk_n out_n o_n 100p
rl_p o_p 0 50
rl_n o_n 0 50
rs_sp src_p s_in_p 50
rs_sn src_n s_in_n 50
cblk_sp s_out_p s_o_p 100p
cblk_sn s_out_n s_o_n 100p
rl_sp s_o_p 0 50
rl_sn s_o_n 0 50

.control
setplot const
.include include/codes.spice

* Sdd21 of each state at 2.4 GHz in real and imaginary parts, for the product at its
* output and for the copy at its output and at its sum nodes
let product_re = vector(32)*0
let product_im = vector(32)*0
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
* studies: 0 as drawn, 1 sum-node common mode held, 2 follower gates held,
* 3 cascode drain junctions removed, 4 junctions removed and follower gates held
set index = 0
foreach study base hold shift junction junction_shift
  if $index eq 3
    * cascode drain junctions on the sum nodes removed
    * ad = pd = 0 leaves the gate-edge sidewall, about 30 % of each junction
    foreach channel i q
      foreach cell 0 1 2 3
        foreach unit 0 1 2 3 4 5 6 7
          if $unit lt 2^$cell
            foreach device st_p st_n cr_p cr_n
              set path = @m.xstudy.xamp_{$channel}.xcell{$cell}_{$unit}.xcas_{$device}.msky130_fd_pr__nfet_01v8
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
    alter @i.xstudy.ihold_p[dc] = 0
    alter @i.xstudy.ihold_n[dc] = 0
    alter @v.xstudy.vshift_p[dc] = 0
    alter @v.xstudy.vshift_n[dc] = 0
    op
    let level = (v(s_sum_p) + v(s_sum_n))/2
    let common_mode[$code] = level
    let shortfall = common_mode[0] - level

    if $code % 8 ne 0
      * sum-node common mode held at the cardinal level, three secant steps
      * each op opens a new plot, so the loop keeps its numbers in variables
      if $index eq 1
        let first_step = shortfall/250
        set step = "$&first_step"
        set current = 0
        set previous = "$&level"
        foreach iteration 1 2 3
          let total = $current + $step
          set current = "$&total"
          alter @i.xstudy.ihold_p[dc] = $current
          alter @i.xstudy.ihold_n[dc] = $current
          op
          let now = (v(s_sum_p) + v(s_sum_n))/2
          let next_step = $step*(common_mode[0] - now)/(now - $previous)
          set step = "$&next_step"
          set previous = "$&now"
        end
        let common_mode[$code] = (v(s_sum_p) + v(s_sum_n))/2
      end

      * follower gates held at the cardinal level, so the followers see no state
      if $index eq 2 or $index eq 4
        alter @v.xstudy.vshift_p[dc] = $&shortfall
        alter @v.xstudy.vshift_n[dc] = $&shortfall
      end
    end

    ac lin 1 2.4G 2.4G
    let response = v(o_p) - v(o_n)
    let product_re[$code] = real(response)
    let product_im[$code] = imag(response)
    let response = v(s_o_p) - v(s_o_n)
    let output_re[$code] = real(response)
    let output_im[$code] = imag(response)
    let response = v(s_sum_p) - v(s_sum_n)
    let sum_re[$code] = real(response)
    let sum_im[$code] = imag(response)

    * sum-node admittance of one side, from a differential test current with the input quiet
    if $code eq 0 or $code eq 4
      alter @vin[acmag] = 0
      alter @i.xstudy.ihold_p[acmag] = 1
      alter @i.xstudy.ihold_n[acmag] = 1
      alter @i.xstudy.ihold_n[acphase] = 180
      ac lin 1 2.4G 2.4G
      let admittance = 2/(v(s_sum_p) - v(s_sum_n))
      let load_ff[$code/4] = 1e15*imag(admittance)/(2*pi*2.4e9)
      let load_ms[$code/4] = 1e3*real(admittance)
      alter @vin[acmag] = 1
      alter @i.xstudy.ihold_p[acmag] = 0
      alter @i.xstudy.ihold_n[acmag] = 0
    end

    * small-signal parameters of sample devices, for reading
    * I cell 3 straight is on and Q cell 3 straight is off at both codes 0 and 4
    if $index eq 0
      if $code eq 0 or $code eq 4
        foreach device xamp_i.xcell3_0.xcas_st_p xamp_q.xcell3_0.xcas_st_p xsf_p xsink_p
          set path = @m.xstudy.{$device}.msky130_fd_pr__nfet_01v8
          let gm = 1e3*{$path}[gm]
          let gds = 1e3*{$path}[gds]
          let cdd = 1e15*{$path}[cdd]
          let capbd = 1e15*{$path}[capbd]
          let cgs = 1e15*{$path}[cgs]
          let margin = 1e3*({$path}[vds] - {$path}[vdsat])
          echo "code $code $device: gm $&gm mS, gds $&gds mS, cdd $&cdd fF, capbd $&capbd fF, cgs $&cgs fF, margin $&margin mV"
        end
      end
    end
    destroy all
  end

  * each diagonal against the trim's prediction from the cardinal states, negative is late
  setplot const
  let product = product_re + j(product_im)
  let output = output_re + j(output_im)
  let sum_node = sum_re + j(sum_im)
  let copy_error = 0
  let late_output = 0
  foreach code 4 12 20 28
    foreach name product output sum_node
      let arm_i = ({$name}[0] - {$name}[16])/2
      let arm_q = ({$name}[8] - {$name}[24])/2
      let predicted = (weight_i[$code]*arm_i - weight_q[$code]*arm_q)/15
      let error = 180/pi*ph({$name}[$code]/predicted)
      let error_{$name} = error
    end
    if abs(error_product - error_output) gt copy_error
      let copy_error = abs(error_product - error_output)
    end
    let late_output = late_output + error_output/4
    if $code eq 4
      let code4_output = error_output
      let code4_sum = error_sum_node
    end
  end
  let drop = 1000*(common_mode[0] - common_mode[4])
  if $index eq 0
    echo "copy_error_deg = $&copy_error"
  end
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
