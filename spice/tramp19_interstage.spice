* ============================================================================
* tramp19_interstage.spice    Driver tanks, coupling and output gate feed
* ============================================================================

.subckt tramp19_interstage vdd dp dn gp gn vgo vss

* Driver tanks
* The halves of the centre-tapped coil, 4.58 nH at k 0.9, give 8.7 nH a side
* in the differential mode, which puts the peak of Sdd21 at 1.90 GHz on the
* extracted core (sparam bench, signoff sim signoff/tramp19.toml sparam
* --corner tt, 1.904 GHz with separate coils and with this one). The 10.5 nH
* of the schematic left it at 1.73 GHz there, mostly from the neutralization
* MIMs on the output gates and the driver's drain wiring.
* The pair's common source swings at 2f and drives a common-mode 2f current
* into both tanks. With a separate coil a side it dipped both output gates at
* 2f, and the thin drain-gate peak reached 2.19 V at +6 dBm at
* ff_3v6_hot_high. The coupled coil holds that common mode low, and the
* shunts then bound the swing. They were 558 ohm (l=2.2) before the merged
* netlist carried the output stage's gate paths, which lowered the gate swing
* and left 15.07 dB of gain at ff_3v6_hot. About 620 ohm (l=2.6) gives
* 15.58 dB there and 1.88 V of thin drain-gate peak at +6 dBm at
* ff_3v6_hot_high. l=3.0 gave 16.0 dB and 1.94 V (sparam and overdrive
* benches on the extracted core).
xld   dp   dn   vdd  tramp19_coil_ct  l=4.5789n k=0.9
xrpp  vdd  dp   vss  sky130_fd_pr__res_high_po  w=2 l=2.6
xrpn  vdd  dn   vss  sky130_fd_pr__res_high_po  w=2 l=2.6

* Coupling 2 x 27x27 um MIM, 3 pF: 4 x the output gate capacitance
xccp1 dp   gp   sky130_fd_pr__cap_mim_m3_1  w=27 l=27
xccp2 dp   gp   sky130_fd_pr__cap_mim_m3_1  w=27 l=27
xccn1 dn   gn   sky130_fd_pr__cap_mim_m3_1  w=27 l=27
xccn2 dn   gn   sky130_fd_pr__cap_mim_m3_1  w=27 l=27

* Gate feed 2 kohm from vgo: 7.4 ns with the gate line
xrfp  vgo  gp   vss  sky130_fd_pr__res_high_po  w=1 l=5
xrfn  vgo  gn   vss  sky130_fd_pr__res_high_po  w=1 l=5

* Wire estimates
cw_dp   dp   vss  40f
cw_dn   dn   vss  40f
cw_vgo  vgo  vss  30f
.ends tramp19_interstage
