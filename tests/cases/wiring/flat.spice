* toy, extracted flat with toy_leaf placed as xleaf in mid gate vss and a mim on gate
.subckt toy in out vss
X0 xleaf_n in mid vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X1 out in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 mid gate xleaf_n vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X3 gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw0 in xleaf_n 10f
Cw1 in vss 2e-14
Cw2 mid vss 5f
Cw3 in mid 2f
Cw4 xleaf_n vss 3f
Cw5 in vss
+ 12f
Cw6 in out 50f
Cw7 mid vss 4f
Cw8 out vss 6f
Cw9 mid in 1f
Cw10 out xleaf_n 0.3f
Cw11 in gate 1.4f
Cw12 gate vss 4f
Cw13 gate vss 2f
.ends toy
