* ============================================================================
* tramp19_gate_bias.spice    Replica gate bias for driver and output stage
* ============================================================================

.subckt tramp19_gate_bias vdd iref vcg vgd vtb vgo vss

* ============================================================================
* Driver replica
* ============================================================================

* Pair over tail replica
* iref runs down both diodes, so the main tail sits at VDS = vtb like its
* replica and stays saturated at every corner. Note that vgd is two strong
* VGS above vss and reaches 3.34 V at ss_3v0_hot, above vdd, so whatever
* drives iref needs that compliance.
xmpr   iref iref vtb  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=0.5   nf=2   ad=1.45   as=2.9    pd=10.58   ps=21.16    $ 1/28 of the 280/0.5 pair, two 5 um fingers like it
xmtr   vtb  vtb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=2.1  l=1     nf=1   ad=0.609  as=0.609  pd=4.78    ps=4.78     $ 1/70 of the 140/1 tail, see below

* The 2 um single finger carries about 4 % less per um than the 5 um fingers
* of the tail. Every vtb unit is widened to 2.1 um, which gives 3.5 mA in the
* tail at tt and keeps the copies below at iref.

* vgd isolation
* No DC reaches the pair gates, so vgd equals v(iref). The 2.3 kohm keeps the
* input network's decoupling off the replica node.
xrgd   iref vgd  vss  sky130_fd_pr__res_high_po  w=1  l=6

* Copies of iref
xmnp   pg   vtb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=2.1  l=1     nf=1   ad=0.609  as=0.609  pd=4.78    ps=4.78     $ into the pfet diode
xmnl   ls   vtb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=2.1  l=1     nf=1   ad=0.609  as=0.609  pd=4.78    ps=4.78     $ through the level shift
xmnf   vgo  vtb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=4.2  l=1     nf=2   ad=0.609  as=1.218  pd=4.78    ps=9.56     $ 2 units, follower bias

* vtb decoupling
* The tail drain carries the common mode at 2f. Without this capacitor the
* tail's gate-drain capacitance moves vtb by a large part of that swing.
xctb   vtb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ============================================================================
* Output stage replica loop
* ============================================================================

* pfet mirror
* Units of 20/2 at gm/ID 5 (vdsat 0.31 V at tt). The diode is trimmed 2.5 %
* narrow to give 3.0 mA per output half at tt.
xmpp   pg   pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=39   l=2     nf=4   ad=5.655  as=8.483  pd=40.16   ps=60.24    $ 2 units
xmpd   d    pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=100  l=2     nf=10  ad=14.5   as=17.4   pd=102.9   ps=123.48   $ 5 units, 125 uA into D

* Replica stack at 1/40
* The level shift takes 50 uA of the 125 uA, leaving 75 uA for the stack.
* The cascode gets 4 fingers instead of 3. The main cascode drain sits at
* vdd and this one at D, and the extra width offsets the DIBL difference that
* otherwise puts the replica mid node up to 52 mV under the main one.
xmr1   mr   vgo  vss  vss  sky130_fd_pr__nfet_01v8        w=10   l=0.15  nf=2   ad=1.45   as=2.9    pd=10.58   ps=21.16    $ 2 fingers of M1, gm/ID 14.5
xmr2   d    vcg  mr   vss  sky130_fd_pr__nfet_g5v0d10v5  w=40   l=0.5   nf=4   ad=5.8    as=8.7    pd=41.16   ps=61.74    $ 4 fingers of M2

* Level shift, 9 kohm at 50 uA
* The 0.45 V shift centres D between the main mid voltage plus 0.3 V at
* ff_3v6_hot and vdd less the pfet vdsat at ss_3v0_cold. The bypass holds ls
* low in impedance above 10 MHz, because without it the probe below reads
* the ls to follower-gate impedance ratio, near 0 dB around 1 GHz.
xrls   d    ls   vss  sky130_fd_pr__res_high_po  w=1  l=26.5
xcls   d    ls   sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* Loop-gain probe of the bias_loop bench
* Carries no current. The forward path starts at fg, so the loop gain with
* this source injecting is -v(ls)/v(fg).
vloop  ls   fg   dc 0  ac 0

* Source follower
xmf    vdd  fg   vgo  vss  sky130_fd_pr__nfet_g5v0d10v5  w=20   l=0.5   nf=2   ad=2.9    as=5.8    pd=20.58   ps=41.16    $ gm/ID 12 at 90 uA

* Loop compensation on D
xcc1   d    vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcc2   d    vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcc3   d    vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcc4   d    vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcc5   d    vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcc6   d    vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ============================================================================
* Pull-downs
* ============================================================================

* Amplifier off without iref
* The vtb and ls pull-downs each take 1.5 to 2 uA, which the widths above
* already absorb.
xrpgd  iref vtb  vss  sky130_fd_pr__res_high_po  w=0.35  l=500
xrptb  vtb  vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=1000
xrpls  ls   vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=1000
xrpgo  vgo  vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=500

* ============================================================================
* Wiring
* ============================================================================

cw_iref  iref  vss  10f   $ wire estimate
cw_vgd   vgd   vss  10f   $ wire estimate
cw_vtb   vtb   vss  30f   $ wire estimate
cw_pg    pg    vss  10f   $ wire estimate
cw_d     d     vss  20f   $ wire estimate
cw_mr    mr    vss  5f    $ wire estimate
cw_ls    ls    vss  5f    $ wire estimate
cw_fg    fg    vss  5f    $ wire estimate
cw_vgo   vgo   vss  30f   $ wire estimate

.ends tramp19_gate_bias
