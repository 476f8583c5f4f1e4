* matched 6 dB pi attenuator on the p path and 3 dB on the n path, 50 ohm ports

v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50

* 6 dB
r1 in_p 0 150.476024
r2 in_p out_p 37.351877
r3 out_p 0 150.476024

* 3 dB
r4 in_n 0 292.402180
r5 in_n out_n 17.614794
r6 out_n 0 292.402180

.control
sp lin 5 1g 5g
set wr_singlescale
set wr_vecnames
wrdata attenuator_pair.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4
+ S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
