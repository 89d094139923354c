* ============================================================================
* tramp19_segment_bias.spice    Segment bias line and level-shifted switches
* ============================================================================

* ============================================================================
* Segment channel
* ============================================================================
* A latch on vdd takes the bit from vccd and drives a pass nfet from vts and
* a shunt nfet to vss for one segment line. Neither state draws static
* current. The switches scale with the segment's half-units (cells).

.subckt tramp19_segment_channel vdd vccd vts nov bit por_n line vss cells=1

* Bit gate on vccd
* The bit passes only once por_n is high, so a bit that wakes high with the
* logic latches the channel off and not into a fight with nov. Every gate is
* 0.5 um long, because at 0.15 um the eight idle pfets leaked 0.42 uA from
* vccd at ff_3v6_hot.
xpi   bitb  bit    vccd  vccd  sky130_fd_pr__pfet_01v8        w=1     l=0.5   nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xpr   bitb  por_n  vccd  vccd  sky130_fd_pr__pfet_01v8        w=1     l=0.5   nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xni   bitb  bit    bitn  vss   sky130_fd_pr__nfet_01v8        w=1     l=0.5   nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xnr   bitn  por_n  vss   vss   sky130_fd_pr__nfet_01v8        w=1     l=0.5   nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xpg   bitg  bitb   vccd  vccd  sky130_fd_pr__pfet_01v8        w=1     l=0.5   nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xng   bitg  bitb   vss   vss   sky130_fd_pr__nfet_01v8        w=0.5   l=0.5   nf=1   ad=0.145  as=0.145  pd=1.58    ps=1.58

* Level shifter
* The pull-downs see only vccd on their gates, 1.62 V at the slow corners,
* so they are sized well over the long pfets that they must overturn.
xpon  on    off   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.5   l=1     nf=1   ad=0.25   as=0.25   pd=2       ps=2
xpoff off   on    vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5  w=0.5   l=1     nf=1   ad=0.25   as=0.25   pd=2       ps=2
xnon  on    bitb  vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5   nf=1   ad=2      as=2      pd=9       ps=9
xnoff off   bitg  vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5   nf=1   ad=2      as=2      pd=9       ps=9

* Off without vccd
* With vccd down both pull-downs are off and the latch would wake at
* random, so nov holds the on side low.
xnov  on    nov   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5   nf=1   ad=0.5    as=0.5    pd=3       ps=3

* Switches, 4 um a cell
* The tail drains' 2f common mode reaches the line through the tail's
* gate-drain capacitance, and the switch holds it to vts or vss. Added line
* capacitance would do the same, but a turning-on segment would then draw
* its charge from vts as well. The level shifter's long pfets turn the pass
* switch on slowly and the shunt off fast, and the reverse, so the two never
* conduct together.
xpass line  on    vts   vss   sky130_fd_pr__nfet_g5v0d10v5  w={4*cells} l=0.5 nf={cells}
+ ad={cells*1.0} as={cells*1.0} pd={4*cells+2} ps={4*cells+2}
xshnt line  off   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w={4*cells} l=0.5 nf={cells}
+ ad={cells*1.0} as={cells*1.0} pd={4*cells+2} ps={4*cells+2}

* Wiring
cw_on    on    vss  3f    $ wire estimate
cw_off   off   vss  3f    $ wire estimate
cw_bitb  bitb  vss  2f    $ wire estimate
cw_bitg  bitg  vss  2f    $ wire estimate
cw_line  line  vss  20f   $ wire estimate

.ends tramp19_segment_channel

* ============================================================================
* Power-on reset
* ============================================================================
* por_n stays low until vccd has stood for about 1 us. A resistor charges the
* timer node from vccd, a Schmitt trigger reads it, and once the timer has
* settled every device sits at a rail and draws leakage alone.

.subckt tramp19_power_on_reset vccd por_n vss

