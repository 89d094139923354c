* ============================================================================
* tramp19_cascode_bias.spice    Cascode gate bias divider for the output stage
* ============================================================================

.subckt tramp19_cascode_bias vdd vcg vss

* Divider, 0.636 of vdd
* Units of one width, so the ratio holds over the poly corners. The top unit
* is 48 um against two of 42 um, which puts vcg at 2.29 V at 3.6 V. At 2/3
* the thin drain-gate peak reached 1.99 V at ff, 3.6 V, 85 C on high passives.
* The 5.1 kohm Thevenin resistance and the 23.6 pF bank give about 120 ns.
xrtop   vdd  vcg  vss  sky130_fd_pr__res_high_po  w=2  l=48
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
