* ammvec headroom: saturation margins at code 4 over the supported gain-trim pairs
.param vdd=1.8
.include include/rig.spice
.include ../spice/ammvec.spice

rs_p in_p 0 50
rs_n in_n 0 50
rl out_p out_n 100

.control
setplot const
.include include/codes.spice

* smallest margin of each group, and the trim pair that set it
* groups: 0 input pairs, 1 cascodes that are on, 2 tail sinks, 3 followers, 4 follower sinks
let least = vector(5)*0 + 1e6
let least_gtrim_i = vector(5)*0
let least_gtrim_q = vector(5)*0

op
let supply = v(vdd)
set vsup = "$&supply"

* code 4 routes 22 of 30 units into the loads, the most of any state
set code = 4
.include include/set_code.spice
set qtrim = 4

* every pair that the trim solver may choose, mid code 4/4 among them
set pairs = 0
foreach gtrim_i 0 1 2 3 4 5 6 7
  foreach gtrim_q 0 1 2 3 4 5 6 7
    let split = $gtrim_i + $gtrim_q - 8
    if abs(split) le 1
      .include include/set_trim.spice
      op
      let count = $pairs + 1
      set pairs = "$&count"

      foreach channel i q
        foreach cell 0 1 2 3
          foreach unit 0 1 2 3 4 5 6 7
            if $unit lt 2^$cell
              set unit_path = @m.xdut.xcore.xamp_{$channel}.xcell{$cell}_{$unit}

              * input pair
              set group = 0
              foreach side p n
                set device = {$unit_path}.xin_{$side}.msky130_fd_pr__nfet_01v8
                .include include/margin.spice
              end

              * cascodes that are on in this state
              set group = 1
              foreach branch st cr bl
                let on = tab_{$branch}_{$channel}{$cell}[$code]
                if on gt 0.5
                  foreach side p n
                    set device = {$unit_path}.xcas_{$branch}_{$side}.msky130_fd_pr__nfet_01v8
                    .include include/margin.spice
                  end
                end
              end

              * tail sink
              set group = 2
              set device = @m.xdut.xdac_{$channel}.xtail{$cell}_{$unit}.msky130_fd_pr__nfet_01v8
              .include include/margin.spice
            end
          end
        end
      end

      * followers and their sinks
      foreach side p n
        set group = 3
        set device = @m.xdut.xcore.xcomb.xsf_{$side}.msky130_fd_pr__nfet_01v8
        .include include/margin.spice
        set group = 4
        set device = @m.xdut.xcore.xcomb.xsink_{$side}.msky130_fd_pr__nfet_01v8
        .include include/margin.spice
      end
      destroy all
    end
  end
end

* report by group
let smallest = vecmin(least)
set group = 0
foreach name input_pair cascode tail_sink follower follower_sink
  let figure = least[$group]
  echo "margin_{$name}_mv = $&figure"
  if figure le smallest
    let trim_i = least_gtrim_i[$group]
    let trim_q = least_gtrim_q[$group]
    echo "smallest margin: group $name, gtrim_i $&trim_i, gtrim_q $&trim_q"
  end
  let next = $group + 1
  set group = "$&next"
end
echo "trim_pairs = $pairs"

* a group that was never read must not pass as a large margin
if vecmax(least) lt 1e6
  echo "margin_min_mv = $&smallest"
else
  echo "a device group was not read, so no margin is given"
end

* output common mode over the 32 states at mid trims
set gtrim_i = 4
set gtrim_q = 4
.include include/set_trim.spice
set cm_high = -1e6
set cm_low = 1e6
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  .include include/set_code.spice
  op
  let cm = 1000*(v(out_p) + v(out_n))/2
  if cm gt $cm_high
    set cm_high = "$&cm"
  end
  if cm lt $cm_low
    set cm_low = "$&cm"
  end
  destroy all
end
let spread = $cm_high - $cm_low
echo "cm_high_mv = $cm_high"
echo "cm_low_mv = $cm_low"
echo "cm_spread_mv = $&spread"
.endc
.end
