* toy_leaf, extracted alone
.subckt toy_leaf a b c vss
X0 n a b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X1 b c n vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
Cw0 a n 10f
Cw1 a vss 2e-14
Cw2 b vss 5f
Cw3 a b 2f
Cw4 n vss 3f
Cw5 a c 1f
Cw6 c vss 4f
.ends toy_leaf
