* ============================================================================
* tramp19_output_stage.spice    Stacked thin-oxide and cascode output pair
* ============================================================================
* Each half is a thin nfet_01v8 common-source device (M1) under two parallel
* nfet_g5v0d10v5 cascodes (M2). The cascodes take the drain swing, so M1 sees
* vcg less the cascode's gate-source voltage at most. No tail source: the
* pair idles just above threshold and the current follows the drive.

.subckt tramp19_output_stage gp gn vcg dp dn vss

* Device geometry
.param wf1=5    nf1=80  l1=0.15
.param wf2=10   nf2=60  l2=0.5
.param sd1=0.29 sd2=0.5

* Positive half
* M1 400/0.15: 3.9 mA idle (quiescent bench, extracted core), 80 mA at vgs 1.3 V
* M2 2 x 600/0.5: holds mid above 0.5 V at 80 mA
* rg: damps each cascode gate against the vcg line. The body is drawn
* w=30 l=0.65 (1.04 ohm), which LVS holds the schematic to. With the gate
* fingers distributed (make extracted, layout/rc_network.py at the kit's
* typical 48.2 ohm/sq) Magic's rc extraction gives 11.47 ohm from the vcg
* port to the cascode gates of cgp, every gate joined: the body, 2.54 ohm of
* half the vcg line, and the heads, trunk, gate lines and fingers. Both
* extracted netlists carry the path beyond the body from that network.
xm1p  midp  gp    vss   vss  sky130_fd_pr__nfet_01v8       w={wf1*nf1} l={l1} nf={nf1}
+ ad={nf1/2*wf1*sd1} as={(nf1/2+1)*wf1*sd1} pd={nf1*(wf1+sd1)} ps={(nf1+2)*(wf1+sd1)}
xm2p1 dp    cgp   midp  vss  sky130_fd_pr__nfet_g5v0d10v5  w={wf2*nf2} l={l2} nf={nf2}
+ ad={nf2/2*wf2*sd2} as={(nf2/2+1)*wf2*sd2} pd={nf2*(wf2+sd2)} ps={(nf2+2)*(wf2+sd2)}
xm2p2 dp    cgp   midp  vss  sky130_fd_pr__nfet_g5v0d10v5  w={wf2*nf2} l={l2} nf={nf2}
+ ad={nf2/2*wf2*sd2} as={(nf2/2+1)*wf2*sd2} pd={nf2*(wf2+sd2)} ps={(nf2+2)*(wf2+sd2)}
xrgp  vcg   cgp   sky130_fd_pr__res_generic_po  w=30 l=0.65

* Neutralization
* The cascode's finger straps put about 160 fF between each drain and its
* mid node. With M1's gate-drain capacitance that feeds the drain back to the
* gate, and the extracted stage fell below Rollett k = 1 near 1.65 GHz. A MIM
* from each gate to the other half's mid node cancels M1's gate-drain charge.
* 80 to 120 fF all held k above 7 with 5 ohm of cascode gate resistance.
xcnp  gp    midn  sky130_fd_pr__cap_mim_m3_1  w=24 l=1.92
xcnn  gn    midp  sky130_fd_pr__cap_mim_m3_1  w=24 l=1.92

* Negative half
xm1n  midn  gn    vss   vss  sky130_fd_pr__nfet_01v8       w={wf1*nf1} l={l1} nf={nf1}
+ ad={nf1/2*wf1*sd1} as={(nf1/2+1)*wf1*sd1} pd={nf1*(wf1+sd1)} ps={(nf1+2)*(wf1+sd1)}
xm2n1 dn    cgn   midn  vss  sky130_fd_pr__nfet_g5v0d10v5  w={wf2*nf2} l={l2} nf={nf2}
+ ad={nf2/2*wf2*sd2} as={(nf2/2+1)*wf2*sd2} pd={nf2*(wf2+sd2)} ps={(nf2+2)*(wf2+sd2)}
xm2n2 dn    cgn   midn  vss  sky130_fd_pr__nfet_g5v0d10v5  w={wf2*nf2} l={l2} nf={nf2}
+ ad={nf2/2*wf2*sd2} as={(nf2/2+1)*wf2*sd2} pd={nf2*(wf2+sd2)} ps={(nf2+2)*(wf2+sd2)}
xrgn  vcg   cgn   sky130_fd_pr__res_generic_po  w=30 l=0.65
.ends tramp19_output_stage
