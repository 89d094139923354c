* ============================================================================
* tramp19_interstage.spice    Driver tanks, coupling and output gate feed
* ============================================================================

.subckt tramp19_interstage vdd dp dn gp gn vgo vss

* Driver tanks
* The halves of the centre-tapped coil, 3.6 nH at k 0.9, put the peak of
* Sdd21 at 1.90 GHz on the extracted core (sparam bench at tt, 21.0 dB). The
* drawn driver with its neutralising pair carries 110 fF of drain wiring and
* the pair's two overlaps on each drain, and with the earlier 4.58 nH the
* peak sat at 1.70 GHz (signoff sim signoff/tramp19.toml sparam --corner tt).
* The pair's common source swings at 2f and drives a common-mode 2f current
* into both tanks. With a separate coil a side it dipped both output gates at
* 2f, and the thin drain-gate peak reached 2.19 V at +6 dBm at
* ff_3v6_hot_high. The coupled coil holds that common mode low, and the
* shunts then bound the swing. With the tanks retuned on the neutralised
* driver, 620 ohm (l=2.6) gave a thin drain-gate peak of 1.955 V at +6 dBm at
* ff_3v6_hot_high, and 575 ohm (l=2.4) gives 1.919 V there, for 15.95 dBm at
* ss_3v0_hot (overdrive and full benches, extracted core).
xld   dp   dn   vdd  tramp19_coil_ct  l=3.6n k=0.9
xrpp  vdd  dp   vss  sky130_fd_pr__res_high_po  w=2 l=2.4
xrpn  vdd  dn   vss  sky130_fd_pr__res_high_po  w=2 l=2.4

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
