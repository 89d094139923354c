.. ============================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ============================================================================

=====================
tramp19 design notes
=====================

Each entry records a failure met during the design, its cause and its fix.
Entries 1 to 4 were met before the gate bias existed. Their figures come
from scratch ngspice runs of the schematic at tt (3.3 V, 27 C) with ideal
sources standing in for the gate and cascode bias, and are not reproduced by
any committed bench. Entries 5 on come from the committed benches, run with
``signoff sim`` or ``signoff run`` on the schematic as each entry states.

1. Cascode with no model bin
============================

A cascode of one 1200 um instance stopped ngspice with "could not find a
valid modelname". The kit's nfet_g5v0d10v5 bins end at a total width of
1010 um per instance, whatever the finger count. Each cascode half is
therefore two 600 um instances in parallel.

2. Cascode too narrow for the peak current
==========================================

With a 480 um cascode, a 320 um thin device reached only 56 mA at a gate
voltage of 1.3 V, because the mid node fell to 0.3 V and pushed the thin
device into triode. The cascode was widened to 2 x 600 um and the thin
device to 400 um, which carries 80 mA at 1.3 V with the mid node at 0.59 V
and idles at 3 mA for a gate voltage of 0.70 V (DC sweep of the stack alone).

3. Driver gain too low
======================

The first driver pair (35 um, 1.75 mA each) ran at a gm/ID of 2.4, so the
whole amplifier gave 14.5 dB of small-signal gain, under the 15 dB limit,
and only 7.3 dBm at full drive. The pair sat in strong inversion with its
source raised by the tail. The pair was widened to 280 um (gm of 18 mS),
the gate feed resistors raised from 1 to 2 kohm so that they load the tank
less, and the tank coils retuned from 10 nH to 10.5 nH for the larger drain
capacitance. The small-signal gain rose to 18.7 dB.

4. Thin-oxide gate swing near its limit
=======================================

With a 900 ohm tank shunt, full drive swung the thin gates to 1.63 V and
the thin drain-gate voltage to 1.71 V at tt. At 3.6 V the cascode gate is
0.2 V higher, which would leave no margin under the 1.95 V limit. The shunt
was lowered to 700 ohm, which bounds the tank swing with the tail current
and brings both peaks to about 1.5 and 1.6 V at tt, at 1.3 dB less gain.

5. Rollett k below 1 at the cold corners
========================================

The first whole sign-off run (``signoff run signoff/tramp19.toml``) gave a
least Rollett k of 0.68 at ss_3v0_cold and 0.77 at ff_3v6_cold, both near
1.85 GHz, where the gain was highest. The 20 ohm resistors in series with the
cascode gates left the gates free to move with the drain through the
gate-drain capacitance, and that reached the thin gate through the cascode's
gate-source capacitance. Lowering them to 5 ohm raised the least k to 10.9 at
ss_3v0_cold and 12.3 at ff_3v6_cold (sparam bench, ``signoff sim`` at each
corner), at 0.3 dB less gain.

6. Compression sweep that missed the 1 dB point
===============================================

The first compression bench stepped -20, -2, 0, 2, 4 and 6 dBm. Its post
refused tt because the two straddling steps, computed from rounded source
amplitudes, lay 2.0002 dB apart, over the 2 dB allowed. At ss_3v0_hot the
first step lay less than 20 dB below the input 1 dB point, because gain
expansion had already begun at -20 dBm, and at the cold corners the gain of
22.6 dB compressed before -2 dBm, so the straddling pair lay 23 dB apart. The
bench now sets the available power in dBm and derives the source amplitude
from it, starts at -25 dBm and steps -3.8 to 3.8 dBm 1.9 dB apart. Every
corner then gave a figure, 18.2 dBm at the worst.

7. Driver gate level above the supply
=====================================

The gate bias was first sized for a 35 um driver pair, whose 1 um replica
diode put vgd at 3.12 V at tt and 3.34 V at ss_3v0_hot, above the 3.0 V
supply. A real reference source feeding iref would have had no headroom.
The pair had meanwhile been widened to 280 um (entry 3), so the replica diode
was scaled to 10 um in two 5 um fingers, 1/28 of the pair, and vgd fell to
2.69 V at tt (startup bench, ``signoff sim`` at tt).

