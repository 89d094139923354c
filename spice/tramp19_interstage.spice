* ============================================================================
* tramp19_interstage.spice    Driver tanks, coupling and output gate feed
* ============================================================================

.subckt tramp19_interstage vdd dp dn gp gn vgo vss

* Driver tanks: coil tunes the output gate load, 700 ohm shunt bounds the swing
* 8.7 nH puts the peak of Sdd21 at 1.90 GHz on the extracted core (sparam
* bench, signoff sim signoff/tramp19.toml sparam --corner tt). The 10.5 nH
* of the schematic left it at 1.73 GHz there, mostly from the neutralization
* MIMs on the output gates and the driver's drain wiring.
xldp  vdd  dp   tramp19_coil  l=8.7n
xldn  vdd  dn   tramp19_coil  l=8.7n
xrpp  vdd  dp   vss  sky130_fd_pr__res_high_po  w=2 l=3.08
xrpn  vdd  dn   vss  sky130_fd_pr__res_high_po  w=2 l=3.08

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
