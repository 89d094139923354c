* ============================================================================
* tramp19_gate_bias.spice    Replica gate bias for driver and output stage
* ============================================================================

.subckt tramp19_gate_bias vdd iref vcg vgd vtb vgo pg vss

* ============================================================================
* Driver replica
* ============================================================================

* Tail replica
* iref enters the tail replica diode, about 1 V above vss, so the reference
* mirror that feeds it keeps its saturation voltage down to a 3.0 V supply.
xmtr   iref iref vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=0.5   nf=2   ad=1.45   as=2.9    pd=10.58   ps=21.16    $ 1/70 of the 700/0.5 tail
xrtb   iref vtb  vss  sky130_fd_pr__res_high_po  w=1  l=6

* Pair over tail replica for vgd
* A pfet copy of iref runs down a pair unit over a tail unit, so the main tail
* sits at VDS = vtb like the bottom diode. vgd is vtb plus one pair VGS with
* body effect, 2.1 V at tt. The pfet copy loses a little current at 3.0 V,
* which moves vgd by a few mV and the tail current not at all.
xmpv   pr   pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=120  l=6     nf=8   ad=30     as=37.5   pd=124     ps=155      $ 2 units, 50 uA
xmpr   pr   pr   prs  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=0.5   nf=2   ad=1.45   as=2.9    pd=10.58   ps=21.16    $ 1/28 of the 280/0.5 pair, two 5 um fingers like it
xmtu   prs  prs  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=0.5   nf=2   ad=1.45   as=2.9    pd=10.58   ps=21.16

* vgd isolation
* No DC reaches the pair gates, so vgd equals v(pr). The 2.3 kohm keeps the
* input network's decoupling off the replica node.
xrgd   pr   vgd  vss  sky130_fd_pr__res_high_po  w=1  l=6

* Copies of iref
* Each copy that feeds a high node is a tail unit under a pair unit, like the
* replica stack. Its tail unit then sits at VDS = vtb, because the 0.5 um
* units otherwise gain 30 % of current from the drain voltage alone.
xmnp   pgc  vtb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=0.5   nf=2   ad=1.45   as=2.9    pd=10.58   ps=21.16    $ into the pfet diode
xmnpc  pg   pr   pgc  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=0.5   nf=2   ad=1.45   as=2.9    pd=10.58   ps=21.16
xmnl   lsc  vtb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=0.5   nf=2   ad=1.45   as=2.9    pd=10.58   ps=21.16    $ through the level shift
xmnlc  ls   pr   lsc  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=0.5   nf=2   ad=1.45   as=2.9    pd=10.58   ps=21.16
xmnf   vgo  vtb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=20   l=0.5   nf=4   ad=2.9    as=4.35   pd=21.16   ps=31.74    $ 2 units, follower bias, vgo too low to cascode

* vtb decoupling
* The tail drain carries the common mode at 2f. Without this capacitor the
* tail's gate-drain capacitance moves vtb by a large part of that swing.
xctb   vtb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ============================================================================
* Output stage replica loop
* ============================================================================

* pfet mirror
* Units of 60/6 at gm/ID 5. L = 6 um keeps each copy within 2 % of its ratio
* with its drain 1 V above the diode's at 3.0 V. The diode is trimmed 2.5 %
* narrow. Six units into D give 3.9 mA per output half at tt (7.74 mA from
* vddpa, quiescent bench, extracted core). Five gave 3.0 mA, and with the
* thin gate fingers distributed the thin drain-gate peak at +6 dBm then read
* 1.902 V at ff_3v6_hot_high. The higher idle lifts the gates' DC level
* (1.880 V there) and the gain (17.6 dB against 15.4 dB at ff_3v6_hot), for
* 2.3 mA more of quiescent current (signoff sim signoff/tramp19.toml
* overdrive sparam quiescent, extracted core).
xmpp   pg   pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=117  l=6     nf=8   ad=29.25  as=36.56  pd=121     ps=151.25   $ 2 units
xmpd   d    pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=360  l=6     nf=24  ad=90     as=97.5   pd=372     ps=403      $ 6 units, 150 uA into D

