* pair, extracted by Magic
.subckt pair in out vss
X0 mid__1 in__1 vss__1 vss__1 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 mid__2 in__2 vss__1 vss__2 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 out__1 in__1 mid__1 vss__3
+ sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
Rw0 vss vss__1 4
Rw1 vss__1 vss__2 8
Rw2 vss vss__2 24
Rw3 vss__2 vss__3 30
Rw4 mid__1 mid__2 0.1
Rw5 in in__1 2
Rw6 in in__2 2
Rw7 out out__1 0.5
Cw0 in vss 1.5e-15
.ends pair