* Timer, about 1.2 Mohm and 0.6 pF
* A gate capacitor, whose spread is a few percent against the MIM's 11 %,
* because the resistor corners already move the timer and the rise
* detector's tail the same way.
xrt   vccd  tmr   vss   sky130_fd_pr__res_high_po  w=0.35  l=1200
xct   vss   tmr   vss   vss   sky130_fd_pr__nfet_01v8        w=12    l=6     nf=2   ad=1.74   as=3.48   pd=12.58   ps=25.16

* Rise detector
* While vccd rises, the MIM's current is mirrored fourfold against a
* resistor, and the clamp holds the timer at vss, so the hold is timed from
* the end of a slow edge and not from its start. A plain RC would release a
* 10 us edge long before vccd reached its level. The mirror's current falls
* as 1/t after the edge, which is why it drives a comparison and not the
* timer itself. The MIM lifts the diode at once, so the clamp works from a
* vccd of one threshold. Edges of up to 12 us are held at every corner, and
* the resistor sets both that and the tail.
xcr   vccd  sense sky130_fd_pr__cap_mim_m3_1  w=22  l=22
xnrd  sense sense vss   vss   sky130_fd_pr__nfet_01v8_lvt    w=1     l=1     nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xnrm  calm  sense vss   vss   sky130_fd_pr__nfet_01v8_lvt    w=4     l=1     nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58
xrc   vccd  calm  vss   sky130_fd_pr__res_high_po  w=0.35  l=1650
xpci  slew  calm  vccd  vccd  sky130_fd_pr__pfet_01v8_lvt    w=1     l=2     nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xnci  slew  calm  vss   vss   sky130_fd_pr__nfet_01v8        w=0.5   l=0.5   nf=1   ad=0.145  as=0.145  pd=1.58    ps=1.58
xncl  tmr   slew  vss   vss   sky130_fd_pr__nfet_01v8_lvt    w=2     l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58

* Detector off once the timer runs
* Holds the diode at vss, so that the mirror's slow tail draws nothing.
xnst  sense tmr   vss   vss   sky130_fd_pr__nfet_01v8        w=1     l=0.5   nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58

* Schmitt trigger
* 1 um gates hold the crowbar current to a few microamps while the timer
* passes the thresholds. The pfets are lvt, so that the output holds high
* at a low vccd, where the nfets would otherwise win.
xsp1  sp    tmr   vccd  vccd  sky130_fd_pr__pfet_01v8_lvt    w=1     l=1     nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xsp2  held  tmr   sp    vccd  sky130_fd_pr__pfet_01v8_lvt    w=1     l=1     nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xsn2  held  tmr   sn    vss   sky130_fd_pr__nfet_01v8        w=1     l=1     nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xsn1  sn    tmr   vss   vss   sky130_fd_pr__nfet_01v8        w=1     l=1     nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xsp3  vss   held  sp    vccd  sky130_fd_pr__pfet_01v8_lvt    w=1     l=1     nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xsn3  vccd  held  sn    vss   sky130_fd_pr__nfet_01v8        w=1     l=1     nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58

* Timer discharge
* Empties the timer into vccd when vccd falls, down to a threshold, so a
* quick re-power is held again.
xpd   tmr   vccd  vccd  vccd  sky130_fd_pr__pfet_01v8_lvt    w=1     l=0.5   nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58

* Output
* The pfet's threshold keeps por_n from rising before vccd is well up, and
* the lvt nfet holds it low from a low vccd.
xpo   por_n held  vccd  vccd  sky130_fd_pr__pfet_01v8        w=2     l=0.5   nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
xno   por_n held  vss   vss   sky130_fd_pr__nfet_01v8_lvt    w=1     l=0.5   nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58

* Wiring
cw_tmr   tmr    vss  5f    $ wire estimate
cw_calm  calm   vss  3f    $ wire estimate
cw_slew  slew   vss  3f    $ wire estimate
cw_held  held   vss  3f    $ wire estimate
cw_por   por_n  vss  30f   $ wire estimate

.ends tramp19_power_on_reset

