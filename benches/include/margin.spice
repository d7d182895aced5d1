* Saturation margin of $device in mV, kept where it is the smallest of group $group so far
let margin = 1000*({$device}[vds] - {$device}[vdsat])
if margin lt least[$group]
  let least[$group] = margin
  let least_gtrim_i[$group] = $gtrim_i
  let least_gtrim_q[$group] = $gtrim_q
end