* Replica stack at 1/40
* The level shift takes 50 uA of the 150 uA, leaving 100 uA for the stack.
* The cascode gets 4 fingers instead of 3. The main cascode drain sits at
* vdd and this one at D, and the extra width offsets the DIBL difference that
* otherwise puts the replica mid node up to 52 mV under the main one.
xmr1   mr   vgo  vss  vss  sky130_fd_pr__nfet_01v8        w=10   l=0.15  nf=2   ad=1.45   as=2.9    pd=10.58   ps=21.16    $ 2 fingers of M1
xmr2   d    vcg  mr   vss  sky130_fd_pr__nfet_g5v0d10v5  w=40   l=0.5   nf=4   ad=5.8    as=8.7    pd=41.16   ps=61.74    $ 4 fingers of M2

* Level shift, 8 kohm at 50 uA
* The 0.40 V shift centres D between the main mid voltage plus 0.3 V at
* ff_3v6_hot and vdd less the pfet vdsat at ss_3v0_cold. The bypass holds ls
* low in impedance above 10 MHz, because without it the probe below reads
* the ls to follower-gate impedance ratio, near 0 dB around 1 GHz.
xrls   d    ls   vss  sky130_fd_pr__res_high_po  w=1  l=23.5
xcls   d    ls   sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* Loop-gain probe of the bias_loop bench
* Carries no current. The forward path starts at fg, so the loop gain with
* this source injecting is -v(ls)/v(fg).
vloop  ls   fg   dc 0  ac 0

* Source follower
xmf    vdd  fg   vgo  vss  sky130_fd_pr__nfet_g5v0d10v5  w=20   l=0.5   nf=2   ad=2.9    as=5.8    pd=20.58   ps=41.16    $ gm/ID 12 at 90 uA

* Loop compensation on D
* One MIM. Six held the loop's unity gain near 9 MHz, and at full drive D
* was still settling 45 ns after the drive started, so the full bench read
* the cascode gate-drain peak 6.8 mV above its value at 600 ns (scratch
* 600 ns copy of the full bench at ff_3v6_hot_high, extracted core). One
* brings that to 4.2 mV and gives 33 to 67 MHz of unity gain with 77 to 84
* degrees of phase margin (bias_loop bench, extracted core).
xcc1   d    vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ============================================================================
* Cascode gate line
* ============================================================================

* Divider, 0.636 of vdd
* Units of one width, so the ratio holds over the poly corners. The top unit
* is 48 um against two of 42 um, which puts cref at 2.29 V at 3.6 V. At 2/3
* the thin drain-gate peak reached 1.99 V at ff, 3.6 V, 85 C on high passives.
* The pfet switch cuts the divider without iref. Its 5 mV drop at 3.3 V
* lowers cref by about 3 mV.
xmdv   dvt  enb  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=100  l=0.5   nf=10  ad=25     as=30     pd=105     ps=126
xrdt   dvt  cref vss  sky130_fd_pr__res_high_po  w=1  l=48
xrdb1  cref dvm  vss  sky130_fd_pr__res_high_po  w=1  l=42
xrdb2  dvm  vss  vss  sky130_fd_pr__res_high_po  w=1  l=42
xcref  cref vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* vcg driver
* The drive's common-mode charge kicks vcg by about 25 mV, and the divider
* alone (5.1 kohm on the 23.6 pF bank) gave it back with 120 ns, longer than
* the benches' windows. This loop holds vcg at cref with 25 to 49 MHz of unity
* gain and 55.6 to 65.6 degrees of phase margin over the six corners
* (vcg_loop bench, extracted core). The sink is 12 pair halves' current over
* half the tail, and its cascode gate on cref keeps its unit near the tail's
* VDS, so the pair balances at vcg = cref. vcg sits 0.4 to 5.2 mV under cref
* over the six corners (scratch transient with no drive, schematic).
xmbt   bs   vtb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=30   l=0.5   nf=6   ad=4.35   as=5.8    pd=31.74   ps=42.32    $ tail, 150 uA
xmba   ba   cref bs   vss  sky130_fd_pr__nfet_g5v0d10v5  w=120  l=0.5   nf=24  ad=17.4   as=18.85  pd=126.96  ps=137.54
xmbb   bb   vcf  bs   vss  sky130_fd_pr__nfet_g5v0d10v5  w=120  l=0.5   nf=24  ad=17.4   as=18.85  pd=126.96  ps=137.54
xmla   ba   ba   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=12   l=1     nf=2   ad=3      as=6      pd=13      ps=26
xmlb   bb   bb   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=12   l=1     nf=2   ad=3      as=6      pd=13      ps=26
xmbp   vcg  ba   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=144  l=1     nf=24  ad=36     as=39     pd=156     ps=169      $ 12 units, 900 uA
xmsc   vcg  cref sk   vss  sky130_fd_pr__nfet_g5v0d10v5  w=720  l=0.5   nf=144 ad=104.4  as=105.85 pd=761.76  ps=772.34
xmsk   sk   vtb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=180  l=0.5   nf=36  ad=26.1   as=27.55  pd=190.44  ps=201.02   $ 18 tail units

