* Rollett K of the differential two-port after an sp analysis; K counts as 0 where |delta| >= 1
let d11 = (S_1_1 - S_1_2 - S_2_1 + S_2_2)/2
let d12 = (S_1_3 - S_1_4 - S_2_3 + S_2_4)/2
let d21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
let d22 = (S_3_3 - S_3_4 - S_4_3 + S_4_4)/2
let delta = d11*d22 - d12*d21
let rollett = (1 - mag(d11)^2 - mag(d22)^2 + mag(delta)^2)/(2*mag(d12*d21))
let kworst = vecmin(rollett*(mag(delta) lt 1))
