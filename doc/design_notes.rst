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
