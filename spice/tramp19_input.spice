* ============================================================================
* tramp19_input.spice    Input coupling and 100 ohm termination
* ============================================================================

.subckt tramp19_input inp inn gp gn vgd vss

* Coupling 4 x 30x30 um MIM, 7.2 pF: 12 ohm at 1.9 GHz
xccp1 inp  gp   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xccp2 inp  gp   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xccp3 inp  gp   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xccp4 inp  gp   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xccn1 inn  gn   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xccn2 inn  gn   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xccn3 inn  gn   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xccn4 inn  gn   sky130_fd_pr__cap_mim_m3_1  w=30 l=30

* Termination 50 ohm each side to vgd
xrtp  gp   vgd  sky130_fd_pr__res_generic_po  w=6 l=6.25
xrtn  gn   vgd  sky130_fd_pr__res_generic_po  w=6 l=6.25

* vgd decoupling 4 x 30x30 um MIM, 7.2 pF
xcd1  vgd  vss  sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcd2  vgd  vss  sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcd3  vgd  vss  sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcd4  vgd  vss  sky130_fd_pr__cap_mim_m3_1  w=30 l=30

* Wire estimates
cw_inp  inp  vss  40f
cw_inn  inn  vss  40f
cw_gp   gp   vss  20f
cw_gn   gn   vss  20f
.ends tramp19_input
