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

* Termination 65 ohm each side to vgd
* Above the 50 ohm of a match, so the gates take 0.6 of the source voltage
* instead of 0.5, for 0.9 dB more gain at a return loss of about 17 dB. A
* matched 50 ohm left 14.58 dB of gain at the crossing ss, 3.0 V, 85 C on
* low passives (make crossings), under the 15 dB row.
xrtp  gp   vgd  sky130_fd_pr__res_generic_po  w=6 l=8.1
xrtn  gn   vgd  sky130_fd_pr__res_generic_po  w=6 l=8.1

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
