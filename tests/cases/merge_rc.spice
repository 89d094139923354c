* pair, extracted by Magic
.subckt pair in cas out vss
X0 mid__1 in__1 vss__1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 vss__2 in__2 mid__2 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 out__1 cg__1 mid__3 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X3 cas cg__2 sky130_fd_pr__res_generic_po w=4 l=0.42
Rw0 vss vss__1 0.2
Rw1 vss vss__2 0.2
Rw2 mid__1 mid__2 0.1
Rw3 mid__2 mid__3 0.3
Rw4 out out__1 0.5
Rw5 in in__1 2
Rw6 in in__2 2
Rw7 cg__2 cg__1 3
Cw0 in vss 1.5e-15
.ends pair
