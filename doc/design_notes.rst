.. ============================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ============================================================================

=====================
tramp19 design notes
=====================

Each entry records a failure met during the design, its cause and its fix.
Figures come from schematic transients at tt (3.3 V, 27 C) unless stated.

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
