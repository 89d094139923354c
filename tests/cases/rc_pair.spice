* pair, extracted by Magic with wire resistance
.subckt pair in cas out vss
X0 mid__1 in__t0 vss__1 vss__b1 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X1 vss__2 in__t1 mid__1 vss__b1 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.15
X2 mid__2 in__t2 vss__2 vss__b2 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X3 vss__3 in__t3 mid__2 vss__b2 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.15
X4 vss__3 vss__3 vss__3 vss__b2 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.15
X5 out__1 cg__t0 mid__3 vss__b1 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X6 mid__3 cg__t1 out__1 vss__b1 sky130_fd_pr__nfet_g5v0d10v5 ad=0 pd=0 as=1 ps=4 w=2 l=0.5
X7 out__2 cg__t2 mid__4 vss__b2 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X8 mid__4 cg__t3 out__2 vss__b2 sky130_fd_pr__nfet_g5v0d10v5 ad=0 pd=0 as=1 ps=4 w=2 l=0.5
X9 cas cg__0 sky130_fd_pr__res_generic_po w=4 l=0.42
Rw0 in in__a 1
Rw1 in__a in__b 2
Rw2 in__a in__t0 371.333333
Rw3 in__a in__t1 371.333333
Rw4 in__b in__t2 371.333333
Rw5 in__b in__t3 371.333333
Rw6 in__a in__c 0.5
Rw7 in__b in__d 0.5
Rw8 in__c in__t0 371.333333
Rw9 in__c in__t1 371.333333
Rw10 in__d in__t2 371.333333
Rw11 in__d in__t3 371.333333
Rw12 cg__0 cg__a 1.5
Rw13 cg__a cg__t0 106.4
Rw14 cg__a cg__t1 106.4
Rw15 cg__a cg__t2 106.4
Rw16 cg__a cg__t3 106.4
Rw17 cg__a cg__e 2
Rw18 cg__e cg__t0 106.4
Rw19 cg__e cg__t1 106.4
Rw20 cg__e cg__t2 106.4
Rw21 cg__e cg__t3 106.4
Rw22 vss vss__1 0.2
Rw23 vss vss__2 0.3
Rw24 vss vss__3 0.4
Rw25 mid__1 mid 0.1
Rw26 mid__2 mid 0.1
Rw27 mid mid__3 0.2
Rw28 mid mid__4 0.2
Rw29 out out__1 0.5
Rw30 out out__2 0.5
Rw31 vss__b1 vss__b2 40
Rw32 vss__b1 vss__1 60
Cw0 in__t0 mid__1 1e-15
Cw1 in__b vss 2e-15
Cw2 mid out 3e-15
Cw3 cg__a vss 0.5e-15
Cw4 vss__b1 out__1 0.25e-15
.ends pair