* ============================================================================
* Segment bias
* ============================================================================

.subckt tramp19_segment_bias vdd vccd pg seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 por_n
+ t0 t1 t2 t3 t4 t5 t6 t7 vss

* vts
* 5.5 units of the gate bias's pfet mirror (141 uA) into a diode of five
* 5.77 um fingers, the tail's current density. The segments draw their gate
* charge from vts and not from vtb, which feeds the gate-bias copies. The
* decoupling sets the dip when a segment turns on, and the diode only the
* recovery, which is why 141 uA serves where 513 uA was first planned.
xmpv  vts   pg    vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5  w=330   l=6     nf=22  ad=82.5   as=90     pd=341     ps=372
xmnv  vts   vts   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=28.85 l=0.5   nf=5   ad=8.66   as=8.66   pd=37.6    ps=37.6

* vts decoupling, 20 x 1.8 pF
* With 14 the 11-cell top segment dipped the envelope 0.39 dB under level 6
* at ff_3v6_cold, against 0.5 dB, and 20 give 0.32 dB (level_step bench,
* extracted core).
xcv1   vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv2   vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv3   vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv4   vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv5   vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv6   vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv7   vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv8   vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv9   vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv10  vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv11  vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv12  vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv13  vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv14  vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv15  vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv16  vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv17  vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv18  vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv19  vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcv20  vts  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* Pull-down without iref, about 1 uA
xrpts  vts  vss  vss  sky130_fd_pr__res_high_po  w=0.35  l=1000

* vccd detector
* nov is high while vccd is down or the power-on reset holds. The pull-up is
* a quarter unit of the pfet mirror (6.4 uA), so it draws nothing without
* iref, when vts is down too and no segment can conduct. A fixed pull-up of
* about 1 uA at ss_3v0_hot held every segment on for more than 60 ns after
* vccd was lost. The MIM to vdd lifts nov with a fast supply edge, before
* the bias is up, and is kept small so that the pull-up charges it quickly.
xpnv  nov   pg    vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5  w=15    l=6     nf=1   ad=4.13   as=4.13   pd=16.1    ps=16.1
xnnv  nov   vccd  novs  vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5   nf=1   ad=1      as=1      pd=5       ps=5
xnpr  novs  por_n vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=4     l=0.5   nf=1   ad=2      as=2      pd=9       ps=9
xcnv  vdd   nov   sky130_fd_pr__cap_mim_m3_1  w=5   l=5

* Power-on reset
* por_n can keep a threshold's charge when vccd falls. nov empties it while
* vccd is low, and the weak nfet gives way to the reset's output at release.
xpor  vccd  por_n  vss  tramp19_power_on_reset
xnpd  por_n nov   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4     nf=1   ad=0.21   as=0.21   pd=1.84    ps=1.84

* Channels, cells as in the driver's tail
xch0  vdd  vccd  vts  nov  seg0  por_n  t0  vss  tramp19_segment_channel  cells=3
xch1  vdd  vccd  vts  nov  seg1  por_n  t1  vss  tramp19_segment_channel  cells=1
xch2  vdd  vccd  vts  nov  seg2  por_n  t2  vss  tramp19_segment_channel  cells=2
xch3  vdd  vccd  vts  nov  seg3  por_n  t3  vss  tramp19_segment_channel  cells=2
xch4  vdd  vccd  vts  nov  seg4  por_n  t4  vss  tramp19_segment_channel  cells=2
xch5  vdd  vccd  vts  nov  seg5  por_n  t5  vss  tramp19_segment_channel  cells=4
xch6  vdd  vccd  vts  nov  seg6  por_n  t6  vss  tramp19_segment_channel  cells=5
xch7  vdd  vccd  vts  nov  seg7  por_n  t7  vss  tramp19_segment_channel  cells=11

* Wiring
cw_vts   vts   vss  50f   $ wire estimate
cw_nov   nov   vss  20f   $ wire estimate

.ends tramp19_segment_bias