* Loop-gain probe of the vcg_loop bench
* Carries no current. vcg is the low-impedance side, so the loop gain with
* this source injecting is -v(vcg)/v(vfb).
vloopcg  vcg  vfb  dc 0  ac 0

* Feedback filter
* Keeps the 2f ripple of the cascode gates off the pair, where it would be
* rectified into an offset. Its pole near 0.4 ns lies well above the loop's
* unity gain.
xrbf   vfb  vcf  vss  sky130_fd_pr__res_high_po  w=1  l=4
xcbf   vcf  vss  sky130_fd_pr__cap_mim_m3_1  w=8  l=8

* ============================================================================
* Off without iref
* ============================================================================

* Reference detector
* enb is low while iref flows into the tail diode and follows vdd otherwise.
* The pull-up gives about 2 uA. The MIM to vdd lifts enb with a fast supply
* edge, before the pull-up could, so the switches stay off.
xmen   enb  vtb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=0.5   nf=2   ad=1.45   as=2.9    pd=10.58   ps=21.16
xmpu   enb  vss  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=20    nf=1   ad=0.21   as=0.21   pd=1.84    ps=1.84
xcen   vdd  enb  sky130_fd_pr__cap_mim_m3_1  w=10  l=10

* Pull-downs
* The vtb pull-down takes about 1 uA of iref from the tail diode and the ls
* and vgd pull-downs about 2 uA each. All are in the figures.
xrptb  vtb  vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=1000
xrpls  ls   vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=1000
xrpgo  vgo  vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=500
xrpgd  vgd  vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=1000

* Line clamps without iref
* A fast vdd edge reaches the output gates through the interstage coupling
* capacitors, and with vgo held by its pull-down alone it lifted the thin
* gates to 2.6 V (off bench at tt). enb follows the edge and clamps vgo and
* vcg.
xmvd   vcg  enb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=5    l=0.5   nf=1   ad=1.45   as=1.45   pd=10.58   ps=10.58
xmvo   vgo  enb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5  w=5    l=0.5   nf=1   ad=1.45   as=1.45   pd=10.58   ps=10.58

* Start-up
* The pfet copy that feeds pr flows only once the cascoded copies conduct,
* and those need pr, so the stack has a second state with no current. The
* 200 kohm lifts pr out of it with 10 uA. In operation it adds 4 to 8 uA to
* the vgd stack, which raises vgd by about 10 mV. Its switch opens when enb
* rises without iref.
xmsu   su   enb  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=0.5   nf=1   ad=1      as=1      pd=5       ps=5
xrsu   su   pr   vss  sky130_fd_pr__res_high_po  w=0.35  l=220

* ============================================================================
* Wiring
* ============================================================================

cw_iref  iref  vss  10f   $ wire estimate
cw_vgd   vgd   vss  10f   $ wire estimate
cw_pr    pr    vss  10f   $ wire estimate
cw_prs   prs   vss  5f    $ wire estimate
cw_vtb   vtb   vss  30f   $ wire estimate
cw_pg    pg    vss  10f   $ wire estimate
cw_d     d     vss  20f   $ wire estimate
cw_mr    mr    vss  5f    $ wire estimate
cw_ls    ls    vss  5f    $ wire estimate
cw_pgc   pgc   vss  5f    $ wire estimate
cw_lsc   lsc   vss  5f    $ wire estimate
cw_fg    fg    vss  5f    $ wire estimate
cw_vgo   vgo   vss  30f   $ wire estimate
cw_enb   enb   vss  10f   $ wire estimate
cw_cref  cref  vss  10f   $ wire estimate
cw_bs    bs    vss  5f    $ wire estimate
cw_ba    ba    vss  10f   $ wire estimate
cw_bb    bb    vss  5f    $ wire estimate
cw_sk    sk    vss  10f   $ wire estimate
cw_vcf   vcf   vss  5f    $ wire estimate
cw_su    su    vss  5f    $ wire estimate

.ends tramp19_gate_bias
