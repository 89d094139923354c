* ============================================================================
* tramp19_driver.spice    Neutralised driver pair on a segmented tail
* ============================================================================
* The tail bounds the swing of the tanks, so the thin output gates stay
* within their oxide limit however hard the input is driven, and the output
* power steps with the tail current that is switched on.

.subckt tramp19_driver gp gn t0 t1 t2 t3 t4 t5 t6 t7 dp dn vss

* Device geometry
.param wfp=5    nfp=56  lp=0.5
.param wft=5.83 lt=0.5
.param sdw=0.5

* Pair 280/0.5: 1.75 mA each, gm/ID 10.5 with the source 1.4 V up
* (gm/ID table, vsb 1.2 V), switches fully at 0.3 V differential
xmp  dp    gp    tail  vss  sky130_fd_pr__nfet_g5v0d10v5  w={wfp*nfp} l={lp} nf={nfp}
+ ad={nfp/2*wfp*sdw} as={(nfp/2+1)*wfp*sdw} pd={nfp*(wfp+sdw)} ps={(nfp+2)*(wfp+sdw)}
xmn  dn    gn    tail  vss  sky130_fd_pr__nfet_g5v0d10v5  w={wfp*nfp} l={lp} nf={nfp}
+ ad={nfp/2*wfp*sdw} as={(nfp/2+1)*wfp*sdw} pd={nfp*(wfp+sdw)} ps={(nfp+2)*(wfp+sdw)}

* Neutralising pair, cross-coupled
* Half the pair's width with both diffusions on the far drain, so its two
* overlaps equal the pair's gate-drain overlap and see the same gate to
* diffusion voltage. Its gate stays at least a threshold under its
* diffusions at full drive, so it never conducts. With the tail off it
* cancels the input's feedthrough to the tanks, which would otherwise sit
* level with the lowest power level.
xmxp dn    gp    dn    vss  sky130_fd_pr__nfet_g5v0d10v5  w={wfp*nfp/2} l={lp} nf={nfp/2}
+ ad={nfp/4*wfp*sdw} as={(nfp/4+1)*wfp*sdw} pd={nfp/2*(wfp+sdw)} ps={(nfp/2+2)*(wfp+sdw)}
xmxn dp    gn    dp    vss  sky130_fd_pr__nfet_g5v0d10v5  w={wfp*nfp/2} l={lp} nf={nfp/2}
+ ad={nfp/4*wfp*sdw} as={(nfp/4+1)*wfp*sdw} pd={nfp/2*(wfp+sdw)} ps={(nfp/2+2)*(wfp+sdw)}

* Tail segments
* 30 half-unit cells of four 5.83 um fingers (23.32 um, 117 uA), 699.6 um
* and 3.5 mA in all at the tail replica's current density. Each segment has
* its own gate line, switched as a thermometer code, and level k has
* segments 0 to k on. The top segments are larger than an even 2.7 dB
* spacing asks, because the output stage compresses at 3.0 V on the ss
* corners: with 6 and 8 cells there the step from level 6 to 7 read 1.09 dB
* (steps bench at ss_3v0_hot, extracted core).
xmt0 tail  t0    vss   vss  sky130_fd_pr__nfet_g5v0d10v5  w={12*wft} l={lt} nf=12
+ ad={6*wft*sdw} as={7*wft*sdw} pd={12*(wft+sdw)} ps={14*(wft+sdw)}              $ 3 cells, 1.5 units on
xmt1 tail  t1    vss   vss  sky130_fd_pr__nfet_g5v0d10v5  w={4*wft} l={lt} nf=4
+ ad={2*wft*sdw} as={3*wft*sdw} pd={4*(wft+sdw)} ps={6*(wft+sdw)}                $ 1 cell, 2 units on
xmt2 tail  t2    vss   vss  sky130_fd_pr__nfet_g5v0d10v5  w={8*wft} l={lt} nf=8
+ ad={4*wft*sdw} as={5*wft*sdw} pd={8*(wft+sdw)} ps={10*(wft+sdw)}               $ 2 cells, 3 units on
xmt3 tail  t3    vss   vss  sky130_fd_pr__nfet_g5v0d10v5  w={8*wft} l={lt} nf=8
+ ad={4*wft*sdw} as={5*wft*sdw} pd={8*(wft+sdw)} ps={10*(wft+sdw)}               $ 2 cells, 4 units on
xmt4 tail  t4    vss   vss  sky130_fd_pr__nfet_g5v0d10v5  w={8*wft} l={lt} nf=8
+ ad={4*wft*sdw} as={5*wft*sdw} pd={8*(wft+sdw)} ps={10*(wft+sdw)}               $ 2 cells, 5 units on
xmt5 tail  t5    vss   vss  sky130_fd_pr__nfet_g5v0d10v5  w={16*wft} l={lt} nf=16
+ ad={8*wft*sdw} as={9*wft*sdw} pd={16*(wft+sdw)} ps={18*(wft+sdw)}              $ 4 cells, 7 units on
xmt6 tail  t6    vss   vss  sky130_fd_pr__nfet_g5v0d10v5  w={20*wft} l={lt} nf=20
+ ad={10*wft*sdw} as={11*wft*sdw} pd={20*(wft+sdw)} ps={22*(wft+sdw)}            $ 5 cells, 9.5 units on
xmt7 tail  t7    vss   vss  sky130_fd_pr__nfet_g5v0d10v5  w={44*wft} l={lt} nf=44
+ ad={22*wft*sdw} as={23*wft*sdw} pd={44*(wft+sdw)} ps={46*(wft+sdw)}            $ 11 cells, 15 units on

.ends tramp19_driver
