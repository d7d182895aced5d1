* ammvec steer: DC branch currents of every cell at codes 0, 4, 8 and 16
.param vdd=1.8
.include include/rig.spice
.include ../spice/ammvec.spice

rs_p in_p 0 50
rs_n in_n 0 50
rl out_p out_n 100

.control
setplot const
.include include/codes.spice
op
let supply = v(vdd)
set vsup = "$&supply"
set worst = 0

foreach code 0 4 8 16
  .include include/set_code.spice
  op

  foreach channel i q
    * branch current of each cell, both sides of every unit
    let current = vector(12)*0
    set index = 0
    foreach cell 0 1 2 3
      foreach branch st cr bl
        foreach unit 0 1 2 3 4 5 6 7
          if $unit lt 2^$cell
            foreach side p n
              set device = @m.xdut.xcore.xamp_{$channel}.xcell{$cell}_{$unit}.xcas_{$branch}_{$side}.msky130_fd_pr__nfet_01v8
              let current[$index] = current[$index] + abs({$device}[id])
            end
          end
        end
        let next = $index + 1
        set index = "$&next"
      end
    end

    * each branch against its share of the channel's own total
    let unit_current = mean(current)*length(current)/15
    set index = 0
    foreach cell 0 1 2 3
      foreach branch st cr bl
        let full = 2^$cell*unit_current
        let expected = tab_{$branch}_{$channel}{$cell}[$code]*full
        let error = 100*abs(current[$index] - expected)/full
        if error gt $worst
          set worst = "$&error"
        end
        let next = $index + 1
        set index = "$&next"
      end
    end
  end
  destroy all
end
echo "steer_error_max_pct = $worst"
.endc
.end
