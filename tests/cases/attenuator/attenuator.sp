series 50 ohm and shunt 200 ohm attenuator between 50 ohm ports
* S11 = 2/7, S22 = 1/7, S21 = S12 = 4/7, so mu = 5/3 and mu from the input side 3/2
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in out 50
r2 out 0 200
.control
set wr_vecnames
set wr_singlescale
set numdgt=16
sp dec 2 1e7 2e10
wrdata sp_sweep.txt s_1_1 s_1_2 s_2_1 s_2_2
sp lin 1 2e10 2e10
wrdata sp_edge.txt s_1_1 s_1_2 s_2_1 s_2_2
sp lin 5 2.40e9 2.48e9
wrdata sp_band.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
