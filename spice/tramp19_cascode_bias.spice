* ============================================================================
* tramp19_cascode_bias.spice    Cascode gate bias divider for the output stage
* ============================================================================

.subckt tramp19_cascode_bias vdd vcg vss

* Divider, 2/3 of vdd
* Three equal units of about 7 kohm, so the ratio holds over the poly corners.
* The 4.7 kohm Thevenin resistance and the 23.6 pF bank give 110 ns at tt.
xrtop   vdd  vcg  vss  sky130_fd_pr__res_high_po  w=2  l=42
xrbot1  vcg  div  vss  sky130_fd_pr__res_high_po  w=2  l=42
xrbot2  div  vss  vss  sky130_fd_pr__res_high_po  w=2  l=42

* Decoupling, 13 x 1.8 pF
* Sized for the common-mode cascode gate current at full drive, with 20 pF
* or more needed. The bank reads 20.9 pF at the low cap corner.
xcd1    vcg  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcd2    vcg  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcd3    vcg  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcd4    vcg  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcd5    vcg  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcd6    vcg  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcd7    vcg  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcd8    vcg  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcd9    vcg  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcd10   vcg  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcd11   vcg  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcd12   vcg  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcd13   vcg  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* Wiring
cw_vcg  vcg  vss  50f    $ wire estimate
cw_div  div  vss  5f     $ wire estimate

.ends tramp19_cascode_bias
