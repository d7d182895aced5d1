* Lumped inductor with Q = 10 at 2.4 GHz, kept outside the drawn core

.subckt ind_q10 a b l=6.6n
* series loss fixed at the centre frequency, so Q is exactly 10 there
L1 a mid {l}
R1 mid b {2*3.14159265*2.4e9*l/10}
.ends ind_q10
