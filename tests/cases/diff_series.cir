differential series RL through, 4-port
* ports: 1 in_p, 2 in_n, 3 out_p, 4 out_n
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50
rp in_p mid_p 50
lp mid_p out_p 3.3157e-9
rn in_n mid_n 50
ln mid_n out_n 3.3157e-9
.sp lin 3 2.3e9 2.5e9
.control
set wr_singlescale
set wr_vecnames
run
wrdata diff_series.txt S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4
.endc
.end
