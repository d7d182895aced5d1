resistive 2-port wrdata check
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in out 100
r2 out 0 200
.sp lin 3 2.3e9 2.5e9
.control
set wr_singlescale
set wr_vecnames
run
wrdata resistive_2port.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
