* ============================================================================
* tramp19_driver.spice    Driver pair on a mirrored tail source
* ============================================================================
* The tail bounds the swing of the tanks, so the thin output gates stay
* within their oxide limit however hard the input is driven.

.subckt tramp19_driver gp gn vtb dp dn vss

* Device geometry
.param wfp=5  nfp=56  lp=0.5
.param wft=5  nft=140 lt=0.5
.param sd=0.5

* Pair 280/0.5: 1.75 mA each, gm/ID 10.5 with the source 1.4 V up
* (gm/ID table, vsb 1.2 V), switches fully at 0.3 V differential
xmp  dp    gp    tail  vss  sky130_fd_pr__nfet_g5v0d10v5  w={wfp*nfp} l={lp} nf={nfp}
+ ad={nfp/2*wfp*sd} as={(nfp/2+1)*wfp*sd} pd={nfp*(wfp+sd)} ps={(nfp+2)*(wfp+sd)}
xmn  dn    gn    tail  vss  sky130_fd_pr__nfet_g5v0d10v5  w={wfp*nfp} l={lp} nf={nfp}
+ ad={nfp/2*wfp*sd} as={(nfp/2+1)*wfp*sd} pd={nfp*(wfp+sd)} ps={(nfp+2)*(wfp+sd)}

* Tail 700/0.5: 70 x iref, 3.5 mA at gm/ID 10. The low overdrive keeps vtb,
* and with it the pair's gate level, low enough for a pfet reference mirror
* at 3.0 V. The replica diode of the gate bias holds the tail at VDS = vtb.
xmt  tail  vtb   vss   vss  sky130_fd_pr__nfet_g5v0d10v5  w={wft*nft} l={lt} nf={nft}
+ ad={nft/2*wft*sd} as={(nft/2+1)*wft*sd} pd={nft*(wft+sd)} ps={(nft+2)*(wft+sd)}

.ends tramp19_driver