8. Loop gain read upside down
=============================

The loop-gain probe of the bias loop sits between the level-shift node ls and
the follower gate fg. Reading the loop gain as -v(fg)/v(ls) gave -34 dB at
1 kHz in a scratch run at tt, which is the inverse of the loop gain. The forward path starts
at fg, so the bias_loop bench reads -v(ls)/v(fg), which gives 39.7 dB at
1 kHz and 76.6 degrees of phase margin at tt.

9. Reference current lost in its mirror
=======================================

With iref fed through a pfet_g5v0d10v5 mirror (one 20/2 unit a side, as a
chip would feed it), the quiescent bench read 48.1 uA delivered at tt and
40.4 uA at ss_3v0_hot, because iref sat on the pair replica's gate at 2.8 V,
two strong gate-source voltages above vss. The tail ran at gm/ID 2.5. Lowering
vgd alone was not enough. With the tail at gm/ID 10 (700/0.5) and iref still
entering at the top of the stack, vgd fell to 2.29 V at ss_3v0_cold and the
mirror still delivered only 47.6 uA, since its copy kept 0.7 V against the
diode's 1.3 V. iref now enters the tail replica diode, about 1 V above vss,
and a pfet copy of it feeds a separate pair-over-tail replica stack that sets
vgd. The mirror delivers 51.1 to 51.6 uA at the five corners (quiescent bench,
``signoff sim`` at each corner, schematic).

10. Short-channel copies of iref
================================

The tail's 0.5 um length carried over to the nfet copies of iref. A copy with
its drain 1.2 V above the replica diode's carried 28 % more than its ratio at
tt and 47 % more at ff_3v6_hot (the pfet diode current read from the device in
the quiescent bench), which raised the output stage idle current from 3.0 to
3.9 mA per half. Each copy that feeds a high node is now a tail unit under a
pair unit whose gate is the replica's top node, so the tail unit sits at
VDS = vtb like the replica. The copies then land within 2 % of their ratio.

11. Bias stack with a zero-current state
========================================

The cascoded copies need the pair replica's top node pr, and pr is fed by a
pfet copy of the current those copies draw, so the stack has a second state
with no current. The startup bench stayed there at tt (100 % error on vgo and
vgd). A pull-up from vdd to pr of the same size as the vtb pull-down started every corner
but ss_3v0_cold at -40 C, where the two replica diodes clamped pr at 0.99 V,
too low for the cascodes. A pull-up of about 200 kohm gives 10 uA in the off state and
starts every corner at both temperatures. In operation it adds 4 to 8 uA to
the vgd stack and raises vgd by about 10 mV.

12. pfet copies short of their ratio
====================================

Holding every pfet copy of the gate bias to its width ratio within 2 % (the
reference's own test) failed at ss_3v0_cold. The 125 uA copy into D gave
94.0 % with 20/2 units, 97.5 % with 40/4 units and 98.1 % with 60/6 units,
because D sits 0.5 V under the 3.0 V supply while the diode keeps 1.5 V. The
units are now 60/6, and the level shift was cut from 9 to 8 kohm, which moves
D down 50 mV and gives 98.2 % at ss_3v0_cold. The replica tracking error at
ff_3v6_hot rose from 34.7 to 36.3 mV, against 50 mV. This is the smallest
margin of the gate bias.

13. Second harmonic at the load
===============================

The full bench reads the second harmonic at the load at -18.7 to -19.6 dBc
over ten mismatch samples at tt, against the stretch row's -30 dBc. The
lattice balun converts the drain pair to single-ended only at f0. At 2f its
arms are no longer a quarter wave, so the common-mode 2f current that the
class-AB halves draw reaches the load. The centre-tapped drain coil holds the
drain common mode low but does not short it. No fix is made. A 2f trap at
the output or a balun of coupled coils would be the remedy.

14. Third harmonic under mismatch
=================================

The first cut gave -34.64 dBc at one of ten mismatch samples against the
stretch row's -35 dBc. No separate change was made for it. After the driver
tail was moved to gm/ID 10 (entry 9) the ten samples give -37.4 to
-40.6 dBc in the whole sign-off run (``signoff run signoff/tramp19.toml``,
schematic). The cause of that change was not analysed further. This counts
as the one recorded attempt.
