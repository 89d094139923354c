* ============================================================================
* tramp19_output_network.spice    Drain coil, DC blocks, balun and harmonic trap
* ============================================================================
* The lattice balun (L and C of Z0 = 71 ohm at 1.9 GHz) turns the 50 ohm
* load into 100 ohm between the drains. The coupled drain coil feeds both
* drains from vddpa, tunes out the drain capacitance and holds the common
* mode low, which the balun leaves open. A trap on the drains' common mode
* keeps their second and fourth harmonics, which the balun would pass, off
* the load.

.subckt tramp19_output_network vddpa dp dn out vss

* Drain coil
* Retuned for the trap's MIM stacks, which add about 1.65 pF a side at f0
* (signoff sim signoff/tramp19.toml full and overdrive, extracted core).
* 1.3 nH gives the most power at tt. With 3.0 mA of idle a half it took the
* thin drain-gate peak at +6 dBm at ff_3v6_hot_high to 1.927 V, and 1.2 nH
* was used. With 3.9 mA it reads 1.894 V there, and against 1.2 nH it gives
* 18.71 against 18.61 dBm at tt and 32.1 against 29.5 % of drain efficiency
* at ff_3v6_hot.
xld   dp   dn   vddpa  tramp19_coil_ct  l=1.3n k=0.85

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

* Common-mode trap
* Both drains reach tx through their MIM stacks, so tx is a virtual ground
* of the differential mode, which sees the stacks alone. A coil of its own
* in each drain's trap turned inductive at 3f instead. For the common mode
* each drain sees its stack in series with twice the network from tx to
* vss, xlt parallel to xly and xcy, which has zeros at 2f and 4f and a pole
* between them. The zeros are placed at low MIM with the wire estimates
* included (zcm_2f_ohm 0.59 and zcm_4f_ohm 0.56 at ff_3v6_hot, signoff sim
* signoff/tramp19.toml cm_impedance, extracted core).
* Low MIM is the corner whose residual would oppose the drains. Their own
* common-mode impedance at 2f is inductive at every corner (zd_2f_im_ohm
* 4.16 ohm at tt, 4.02 at ss_3v0_hot, 4.50 at ff_3v6_hot, same run), while
* the trap tunes highest at low MIM. At every other corner the trap's
* residual is inductive as well and cannot resonate with the drains.
xlt   tx   vss  tramp19_coil  l=0.502n
xly   ty   vss  tramp19_coil  l=1.2n
xcy   tx   ty   sky130_fd_pr__cap_mim_m3_1  w=14.66 l=14.66

* Trap MIM stacks, 4.39 and 2.19 pF at low MIM, 1.46 pF in series
* One MIM from drain to tx would carry vddpa and the drain swing past the
* kit's 5 V. xrtp and xrtn hold the middle of each stack at the DC of tx,
* so the upper MIM takes the DC and a third of the swing. At +6 dBm the
* upper MIM peaks at 4.65 V and the lower at 2.15 V (ff_3v6_cold, scratch
* copy of the overdrive deck saving the stack nodes, extracted core). The
* 10 kohm is 300 times the reactance of the lower MIM at f0.
xctp1 dp   tpm  sky130_fd_pr__cap_mim_m3_1  w=49.58 l=49.58
xctp2 tpm  tx   sky130_fd_pr__cap_mim_m3_1  w=35.04 l=35.04
xrtp  tpm  tx   vss  sky130_fd_pr__res_high_po  w=1  l=30
xctn1 dn   tnm  sky130_fd_pr__cap_mim_m3_1  w=49.58 l=49.58
xctn2 tnm  tx   sky130_fd_pr__cap_mim_m3_1  w=35.04 l=35.04
xrtn  tnm  tx   vss  sky130_fd_pr__res_high_po  w=1  l=30

* Wire estimates
cw_bp   bp   vss  40f
cw_bn   bn   vss  40f
cw_out  out  vss  40f
cw_tx   tx   vss  40f
cw_ty   ty   vss  40f
.ends tramp19_output_network
