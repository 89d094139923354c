* ============================================================================
* tramp19_output_network.spice    Drain coil, DC blocks and lattice balun
* ============================================================================
* The lattice balun (L and C of Z0 = 71 ohm at 1.9 GHz) turns the 50 ohm
* load into 100 ohm between the drains. The coupled drain coil feeds both
* drains from vddpa, tunes out the drain capacitance and holds the common
* mode low, which the balun leaves open.

.subckt tramp19_output_network vddpa dp dn out vss

* Drain coil
* Retuned on the extracted core with the full bench (signoff sim
* signoff/tramp19.toml full at tt and ss_3v0_hot). 3.0 to 3.3 nH give the
* highest drain efficiency, 51.4 % at tt against 50.5 % at the schematic's
* 3.9 nH, because the drain wiring adds capacitance at both drains.
xld   dp   dn   vddpa  tramp19_coil_ct  l=3.2n k=0.85

* DC blocks 6 x 30x30 um MIM, 10.9 pF each side
xcbp1 dp   bp   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcbp2 dp   bp   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcbp3 dp   bp   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcbp4 dp   bp   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcbp5 dp   bp   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcbp6 dp   bp   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcbn1 dn   bn   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcbn2 dn   bn   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcbn3 dn   bn   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcbn4 dn   bn   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcbn5 dn   bn   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcbn6 dn   bn   sky130_fd_pr__cap_mim_m3_1  w=30 l=30

* Lattice balun
xlbp  bp   out  tramp19_coil  l=5.9n
xlbn  bn   vss  tramp19_coil  l=5.9n
xcl1  bn   out  sky130_fd_pr__cap_mim_m3_1  w=24.3 l=24.3
xcl2  bp   vss  sky130_fd_pr__cap_mim_m3_1  w=24.3 l=24.3

* Wire estimates
cw_bp   bp   vss  40f
cw_bn   bn   vss  40f
cw_out  out  vss  40f
.ends tramp19_output_network
