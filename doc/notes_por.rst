.. ============================================================================
.. notes_por.rst    Design notes of the power-on reset
.. ============================================================================

====================================
tramp19 power-on reset, design notes
====================================

The power-on reset sits in tramp19_segment_bias on vccd. A res_high_po
charges a gate-capacitor timer, a Schmitt trigger reads it, and an inverter
gives por_n. A rise detector (a MIM from vccd into an nfet diode, mirrored
fourfold against a res_high_po) clamps the timer while vccd is still rising,
so the hold is timed from the end of the edge. por_n gates each channel's
bit on vccd and the nov pull-down on vdd. The entries below are the
failures met on the way, in order. Figures marked "por_char" come from a
scratch deck of the segment bias alone (bits following vccd until por_n
rises, released at por_n = 0.9 V) run with ``signoff sim`` at the corners of
signoff/tramp19.toml with ``--at vccd=1.62,1.98``, schematic. The deck is not
committed.

1. Mirror tail on the timer
===========================

The first rise detector mirrored the MIM's current eightfold straight onto
the timer. After a 100 ns edge the diode's current falls only as 1/t, and
the mirror's tail kept stealing the timer's charge: por_n released 4.0 us
after vccd was up at tt, and the supply still drew 0.17 uA 5 us later
(por_char, tt). The mirror now works against its own resistor, and an
inverter of that node drives a clamp on the timer, so the tail ends the
hold at one threshold current and no longer integrates on the timer.

2. Thin pfets too weak at low vccd
==================================

With a pfet diode as the rise sensor and the kit's nfet_01v8 and
pfet_01v8 in the Schmitt trigger, a 10 us and a 20 us vccd ramp released
por_n mid-ramp, at a vccd of about 0.85 V (por_char, tt). pfet_01v8 needs
0.87 V of gate drive at tt and 1.02 V at ss_3v0_cold for 100 nA at W/L = 2,
against 0.56 V and 0.64 V for nfet_01v8, so at low vccd neither the sensor
nor the Schmitt trigger's pull-up worked, while the timer followed vccd
within 0.2 V and the nfets pulled the Schmitt trigger's output low. The
sensor became an nfet diode lifted by the MIM from vccd, which works from
one nfet threshold, and the Schmitt trigger's and the detector's pfets
became pfet_01v8_lvt (0.34 V at tt, 0.58 V at ss_3v0_cold).

3. Short lvt pfet leaking
=========================

The detector's inverter pfet, pfet_01v8_lvt at 0.5 um, leaked 67 nA at
ff_3v6_hot, and the reset alone drew 72 nA from vccd once released
(scratch operating point of tramp19_power_on_reset, ff_3v6_hot). At 2 um it
leaks 1.1 nA and the reset 6.5 nA.

4. Release spread from the passive corners
==========================================

With MIMs for the timer and the sensor, por_n released between 1.02 and
2.25 us after a 100 ns edge (ss_3v0_hot at vccd 1.62 V the latest,
por_char). The detector's tail scales with the sensor's resistor times its
MIM and the timer with its own RC, so both grow at the high passive corner
and shrink at the low one. The timer's MIM was replaced by an nfet gate
capacitor, whose spread over the corners is a few percent, and the timer
resistor was shortened. Cutting the detector's resistor further to shorten
the tail then released 10 us edges early at the ff corners (por_char, low
passives), because the slowest edge held scales with the same resistor. It
was set at 1650 um, where 12 us edges are held at every corner.

5. Gate capacitor as the sensor
===============================

A pfet_01v8_lvt gate capacitor in place of the sensor's MIM released every
10 us ramp at a vccd of about 0.55 V (por_char, tt and ff). Until vccd
exceeds the diode's level by a threshold the capacitor is depleted and
passes little current, so the clamp never came on. The sensor stays a MIM.

6. Latched release kept through a quick loss of vccd
====================================================

A pfet that tied the timer to vccd once released (to end the resistor's
current at once) kept the Schmitt trigger in its released state through a
200 ns loss of vccd: on the re-power por_n rose to 0.95 V at a vccd of
1.0 V for about 30 ns before the detector clamped the timer again
(por_char, ff_3v6_cold at 1.98 V). The latch was removed. A pfet_01v8_lvt
from the timer to vccd, gated by vccd, empties the timer when vccd falls,
and the detector's tie to vss is gated by the timer instead of por_n. The
timer's resistor now settles its last charge in a few microseconds after
the release, which the static-current run waits out.

7. por_n left at a threshold with vccd off
==========================================

When vccd fell, por_n kept 0.65 to 0.9 V on its wire through the output
pfet's threshold, and held it into the re-power (por_char, ss_3v0_cold and
ff_3v6_cold). At the ff corners that is above the nfet_g5v0d10v5 threshold
(0.58 V at ff_3v6_hot) of the nov pull-down, which por_n gates. A weak
nfet_g5v0d10v5 (0.42/4 um) from por_n to vss, gated by nov, empties it
while vccd is low and gives way to the output inverter at release. The
re-power's por_n then stays under 0.03 V until the hold is timed again.

8. Times set before a tran
==========================

The first sequencing run with the power-on cases lost every figure of its
three new runs (``signoff sim signoff/tramp19.toml sequencing --corner
tt``, "&run_end: no such variable"). A ``let`` before ``tran`` lands in the
previous run's plot, which the new plot does not see. The run's times are
now set after each ``tran``.

9. Step of the vccd-on run
==========================

The vccd-on run at full drive lasts 2.22 us. At the 5 ps maximum step of
the other full-drive runs it took 606 CPU seconds at tt on the extracted
core, against 57 s for the 200 ns vccd-lost run (scratch copy of the
sequencing deck with runs 7 to 9 and ``rusage``). At 20 ps it took 162 s
and at 50 ps 155 s, because ngspice's own error control then sets the step.
Every figure of the run agreed with the 5 ps run within 0.5 mV (stress
peaks), 0.03 dB (output) and 0.1 ns (release), so the run takes 20 ps.
