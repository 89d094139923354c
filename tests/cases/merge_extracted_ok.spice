* pair, extracted by Magic
.subckt pair in cas out vss
X0 mid in vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 vss in mid vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 out cg mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
+ mult=1
X3 cas cg sky130_fd_pr__res_generic_po w=4 l=0.42
Cw0 in vss 1.5e-15
Cw1 mid out 2f
Cw2 cg vss 0.25fF
C3 out vss 1e-16
.ends pair
