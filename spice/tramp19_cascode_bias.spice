* ============================================================================
* tramp19_cascode_bias.spice    Cascode gate decoupling of the output stage
* ============================================================================

.subckt tramp19_cascode_bias vdd vcg vss

* Port vdd
* vcg is set and driven in the gate bias, which sees iref and pulls the line
* to vss without it. vdd is unused here and stays a port so that every deck
* that wires the blocks by hand keeps its line.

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

.ends tramp19_cascode_bias
