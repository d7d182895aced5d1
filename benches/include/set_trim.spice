* Sets the trims to $qtrim, $gtrim_i and $gtrim_q; needs the variable vsup
alter vqtrim0 dc = $vsup*($qtrim % 2)
alter vqtrim1 dc = $vsup*(floor($qtrim/2) % 2)
alter vqtrim2 dc = $vsup*(floor($qtrim/4) % 2)
alter vgtrim_i0 dc = $vsup*($gtrim_i % 2)
alter vgtrim_i1 dc = $vsup*(floor($gtrim_i/2) % 2)
alter vgtrim_i2 dc = $vsup*(floor($gtrim_i/4) % 2)
alter vgtrim_q0 dc = $vsup*($gtrim_q % 2)
alter vgtrim_q1 dc = $vsup*(floor($gtrim_q/2) % 2)
alter vgtrim_q2 dc = $vsup*(floor($gtrim_q/4) % 2)
