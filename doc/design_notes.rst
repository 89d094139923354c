.. ============================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ============================================================================

=====================
tramp19 design notes
=====================

tramp19's output stage stacks a thin nfet_01v8 under an nfet_g5v0d10v5
cascode, biased just above threshold by a replica loop, and most failures
below come from that stack: the thin oxide's 1.95 V limit, the cascode's
body effect, and the replica that must track the main devices. The entries
are numbered in the order the failures were met, each with its cause and
fix. Entries 1 to 4 were met before the gate bias existed. Their figures come
from scratch ngspice runs of the schematic at tt (3.3 V, 27 C) with ideal
sources standing in for the gate and cascode bias, and are not reproduced by
any committed bench. Entries 5 on come from the committed benches, run with
``signoff sim`` or ``signoff run`` on the schematic or on the extracted core
(driver and output stage extracted, the other blocks schematic) as each entry
states.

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
as the one recorded attempt. On the extracted core, after the changes of
entries 18 to 20, the ten samples give -35.4 to -40.3 dBc, so the row is met
with 0.4 dB to spare.

15. Cascode gate resistor lost in its contacts
==============================================

The schematic's 5 ohm cascode gate resistor (res_generic_po, w=4 l=0.42)
could not be drawn at that value. The kit gives about 145 ohm per poly licon,
so the two heads of a 4 um wide resistor alone come to about 15 ohm. The
resistor was widened to w=30 l=0.65 (1.0 ohm of body in the kit's model),
and the gate fingers, gate lines, trunk and heads are estimated at 3.9 ohm in
the output stage's layout script, so the total stays near 5 ohm. The models
and the C-only extraction see only the 1.0 ohm body. The extracted core was
therefore also run with the body set back to 5.1 ohm (w=4 l=0.42) in a
scratch copy, as a stand-in for the total (entry 18).

16. Dummy fingers that LVS kept
===============================

In both drawn cells a row-end dummy with its gate on another net than its
diffusions was kept by LVS as an extra device: a cascode dummy with its gate
on vss and both diffusions on midp, and a pair dummy with its gate on vss
and both diffusions on tail. Each dummy now has its gate tied to its own
diffusion net, and LVS drops it as shorted. The driver's tail net was also
drawn in two pieces at first, one a half, and is now joined by met3 columns
beside the pair.

17. Notch between vss straps
============================

Magic's rule met1.3a failed at the ends of the thin row, where the dummy and
end source straps, both on vss, ran into the ring's wide metal with a 0.18 um
gap. Adjacent straps into the same wide metal are now merged.

18. Extracted cascode below Rollett k = 1
=========================================

The first whole run with the drawn core in place
(``signoff run signoff/tramp19.toml``, extracted core) failed the rollett_k
row at every corner, from -126 at ff_3v6_cold to 0.39, and the compression
bench found no 1 dB point at ff_3v6_hot. The driver's extraction alone left
k at 20.9 at tt, the output stage's alone gave -1.2 (sparam bench in scratch
copies with one cell extracted at a time). Removing the extracted capacitors
one pair at a time showed the cause to be the 199 fF between each drain and
its own mid node (dp to midp), which the finger straps of the cascode
collect along 1200 um of width. With M1's gate-drain capacitance it feeds the
drain back to the output gate. Scaling that capacitor alone gave k of 22,
12 and 4.9 at 25, 50 and 75 % at tt, and at 199 fF a second mode appeared
near 9.5 GHz at ff_3v6_cold. Cross capacitors from a drain to the other
half's mid node moved the instability to 7.5 GHz, and cross capacitors from
a drain to the other half's gate made it worse, so neither was kept.

Two changes fixed it. Narrower cascode straps (0.26 um) and tracks spaced
1.13 um apart cut the drain to mid capacitance to 162 fF, and a 100 fF MIM
from each output gate to the other half's mid node cancels M1's gate-drain
charge. With both, k is at least 8.2 over the five corners on the extracted
core, and still at least 4.2 with the cascode gate resistor set back to
5.1 ohm (sparam bench in a scratch copy, after the retune of entry 19).
Before that retune, with the drain to mid capacitance scaled to 160 fF in
the merged netlist, 80 to 120 fF of neutralization all held k above 7 with
5.1 ohm, 60 fF gave 3.7, and 150 fF over-neutralized (k below 1 near
2.5 GHz with the drain to mid capacitance at 199 fF).

19. Tanks detuned by the extraction
===================================

With the core extracted and neutralized, Sdd21 peaked at 1.73 GHz at tt,
against 1.95 GHz on the schematic, and gave 19.2 dB at 1.9 GHz. The driver
tanks set the peak. The output gates carry the new neutralization MIMs and
the driver's drains about 78 fF of wiring each against the 30 fF estimate.
The driver coils were retuned from 10.5 to 8.7 nH, which puts the peak at
1.90 GHz (20.3 dB). The drain coil was retuned from 3.9 to 3.2 nH by the
full bench, where 3.0 to 3.3 nH gave the highest drain efficiency (51.4 %
at tt against 50.5 %). Each coil's comment names the run that tuned it.

20. Thin drain-gate peak at a crossing
======================================

``make crossings`` on the extracted core, with the coils retuned (entry 19),
gave a thin drain-gate peak of 1.99 V at ff, 3.6 V, 85 C on high passives,
against the 1.95 V limit. The high poly corner raises the driver's 700 ohm
tank shunts and so the gate swing, and the fast hot cascode lets the mid
node rise close to vcg. Lowering the shunts to about 590 ohm gave 1.92 V and
cost 0.6 dB of gain at ff_3v6_hot. Lowering vcg from 2/3 to 0.636 of vdd
(top divider unit 48 um against 42 um) gave 1.89 V and cost 0.5 dB of output
power at ss_3v0_hot, which still leaves 3.2 dB above the limit, and was
kept. That crossing is now a corner of signoff/tramp19.toml, ff_3v6_hot_high,
so every row is held there (1.89 V in the whole run).

21. Merged-finger netlist against the schematic
===============================================

The full bench at tt cost 10.3 and 10.9 s of CPU on the merged-finger
extracted core, against 6.1 and 6.3 s on the schematic in alternate runs of
``signoff sim signoff/tramp19.toml full --corner tt`` (with ``--schematic``
for the latter), about 1.7 times. A third extracted run gave 15.7 s. The
merged netlist keeps the schematic's devices and adds 62 capacitors. Where
the rest of the time goes was not measured. Magic's netlist with one device per finger had cost 24.5 times the
schematic.

22. Bias hold started from the last run's state
===============================================

The first bias hold of the model bench, a 600 ns transient at the strongest
drive run after the six stepped transients, showed vcg 210 mV above its
operating point within the first cycle, decaying with the line's 120 ns. No
circuit moves a line that carries 23.6 pF so fast. The hold was started
with ``tran`` but without ``reset``, so ngspice took the operating point at
t = 0 but the energy-storage states of the previous run's last step. A
``reset`` before the hold removed the jump, and vcg then fell by 25 mV at
the drive's onset (entry 23).

23. Cascode gate line kicked by the drive
=========================================

With ``reset`` in place (entry 22), the hold at 3.8 dBm available at tt
moved vcg down by 25 mV over the first 5 ns. The cascodes' gate charge
changes with the drain swing, and the line gives the charge back through
the divider's 5.1 kohm with the bank's 23.6 pF, about 120 ns. After 600 ns
vcg sat 3.0 mV above its quiescent level and vgo 4.3 mV below, and vgd and
vtb moved by under 0.2 mV (``signoff sim signoff/tramp19.toml model
--corner tt`` on the extracted core). The six stepped transients of the
compression and model benches end at 51 ns, when vcg has recovered only
about a quarter of its kick, so their output powers are read with vcg some
19 mV low. The model's ramp rises over 1 us and agreed with the stepped
transients within 0.04 dB of gain at all six drives in the same run.
No line draws a DC current with drive, so the design was not changed then
(entry 30 later made vcg fast for the stress windows). The model bench prints the kick and the remaining shift (bias_kick_mv,
bias_shift_mv), and the project row bias_hold holds the shift at 10 mV.

24. Bench variable lost after a transient
=========================================

The model bench's stepped deck first set its hold time with ``let`` after
the six transients. ngspice stopped at the ``echo`` that writes the meta
file with "&thold: no such variable", because ``let`` puts a vector into
the current plot and the hold's ``tran`` then made a new plot current.
Every ``let`` that a later line reads now sits at the top of the control
block, before the first analysis, as the other benches already do.

25. Two-tone check cases off by 1.4 dB
======================================

The first synthetic case of the two-tone post (a known cubic) used the
uneven time grid of the other cases, with 40 points per carrier period.
The trapezoidal rule then leaked the third harmonics near 5.7 GHz into the
products, and the known third-order product read up to 1.4 dB off at
-46 dBc. The case now uses an even grid of 32 points per period, which
gives the closed form to 1e-5 dB. Integration over uneven steps stays
covered by the measurement tests. The same work found that wrdata's
default 9 digits resolve time near 1 us only to 10 fs, while ngspice takes
20 fs steps at the start of a run, so a long run could write two equal time
stamps, which the reader refuses. The two-tone deck sets ``numdgt=12``.

26. Model ramp short of the strongest step
==========================================

The first model runs at the five corners (``make records``) failed at
ss_3v0_cold with "drive of 3.8 dBm lies above the table's top row at
2.91 dBm". The ramp ran from 30 dB below to 6 dB past the transistors'
input 1 dB point, which is -3.1 dBm there, so it stopped short of the
strongest of the six stepped drives that the model is checked at. The ramp
now also spans every stepped drive with 0.5 dB to spare, which takes it to
7.4 dB past compression at ss_3v0_cold and leaves the other corners as they
were.

27. Model agreement read at unlike drives
=========================================

In the same runs the small-signal gain row compared the model's lowest row,
30 dB below compression, with the transistors' weakest step at -25 dBm. At
ff_3v6_cold those lie 6.5 dB apart on a gain that already expands, and the
row read 0.27 dB against its 0.3 dB limit with the model in fact close. The
AM-PM row had a like fault: the model's curve started at its lowest row and
the transistors' at their weakest step, which put 0.7 degrees of the
model's own AM-PM into the error at tt. The bench now takes the transistors'
small-signal gain from an AC analysis at the bias point, in the deck that
also runs .noise, and both AM-PM curves start at the weakest step. At
ss_3v0_cold and ff_3v6_cold the rows then read 0.006 and 0.043 dB and 0.10
and 0.09 degrees (``signoff sim signoff/tramp19.toml model --corner
ss_3v0_cold,ff_3v6_cold``).

28. Off state held up by the cascode divider
============================================

Without iref, the off bench on the earlier bias (extracted core, six
corners) read 122 to 205 uA from vdd, vcg at 1.91 to 2.29 V and a thin
drain-source peak of 1.88 V at ff_3v6_hot, because the cascode divider ran
from vdd whatever iref did. The divider now sits in the gate bias behind a
pfet switch gated by enb. enb is pulled low by an nfet on vtb while iref
flows into the tail diode, and follows vdd through a 2 uA pfet pull-up
otherwise. enb also opens a pfet in series with the start-up resistor and
closes nfet clamps on vcg and vgo, and vgd got a 0.9 Mohm pull-down. The
off bench then read 0.0076 to 0.026 uA and every bias line under 20.1 mV,
and the start-up row 3.8e-5 % at worst (``signoff sim signoff/tramp19.toml
off,startup`` at the six corners).

29. Thin gates lifted by a vdd edge without iref
================================================

The first off run at tt with the switched divider read a thin gate-source
peak of 2.61 V, 100 ns after vdd stepped on in 100 ns, and the earlier bias
gave 2.42 to 2.89 V in the same bench. The interstage coupling capacitors
pass the vdd step at the driver drains on to the output gates, and vgo was
held only by its 0.45 Mohm pull-down. An nfet clamp on vgo gated by enb,
with a 0.2 pF MIM from vdd to enb so that enb follows the edge, brought the
peak to 1.08 V at tt and 1.16 V at worst (ss_3v0_cold).

30. Cascode gate line slower than the windows
=============================================

vcg was kicked by the drive and recovered through the divider's 5.1 kohm
and the 23.6 pF bank with about 120 ns (entry 23), while the full bench
reads 45.7 to 51 ns. A 600 ns copy of the full deck at ff_3v6_hot_high
read the thin drain-gate peak at 1.891 V in that window against 1.909 V
settled. A loop now holds vcg at the divider's output: an nfet pair drives
a pfet mirror of ratio 12 into a 900 uA pull-up, against a sink of 18 tail
units. After a 0.6 pC, 5 ns pull on vcg it is back within 10 % in 4.0 to
9.8 ns over the six corners (scratch transients, schematic bias), and it
sits 0.4 to 5.2 mV under the divider. The same 600 ns run then read the
thin drain-source and drain-gate peaks within 0.3 mV of settled. It cost
0.85 to 1.12 mA of quiescent current (11.03 mA at tt) and 0.3 to 0.8
points of power-added efficiency.

31. vcg driver sizing
=====================

The first vcg driver (50 uA tail, 350 uA pull-up, mirror ratio 14, 20 um
pair) recovered within 10 % only 31 ns after a kick at ss_3v0_hot, with
548 ohm of output resistance at DC, because the pair gives each side half
its transconductance. At 600 uA and ratio 24 the loop reached only
16.7 MHz of unity gain at ss_3v0_hot with 50 degrees of margin at
ff_3v6_cold. A 0.5 um pfet mirror raised the margin but put vcg 6.6 mV
above the divider at ff_3v6_hot, toward the thin limit. The kept sizing is
a 150 uA tail, ratio 12, a 900 uA pull-up, a 1 um mirror and a 1.3 kohm
filter in the feedback input.

32. Coupled coils with half their loss
======================================

tramp19_coil_ct put a series loss of 2 pi f0 l / q on each half, but its
differential mode sees 2 l (1 + k), so the drain coil (k 0.85) had a Q of
55 in that mode, not the 30 that every coil of the amplifier is meant to
carry. q now belongs to the differential mode, and each half carries
2 pi f0 l (1 + k) / q. The full bench lost 0.11 dB and 1.2 points of drain
efficiency with it, to 17.53 dBm at ss_3v0_hot and 36.7 % at ff_3v6_hot
(``signoff sim signoff/tramp19.toml full --corner tt,ss_3v0_hot,ff_3v6_hot``
on the extracted core before the power path was redrawn).

33. Overdrive past the tail's bound
===================================

The overdrive bench (+6 dBm available, extracted core) read a thin
drain-gate peak of 2.19 V at ff_3v6_hot_high, against 1.89 V at 0 dBm, and
a thin gate-source peak of 1.85 V at ss_3v0_cold. The pair is only partly
switched at 0 dBm, with 0.46 V differential at its gates, and at
ss_3v0_hot and ff_3v6_hot_high the driver drains' fundamental at 0 dBm was
79 % of its value at +6 dBm (1.12 against 1.42 V, and 1.16 against
1.47 V). The tail therefore bounds the swing only near the absolute maximum
input, which the full bench never reached. The pair's gate-drain
feedthrough is small beside this.

34. Tank shunt alone
====================

Lowering the 700 ohm tank shunts with separate coils kept (overdrive at
ff_3v6_hot_high and ss_3v0_cold, full at ss_3v0_hot, extracted core) gave
a thin drain-gate peak of 2.055 V at +6 dBm with 606 ohm and 17.76 dBm at
ss_3v0_hot, and 1.966 V with 525 ohm and 17.41 dBm at 35.6 % drain
efficiency. The shunt alone could not meet the drain-gate limit and the
power and efficiency budgets together.

35. Common-mode 2f at the output gates
======================================

The pair's common source swings at 2f and drives a common-mode 2f current
into both driver tanks. Each separate coil was capacitive for it, about
70 ohm at 3.8 GHz, so both output gates dipped together at 2f. At +6 dBm at
ff_3v6_hot_high the gate fell 1.37 V below its mean and rose only 1.09 V
above it. A centre-tapped driver coil holds that common mode low, which
takes the drain-gate stress off the gate's low side. The common mode left
trades the drain-gate and gate-source peaks against the third harmonic, as
the following table shows (each k with its shunt, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 8 12 22 22 18 18

   * - k
     - Shunt
     - Thin VDG at +6 dBm, ff_3v6_hot_high
     - Thin VGS at +6 dBm, ss_3v0_cold
     - hd3 at tt
     - Output power at ss_3v0_hot
   * - 0.85
     - 574 ohm
     - 1.833 V
     - 1.897 V
     - -34.2 dBc
     - 17.63 dBm
   * - 0.9
     - 558 ohm
     - 1.908 V
     - 1.811 V
     - -35.66 dBc
     - 17.64 dBm
   * - 0.95
     - 550 ohm
     - 1.889 V
     - 1.767 V
     - -36.7 dBc
     - 17.61 dBm

k 0.9 with 558 ohm is kept, and the driver coil must reach that coupling.
The Sdd21 peak stays at 1.904 GHz at tt. These runs were made before entry
32 gave the coupled coils their full loss.

36. Drain current at the stage's port
=====================================

ngspice's .probe reaches only top-level instances, so the full and
overdrive benches wire the blocks themselves, in one body that a test holds
equal to spice/tramp19.spice, and probe the output stage's ports dp and
dn. On the schematic at tt the port peak read 77.5 and 80.5 mA against 72.1
and 73.5 mA of cascode channel current, with the means within 5 uA. The
difference is displacement current in the drain's own capacitance, about
0.52 pF times the drain slope, which the drain metal carries as well.

37. Replica loop still settling in the window
=============================================

With vcg fast (entry 30), a 600 ns copy of the full deck at ff_3v6_hot_high
still read the cascode gate-drain peak 6.8 mV above its settled value in
the 45.7 to 51 ns window. At the drive's onset vgo dips about 7 mV for some
5 ns, the replica current falls and D charges to 9.7 mV above its final
level. With six MIMs on D the replica loop's unity gain was 8.8 MHz
(bias_loop bench), and D was still 6.2 mV high at 45 ns. D now carries one
MIM. The loop's unity gain rose to 33 to 67 MHz and its phase margin to
77.5 to 83.9 degrees over the six corners, and the same run read every
stress figure within 4.2 mV of settled. A 1.8 pF MIM on vgo (5.7 mV), an RC
on the replica's thin gate (6.8 mV) and two MIMs on D (5.1 mV) were tried
and not kept. These runs used the driver tanks before entry 35.

38. Power path through a ring side
==================================

In the first drawn output stage the thin sources reached vss only through
the two 0.6 um met1 sides of the thin row's ring. The current-density check
(layout/current_density.py) read 22.5 times the kit's met1 average limit
there, and 4.1 times the via4 limit at a mid strap. The sources now rise
through met1 and met2 straps into met3 bands at both row edges, then
through met4 pads to a met5 plate labelled vss. The mid straps are 4 um
met4 with 30 via3 at each band, and the drains run on met3 tracks into via3
arrays at the trunks. The worst ratio is now 0.878, on a drain row track.
The driver's vss reached its label through its 0.6 um ring as well (1.50
times the limit at 5 mA of tail). met3 columns over the ring now join the
two halves (0.45).

39. Thin gate lines not mirrored
================================

The C-only extraction gave 14.46 fF from gp to midp against 10.42 fF from gn
to midn, because both gate lines ran below the row beside the midp track.
The thin gates are now contacted at both ends, and the lines are mirror
images about the row's axis with the halves swapped. ``make extracted``
gives 12.11 and 12.10 fF.

40. Junction areas taken twice
==============================

Magic gives every MOS terminal its share of a diffusion, but on the source
of one shorted dummy per node it writes the node's whole junction (480 um2
on each cascode mid node). Summing every device's areas gave 945 um2. The
merge takes the larger of the shares' sum and that whole.

41. Merged netlist without wire resistance
==========================================

At tt the output stage's rc run (Magic's own netlist with wire resistance)
gave 17.81 dBm and 36.1 %, against 20.30 dBm and 48.8 % on the merged
C-only netlist of the same drawing, far outside the 0.2 dB and 1 point that
would let the merged netlist stay C-only. Lumped wire resistance of the
power path read from the rc netlist (vss 0.234 ohm, each drain 0.735 ohm,
each mid 0.666 ohm) brought the merged netlist to 19.71 dBm and 45.3 %.
vss and the mid nodes cost 0.27 dB each and the drains 0.07 dB. These runs
used the driver tanks before entry 35.

42. Cascode gate path longer than estimated
===========================================

Magic's rc extraction, read by layout/gate_path.py, gives 12.72 ohm from vcg
to the cgp gates and 8.95 ohm from gp to the thin gates, against the 3.9 ohm
hand estimate plus the 1.04 ohm body that the schematic carried. 8.2 ohm of
the cascode path is in the gate fingers, because Magic places each finger's
gate at its middle, about R/4 of a finger contacted at both ends against the
R/12 of a distributed line. 2.4 ohm is in half the vcg line, after the line
was made 3 um taller from 4.7 ohm. LVS holds the schematic's resistor to its
drawn body, so the merged netlist now carries the rest of each gate path as
a lumped resistor read from the rc netlist (Rg_gp, Rg_gn, Rg_cgp, Rg_cgn).
With the earlier passive vcg, a scratch sparam run of the rc netlist gave
Rollett k of -1.01 at ss_3v0_cold and -1.35 at ff_3v6_cold. With vcg held
by its loop (entry 30) the rc netlist gives k of 5.41 at worst
(ff_3v6_cold) and the merged netlist 7.11 (``signoff sim
signoff/tramp19_output_stage.toml sparam`` and ``signoff sim
signoff/tramp19.toml sparam`` at every corner). The output stage's
configuration now holds k and gain on the rc netlist as rows.

43. Gain row nearly lost to the gate paths
==========================================

With the gate paths in the merged netlist the sparam bench read 15.07 dB at
ff_3v6_hot against the 15 dB row, and the full bench 15.83 dBm at
ss_3v0_hot, because less of the driver's swing reaches the thin gates.
The lower gate swing also brought the thin drain-gate peak at +6 dBm down to
1.81 V at ff_3v6_hot_high, so the tank shunts were raised from 558 ohm
(l=2.2) to about 620 ohm (l=2.6). That gives 15.58 dB at ff_3v6_hot,
16.09 dBm at ss_3v0_hot and 1.88 V at +6 dBm. l=3.0 gave 16.0 dB and 1.94 V,
too close to the 1.95 V limit.

44. Settled window on the final circuit
=======================================

A 600 ns copy of the full deck at ff_3v6_hot_high (scratch copy with the
window moved to 594 to 600 ns, extracted core) against the full bench's
45.7 to 51 ns window read thin gate-source 1.4274 against 1.4255 V, thin
drain-source 1.5322 against 1.5317 V, thin drain-gate 1.6447 against
1.6436 V, cascode gate-drain 3.2361 against 3.2319 V and driver gate-drain
2.8966 against 2.8959 V. Every window figure lies within 4.2 mV of its
settled value, and above it.

45. Compression sweep short of the 1 dB drop
============================================

The first whole sign-off run with the gate paths in the merged netlist
failed at ff_3v6_hot: the compression bench's strongest step, +3.8 dBm,
showed a gain drop of only 0.936 dB, so the sweep never straddled the 1 dB
point, and the model bench, which steps the same drives, failed with it.
Lower gain moved the input 1 dB point up, from -2.1 dBm at ss_3v0_cold to
past +3.8 dBm. The five steps across compression now run from -3 to
+4.6 dBm, 1.9 dB apart, because the post refuses steps 2 dB apart or more.

46. Gain under the row at a crossing
====================================

``make crossings`` on the circuit of entry 43 gave 14.58 dB of gain at ss,
3.0 V, 85 C on low passives, under the 15 dB row, and the model's gain
14.60 dB there. The driver's tank shunt could not give more without taking
the thin drain-gate peak at +6 dBm past 1.93 V (entry 43). The input
termination was raised from 50 to 65 ohm a side, so the gates take 0.6 of
the source voltage instead of 0.5, at a return loss of about 17 dB. Scratch
runs gave 15.52 dB at that crossing, 16.51 dB at ff_3v6_hot, 16.28 dBm at
ss_3v0_hot and a thin drain-gate peak of 1.910 V at +6 dBm at
ff_3v6_hot_high.

47. Bodies behind Magic's substrate line
========================================

In Magic's rc netlist of the first drawn output stage (``make extracted``,
read by layout/body_path.py) the device bodies reached the vss port through
10.4 to 449.5 ohm, median 356 ohm (364 ohm over the thin bodies), and
adjacent thin bodies were chained by 19.1 ohm. The network is Magic's model
of the substrate and not the drawing. No well is drawn, so the substrate is
one tile of the kit's 4.4 kohm/sq (the pwell resistance of the extract
section of sky130A.tech) as tall as the cell, 101.4 um. Magic lays every
body on one line along x through that tile, at 43.4 ohm/um, whatever the
row, and joins each tap tile to the line at the centre of the tile. The line
had three joins: both side strips of the rings (x = -1.8 and 80.8 um) and the
centre of every horizontal strip (x = 39.5 um). The four cascode rows shared
one body node a column of fingers (62 nodes for 248 devices), and the thin
bodies joined the cascode bodies of the same column, through taps and rings
that lie between them in the drawing.

The drawing itself had no substrate contact inside any row. In the thin row
each channel's middle lay 5.7 um from the ring (its 3.2 um gate-line areas
and half the 5 um finger), and the middle fingers 40 um from the ring's ends.
In the cascode rows, which take the 5 V drain swing, it lay 7.9 um from the
ring or the tap bar, and the 0.6 um breaks between halves were empty. That
distance is real, and the rows now carry tap columns (entry 48).

48. Body figures above 10 ohm with taps in the rows
===================================================

Every break between diffusions now holds a p-tap column with li1 and met1,
joined to the ring or the tap bar on met1 in the cascode rows and to the met3
vss bands through met2 in the thin row. The cascode breaks were widened from
0.6 to 1.1 um (0.37 um to each diffusion, tip implants 0.7 um apart), and the
thin row breaks at eight boundaries between halves, ten units apart. No
cascode channel now lies more than 2.2 um from a tap column or the ring
along its row. The cell grew from
12292 to 13053 um2 (``signoff run signoff/tramp19_output_stage.toml --only
drc,lvs``, which passes both DRC decks and LVS).

In Magic's rc netlist (``make extracted``, layout/body_path.py) the bodies
now reach vss through 10.1 to 68.6 ohm, median 50.1 ohm, so all 410 stay above
10 ohm. On Magic's line a body comes within 10 ohm only with a join less than
0.23 um away along x, that is a tap beside every finger. The rules keep a
p-tap 0.27 um from thin and 0.37 um from thick-oxide channels, which rules
out a butted tap in the 0.29 um thin sources, and the cascode sources are the
mid nodes. The figure also follows only the x position of each tap, so it
cannot show the distance that the columns shortened. The 10 ohm aim is
therefore left unmet on that netlist.

The extracted figures moved as follows (``make extracted``, merged netlist
and Magic's rc netlist).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Capacitance of the merged netlist, total
     - 1971.5 fF
     - 2138.9 fF
   * - midp and midn to vss
     - 227.1 fF
     - 296.3 fF
   * - midp to midn
     - 120.6 fF
     - 75.9 fF
   * - cgp and cgn to vss
     - 139.3 fF
     - 165.4 fF
   * - gp to midp, gp to midn
     - 12.11, 2.66 fF
     - 12.10, 2.82 fF
   * - cgp to midp, cgp to midn
     - 81.70, 15.25 fF
     - 82.67, 15.06 fF
   * - Rg_gp, Rg_gn
     - 8.95, 8.98 ohm
     - 9.17, 9.20 ohm
   * - Rg_cgp, Rg_cgn
     - 11.68, 11.71 ohm
     - 11.84, 11.87 ohm
   * - Current-density ratio at tt
     - 0.878
     - 0.878

Most of the added capacitance is the mid tracks and strips facing the
cascode tap columns, which took over the coupling that the empty breaks gave
between the two mid nodes. The load that these two pairs put on each mid node
in differential mode (to vss plus twice mid to mid) fell from 468 to 448 fF. The gate paths grew with the longer rows. The
current-density ratio is from ``signoff sim signoff/tramp19.toml
current_density --corner tt``.

49. Gate fingers lumped at their middle
=======================================

Magic's rc extraction puts each finger's gate terminal at the middle of its
poly, so a finger contacted at both ends reached its gate through R/4 of the
poly over the channel (R = 48.2 ohm/sq x w/l, 1607 ohm for a 5/0.15 thin
finger) where the distributed line gives R/12. Both netlists of the output
stage carried that lumping, and the merged one took its gate paths at the
typical sheet at every corner: 8.95 ohm from gp to the thin gates and
11.68 ohm from vcg past the cascode gate resistor body, read with every
gate of a net joined. Magic puts about 1015 ohm on either side of a thin
finger's terminal, of which 803 ohm is the channel and the rest the poly
beyond it to the contacts, which stays lumped.

layout/rc_network.py now scales the resistors that meet each gate terminal
so that the terminal's resistance to its gate line falls by R/6, and writes
them as plain resistors with ``scale={rp1/48.2}`` and the kit's poly
temperature coefficients, so that they follow the resistance corner and the
temperature. signoff's netlist match counts a kit res_generic_po as a
device, which the schematic's gates do not have, while it reads a plain
resistor with a scale. On the drawing with the tap columns of entry 48, read with
every gate of a net joined, the path from gp to the thin gates falls from
9.17 to 5.67 ohm at the typical sheet (6.24 ohm with the high sheet at
85 C), and the path from vcg past the body to the cascode gates from 11.84
to 10.43 ohm (10.62 ohm high and hot), because most of it is metal and the
poly beyond the fingers. The same netlist
written out is what the output stage's configuration now simulates, and the
merged netlist is reduced from it (entry 51).

50. Magic's substrate line in the rc netlist
============================================

Entry 47 found that the body network of Magic's rc netlist is Magic's model
of an undrawn substrate, one line through every row and across the rings,
and entry 48 that the 10 ohm aim cannot be reached on that model. The line
also held the two netlists apart (entry 51) and made the rc run slow. Both
netlists of the output stage therefore leave the line out and put each
finger's body on the vss port, which the tap columns of entry 48 bring
within 2.2 um of every cascode channel and 4.4 um of every thin channel.
The rc full deck of 14 ns at tt (scratch copy of benches/full.sp with the
window at 8.7 to 14 ns and KLU, driver merged, ``signoff sim`` on a scratch
configuration of the output stage) took 110 CPU s with the line and 41 s
without it.

51. Two extractions of the output stage apart
=============================================

The output stage's rc rows read 1.0 dB and 5.3 points under the models
configuration at tt in the last whole CI run. The rc netlist is now the one
of entry 49, and its configuration's decks take the merged driver. The
merged netlist of the models configuration is no longer the schematic's
devices with lumped resistors. layout/merge_extracted.py reduces the rc
network onto a few groups of fingers a device (fingers of like gate path
from the port), the ports, the other devices'
terminals and the labelled nets, by a Kron reduction that is exact at DC
(two groups a device in ``make extracted``).
It moves every capacitor onto those nodes with the DC weights of its two
ends, so a capacitor that sits behind part of a path stays behind that part,
and it splits each reduced resistor into a plain part and a poly part that
follows the sheet. Neighbouring fingers share diffusions, so a node that two
groups share stays with the first.

Each figure below is from a scratch copy of the full deck with a 14 ns stop,
a ten-cycle window from 8.7 ns and KLU, the driver merged in both, run with
``signoff sim`` at tt on the drawing before entry 48 (pout in dBm, drain
efficiency in %).

.. list-table::
   :header-rows: 1

   * - Netlists of the output stage
     - rc
     - merged
   * - Every resistor shorted in both
     - 20.111, 50.55
     - 20.097, 50.34
   * - Fingers distributed, Magic's body line in the rc netlist
     - 18.503, 40.96
     - 18.632, 42.11
   * - The same, gate nets shorted in both
     - 19.291, 44.85
     - 19.436, 46.17
   * - The same, drain and mid nets shorted in both
     - 18.853, 42.99
     - 18.990, 44.23
   * - Fingers distributed, bodies tied in both
     - 18.632, 42.28
     - 18.658, 42.32
   * - The same at ss_3v0_hot
     - 15.996, 31.20
     - 16.030, 31.20

One, two and eight groups a device read 18.676, 18.622 and 18.637 dBm with
the body line, so the grouping is not what held the two apart. The gap
stayed when the gate nets or the drain and mid nets were shorted, and it
went with the body line, whose bodies the merged netlist can only join group
by group, shorting the line between them. With the bodies tied the two
agree within 0.03 dB and 0.05 points at tt and within 0.04 dB and 0.01
points at ss_3v0_hot (four groups a device).

The tap columns of entry 48 widened the gap a little. On that drawing the
same decks gave the following figures, with the CPU of the merged netlist's
51 ns full bench at tt (``signoff sim signoff/tramp19.toml full --corner tt
--samples 0``, user time).

.. list-table::
   :header-rows: 1

   * - Netlist of the output stage
     - tt
     - ss_3v0_hot
     - CPU, 51 ns at tt
   * - rc
     - 18.516, 41.79
     - 15.893, 30.89
     -
   * - merged, one group a device
     - 18.654, 42.27
     - 16.009, 31.07
     - 17.5 s
   * - merged, two groups a device
     - 18.622, 42.11
     - 15.980, 30.96
     - 22.6 s
   * - merged, four groups a device
     - 18.630, 42.27
     - 16.001, 31.15
     - 32.8 s

Two groups a device hold the merged netlist within 0.11 dB and 0.32 points
of the rc netlist at both corners, against the 0.2 dB and 1 point that the
models configuration needs, and four cost half as much CPU again for no
closer figure.

52. Separate 2f traps raised the third harmonic
===============================================

A series LC of its own from each drain to vss (1.2 nH, its MIM tuned to
3.8 GHz, the drain coil retuned to 1.0 to 1.4 nH) took the second harmonic
to -40.5 dBc at tt, but the third rose to -22.5 to -28.2 dBc against
-35.7 dBc without a trap (``signoff sim signoff/tramp19.toml full --corner
tt`` on trial copies of the output network, extracted core). A 1.35 nH trap
gave -25.8 to -28.4 dBc. Above its resonance each trap is inductive, and at
3f it cancels most of the drain capacitance that kept the differential
impedance at 3f low. The two traps now share their coil at a node tx, which
is a virtual ground of the differential mode, so the differential mode sees
only the MIMs. The third harmonic then came to -44.3 dBc at tt.

53. Trap MIM past the kit's 5 V
===============================

With one MIM from each drain to tx, the MIM carried vddpa and the drain
swing, 1.65 to 5.45 V at full drive at ff_3v6_hot_high (scratch copy of the
full deck saving the trap nodes, extracted core), past the 0 to 5 V over
which the kit's MIM model is valid. Each MIM is now a stack of two, of 3 and
1.5 times the series value, with a 10 kohm res_high_po across the lower one
that holds the middle at the DC of tx. The upper MIM carries the DC and a
third of the swing. At +6 dBm it peaks at 4.65 V and the lower one at
2.15 V (ff_3v6_cold, same kind of copy of the overdrive deck).

The same scratch check on the final circuit, with the idle of entry 58 and
the 1.3 nH drain coil, read 4.62 V on the upper MIMs, 2.08 V on the lower
ones and 1.35 V on xcy at ff_3v6_cold, and 4.30 V on the upper MIMs at
ff_3v6_hot_high, over the overdrive bench's window.

54. Fourth harmonic over the row at the ss corners
==================================================

With the 2f trap alone the fourth harmonic read -29.2 dBc at ss_3v0_cold
with the drain coil at 1.2 nH, and -29.8 dBc at ss_3v0_hot at 1.3 nH,
against the -30 dBc row (``signoff sim signoff/tramp19.toml full``, one
corner at a time, extracted core). Above 2f the trap is inductive and leaves
the drains' common mode at 4f to the drain coil. The network from tx to vss
became xlt in parallel with xly and xcy, which adds a zero at 4f, and the
fourth harmonic came to -34.3 dBc at worst (ss_3v0_cold). The extra branch
steepens the residual at 2f away from low MIM. Before the retune below, xly
at 0.8 nH gave -33.0 dBc of second harmonic at ss_3v0_hot against -33.9 dBc
at 1.2 nH, so xly is 1.2 nH. The zeros were first placed without the 40 fF wire estimates at
tx and ty, which moved the 4f zero to 7.23 GHz at ff_3v6_hot
(``signoff sim signoff/tramp19.toml cm_impedance``). xlt and xcy were
retuned with them.

55. Thin drain-gate peak at +6 dBm raised by the retuned drain coil
===================================================================

With the drain coil at 1.3 nH, which gave the most output power at tt
(18.69 dBm), the overdrive bench read a thin drain-gate peak of 1.927 V at
ff_3v6_hot_high, against 1.910 V without the trap (``signoff sim
signoff/tramp19.toml overdrive --corner ff_3v6_hot_high``, extracted core).
The drain coil is 1.2 nH, which gives 1.913 V and 18.59 dBm at tt. The
trap's MIMs now hold a larger share of the tank capacitance, so the tank
detunes further at low MIM. The gain at ff_3v6_hot is 15.47 dB against
16.51 dB without the trap (sparam bench), and it would be 15.92 dB at
1.3 nH. Entry 58 raised the output stage's idle, after which the coil went
back to 1.3 nH.

56. rc rows on the schematic driver
===================================

The output stage's configuration lists that cell alone, so its decks took
every other block from spice/, the driver as a schematic without its
extracted capacitance, while the coils had been tuned on the driver's
merged extracted netlist (entry 19). Its tanks were detuned, and the rc
rows read low. The rc decks (full_rc.sp, full_rc_short.sp and sparam_rc.sp)
now include blocks_rc.inc, which takes build/merged/tramp19_driver.spice in
place of the schematic and shares the list of the other blocks with
blocks.inc. The decks of signoff/tramp19.toml keep blocks.inc, since that
configuration puts its own extracted driver in. The driver's two netlists
were compared at tt on Magic's rc netlist of the output stage with the
short full-drive deck of entry 57 on KLU (the schematic-driver copy is a
scratch deck), and with the sparam deck, as given in the following table.

=========================  ==========  ===========  ===============
Driver netlist             pout, dBm   drain eff.   sparam gain, dB
=========================  ==========  ===========  ===============
Schematic                  17.791      37.9 %       19.014
Merged extracted           18.306      40.0 %       18.433
=========================  ==========  ===========  ===============

The extracted driver gives 0.52 dB more output power and 2.1 points more
drain efficiency at full drive, and 0.58 dB less small-signal gain, with
Rollett k of 36.5 against 29.9 (``signoff sim
signoff/tramp19_output_stage.toml full --corner tt`` and ``... sparam
--corner tt``). At the five corners of the output stage's limits the sparam
bench now gives 16.3 dB of gain at worst (ss_3v0_hot) and a Rollett k of
6.5 at worst (ff_3v6_cold), against 17.0 dB and 4.3 with the schematic
driver in the CI run of 520e617.

57. rc full-drive run most of the CI time
=========================================

The full bench on Magic's rc netlist of the output stage took 28 to 31
minutes a corner in the CI run of 520e617, most of that run. Two causes
added up. ngspice ran its default Sparse solver, and the 51 ns deck, shared
with the models configuration, runs 45 ns before its window. The rc decks
now set ``.option klu``, which ngspice reports in the run log ("Using KLU
as Direct Linear Solver"). CPU times below are the user and system time of
the whole ``signoff sim``, extraction included. On the sparam deck at tt
(schematic driver, scratch copies of sparam.sp) KLU printed every figure
equal to Sparse to the last digit (gain 19.014 dB, k 29.939, delta
0.86742) in 15.1 CPU s against 46.8 s. The short full-drive deck below at
tt, with the extracted driver, took 133.0 CPU s on KLU (``signoff sim
signoff/tramp19_output_stage.toml full --corner tt``) against 965.5 s on
Sparse (a scratch copy without the option), and every figure that the
deck and its post print was equal (18.306 dBm, 39.97 %).

The window was chosen from a scratch copy of full_rc.sp that also writes
every stress node, run by ``signoff sim`` of a scratch configuration that
includes rc_window/tramp19_rc_window.toml, at ff_3v6_hot_high and
ss_3v0_hot, with each figure computed from its waveform over ten cycles
ending at a range of times. At 51 ns it printed the same figures as the
committed deck. Output power,
drain efficiency and the thin drain-source peak are within their bounds of
the 51 ns figures by 20 ns. The thin drain-gate and driver gate-drain peaks
fall slowly to the end of the run (about 0.3 mV a ns at 40 ns at
ff_3v6_hot_high), and they set the window. The following table
gives the figures at a few window ends.

========  ===============  ===============  ===============  ===============
End, ns   ff_3v6_hot_high  ff_3v6_hot_high  ss_3v0_hot       ss_3v0_hot
          pout, dBm        thin VDG, V      pout, dBm        thin VDG, V
========  ===============  ===============  ===============  ===============
20        18.250           1.6553           15.769           1.0172
24        18.258           1.6524           15.781           1.0150
28        18.262           1.6495           15.786           1.0127
36        18.262           1.6461           15.789           1.0097
51        18.253           1.6430           15.785           1.0074
========  ===============  ===============  ===============  ===============

A window ending at 24 ns is the earliest in bounds, with the thin drain-gate
peak 9.4 mV over the 51 ns deck at ff_3v6_hot_high. The short deck
(full_rc_short.sp) stops at 28 ns, with tstart_short at 22 ns, to keep some
margin for later changes of the netlist, and the rc rows run on it.
``make rc-window`` runs both decks on Magic's rc netlist at both corners
from rc_window/tramp19_rc_window.toml and compares them. It gave the
differences (short less 51 ns) in the following table, all within 0.05 dB of
output power, 0.5 points of drain efficiency, 10 mV on every stress peak and
0.5 mA of peak drain current, the bounds of rc_window/compare.py.

========================  ===============  ==========
Figure                    ff_3v6_hot_high  ss_3v0_hot
========================  ===============  ==========
Output power              +0.0085 dB       +0.0007 dB
Drain efficiency          +0.053 points    +0.016 points
Thin VGS peak             +1.6 mV          +1.2 mV
Thin VDS peak             +0.2 mV          +0.5 mV
Thin VDG peak             +6.5 mV          +5.2 mV
Cascode VGD peak          +1.9 mV          +0.5 mV
Driver VGD peak           +5.3 mV          +4.3 mV
Peak drain current        +0.16 mA         +0.03 mA
========================  ===============  ==========

Every short figure lies at or above its 51 ns value, so the short deck reads
the stress rows on the safe side. In the same run the two corners together
took 768.5 CPU s on the 51 ns deck and 384.2 s on the short one.

The output stage's full bench on the short deck at its five corners
(``signoff sim signoff/tramp19_output_stage.toml full --corner
tt,ss_3v0_hot,ss_3v0_cold,ff_3v6_cold,ff_3v6_hot -j 2``) took 721 CPU s and
431 s of wall time, and gave the figures in the following table. The sparam
bench at the same corners took 37.7 CPU s.

============  ==========  ===========  ===========  ===========
Corner        pout, dBm   drain eff.   thin VDS, V  thin VDG, V
============  ==========  ===========  ===========  ===========
tt            18.306      40.0 %       1.262        1.206
ss_3v0_hot    15.786      29.9 %       1.062        1.013
ss_3v0_cold   17.642      38.3 %       0.961        0.905
ff_3v6_cold   19.936      47.1 %       1.463        1.397
ff_3v6_hot    17.045      33.0 %       1.540        1.477
============  ==========  ===========  ===========  ===========

The figures above are from Magic's own rc netlist with its body line and
lumped finger gates, before entries 49 and 50 and the trap. On the netlist
that the rows now run on, ``make rc-window`` put every figure within its
bound again (largest differences +0.012 dB, +0.063 points and +6.3 mV of
thin drain-gate peak, all at ff_3v6_hot_high), and the two corners took
312 CPU s on the 51 ns deck and 193 s on the short one.

58. Thin drain-gate margin at +6 dBm lost to the distributed gates
==================================================================

With the gate fingers distributed (entry 49), the taps (entry 48) and the
trap (entries 52 to 55) in the merged netlist, the overdrive bench read a
thin drain-gate peak of 1.902 V at ff_3v6_hot_high, over the 1.90 V that
was planned, and the gain at ff_3v6_hot was 15.37 dB (``signoff sim
signoff/tramp19.toml full overdrive sparam --corner
tt,ss_3v0_hot,ff_3v6_hot,ff_3v6_hot_high --samples 0``, extracted core).
Less gate resistance lets more of the overdrive reach the thin gates. The
driver's tank shunt or tail could bound the swing, but both would take
gain that the ff_3v6_hot corner no longer had. The output stage's idle was
raised instead, from 3.0 to 3.9 mA a half, by a sixth unit in the pfet
copy into the replica (xmpd). The peak falls where the gate's lowest point
rises, so the thin gates' DC level moves the drain-gate peak directly,
while the idle's gm lifts the gain. With the drain coil back at 1.3 nH the
same runs gave the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - 3.0 mA, 1.2 nH
     - 3.9 mA, 1.3 nH
   * - Thin drain-gate peak at +6 dBm, ff_3v6_hot_high
     - 1.902 V
     - 1.894 V
   * - Gain, ff_3v6_hot
     - 15.37 dB
     - 18.03 dB
   * - Output power, ss_3v0_hot
     - 15.84 dBm
     - 15.996 dBm
   * - Drain efficiency at worst
     - 28.4 % (ff_3v6_hot)
     - 29.6 % (ss_3v0_hot)

With 3.9 mA and the 1.2 nH coil the peak read 1.880 V, and the power and
efficiency at ff_3v6_hot 16.94 dBm and 29.5 %. The 1.3 nH coil gives
32.1 % there for 14 mV of the peak. The quiescent current is 12.8 mA at tt
with 3.9 mA a half (quiescent bench), against the specification's 30 mA.


59. Compression sweep above the 1 dB drop
=========================================

The first whole sign-off run with the raised idle of entry 58 failed at
ss_3v0_cold and ff_3v6_cold: the compression bench's first step across
compression, -3 dBm, already showed more than 1 dB of gain drop, so the
drop lay between it and the low step, 22 dB away, and the model bench,
which steps the same drives, failed with it (``signoff run
signoff/tramp19.toml``, extracted core). The idle's 2.6 dB of gain moved the
input 1 dB point down. The five steps across compression now run from -6.6
to +1.0 dBm, 1.9 dB apart, and the low step from -25 to -27 dBm, so it stays
20 dB under the highest input 1 dB point. ``signoff sim signoff/tramp19.toml
compression`` at the six corners then put the input 1 dB point between
-5.08 dBm (ss_3v0_cold) and +0.35 dBm (ff_3v6_hot), inside the steps at
every corner.


60. Ring contacts too close at the driver's corners
===================================================


The first drawing of the segmented driver, with the ring's inner edge at
48.4 um from the axis, failed KLayout's ct.2 (mcon spacing) 40 times where
the ring's sides meet its top, bottom and tap bars. Each side and bar is
filled with its own centred contact array, and at that width the top's
first mcon came within 0.11 um of the side's inner column. At 48.5 um the
gap is 0.23 um, and Magic and KLayout give zero errors (``signoff run
signoff/tramp19_driver.toml --only drc,lvs``).

61. Driver input lines coupled
==============================

The neutralising fingers sit inside the pair's units, so the pair row has
single-finger gate bars of alternating nets. A first cut gave each half its
own gp and gn line beside the row, so that no stub crossed the axis, and the
C-only extraction (``signoff extract``, merged by ``make extracted``) read
44.0 fF from gp to gn, against 9.9 fF in the earlier drawing's, because three
pairs of long gp and gn lines ran side by side. The drawing now keeps one
line a half, as before, with the far stubs crossing the axis, and sets the
pair row half a finger pitch off the axis so that those stubs lie 1 um from
the copy's. gp to gn is 30.5 fF, most of it between neighbouring gate bars
of the two nets.

62. Segment devices read as subcircuit calls
============================================

``make extracted`` stopped in the driver's merge with "extracted
sky130_fd_pr__nfet_g5v0d10v5 junction on net vss has no schematic device".
The tail segments' junction lines end in an inline comment (``$ 3 cells``),
whose words the merge step took for pins, so each segment looked like a
call of a subcircuit named after the comment's last word. The merge step
now cuts inline comments before it reads a line.

63. Driver junctions lost in the schematic
==========================================

The schematic driver writes its junction areas as expressions of a
parameter named sd, which is also a parameter of the kit's
nfet_g5v0d10v5 subcircuit (the LOD spacing, 0 by default). ngspice takes the
kit's value inside the instance, so every area in the schematic driver is 0
and every perimeter lacks its sd term (an ngspice operating point of a probe
instance showed ad=0 against 5e-12 written as a number). The merged netlist
writes the extracted areas as numbers and is not affected. With the same
extracted capacitors, the schematic driver gave 17.77 dBm and the merged
netlist 16.49 dBm at tt (full bench, scratch configurations). The parameter
is now named sdw in the schematic, so schematic runs of the driver carry its
junctions.

64. Driver tanks detuned by the drawn, neutralised driver
=========================================================

With the redrawn driver merged, ``signoff sim signoff/tramp19.toml full
--corner tt`` gave 16.49 dBm and 31.5 % (power-added efficiency 27.3 %), and
at ss_3v0_hot 14.00 dBm and 23.8 %, under the 15 dBm row, against 18.71 dBm
at tt on the earlier extracted driver. Each drain now carries the
neutralising pair's two overlaps and its 70 um2 of junction on top of the
pair's, and 110 fF of wiring against 78 fF, so the tank resonates below
1.9 GHz. In scratch copies of the interstage with the coil halves at 4.0,
3.8 and 3.6 nH in place of 4.58 nH the tt figures were 18.31, 18.65 and
18.72 dBm, and at 3.6 nH ss_3v0_hot gave 16.06 dBm and 29.8 % (full bench,
extracted core). The coil halves are now 3.6 nH, which puts the peak of
Sdd21 at 1.90 GHz at tt against 1.70 GHz with 4.58 nH (sparam bench,
extracted core).


65. Thin drain-gate peak at +6 dBm on the retuned driver
========================================================

With the tanks retuned to 3.6 nH and the shunts at 620 ohm, the overdrive
bench read a thin drain-gate peak of 1.955 V at ff_3v6_hot_high against
1.95 V (``signoff sim signoff/tramp19.toml overdrive --corner
ff_3v6_hot_high --samples 0``, extracted core). The tanks now peak at the
carrier, so the same tail current gives a larger gate swing than on the
detuned tank. The shunts were cut to 575 ohm (l=2.4 um), which gives 1.919 V
there, and the output power at ss_3v0_hot falls from 16.06 to 15.95 dBm
(full bench, extracted core).

66. Off state still falling at the end of the window
====================================================

With every segment off the driver pair's common source floats. At full
drive the pair rectifies into it, and only the leakage of the switched-off
tail discharges it, so the source climbs for hundreds of ns and the pair's
conduction, and with it the output, keeps falling. The first steps run
refused the off state at ff_3v6_hot_high, where the two halves of the 45 to
51 ns window differed by 0.073 dB in output power (``signoff sim`` of the
steps bench on signoff/tramp19.toml without the driver's layout keys, so
with the schematic driver and the merged output stage). A scratch copy of
the deck ran the off state alone to 400 ns at the same corner and read the
following.

.. list-table::
   :header-rows: 1

   * - Window end
     - 10 ns
     - 51 ns
     - 100 ns
     - 200 ns
     - 400 ns
   * - Output power, dBm
     - -19.00
     - -20.39
     - -21.52
     - -23.01
     - -24.64
   * - Pair common source, V
     - 1.538
     - 1.560
     - 1.577
     - 1.599
     - 1.621

Every bias line stayed within 0.3 mV over the same run. The reading at
51 ns therefore bounds the off state's output from above. The steps bench
keeps the off state on the 51 ns window and prints the drift of its window
halves (off_drift_db, off_settle_db and off_settle_idd_pct) instead of
refusing the run, and the rows steps_off_settled and
steps_off_settled_current hold them to the 0.05 dB and 0.5 % of every
settled window. Those rows failed at ff_3v6_hot (0.057 dB) and
ff_3v6_hot_high (0.073 dB) with the schematic driver. Because a falling
output only lowers the off state's true level under the figure read, the
row on the output now holds the signed drift (off_drift_db), so a rise of
more than 0.05 dB is refused and a fall is not. Holding the pair off
without any segment on (its gate bias vgd pulled to vss) would settle the
node, at the cost of a switch in the input network and a slower start at
level 0. It was not built.

67. Short window for the power levels
=====================================

The steps bench runs nine transients a corner. On the 51 ns deck it took
190 CPU s at tt (user time of ``signoff sim`` with the schematic driver and
the merged output stage, KLU). The levels settle from the drive's turn-on
sooner at low power than at full power. At tt the output power came within
0.05 dB of its final value 8.5 ns after the start at level 0 and 13.8 ns
at level 7, and the supply current within 0.5 % at 8.0 and 15.9 ns. At
ff_3v6_hot_high the figures were 9.1 and 16.9 ns for the output power and
9.1 and 19.1 ns for the current. A scratch copy of the deck with every run
on the 22 to 28 ns window was compared with the 51 ns deck at tt and
ff_3v6_hot_high. The worst differences over the eight levels are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_3v6_hot_high
   * - Output power, levels 0 to 7
     - 0.003 dB
     - 0.011 dB
   * - Drain and power-added efficiency, levels 0 to 7
     - 0.010 points
     - 0.032 points
   * - Stress peaks, levels 0 to 7
     - 0.5 mV
     - 1.4 mV
   * - Output power, off state
     - 0.040 dB
     - 0.715 dB

The levels therefore run on the 22 to 28 ns window and the off state on the
51 ns window (entry 66). The bench then took 114 CPU s at tt, against 190 s
on the 51 ns window alone and 104 s on the short window alone, so six
corners and ten mismatch samples cost about 31 CPU minutes.

68. Off state without the neutralising pair
===========================================

A scratch copy of the driver without xmxp and xmxn was run on the 51 ns
steps deck at tt and ff_3v6_hot_high (schematic driver, merged output
stage). Without the pair the input's coupling through the driver pair's
gate-drain capacitance held the off state about 5 dB under the lowest
level, and it also lifted the lowest level and shrank the bottom step to
under 1 dB. The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, with
     - tt, without
     - ff_3v6_hot_high, with
     - ff_3v6_hot_high, without
   * - Full power, dBm
     - 18.77
     - 18.39
     - 18.89
     - 18.59
   * - Level 0, dBm
     - 1.04
     - 3.69
     - 1.40
     - 4.46
   * - Off state, dBm
     - -26.82
     - -2.09
     - -20.39
     - -0.56
   * - Off under full power, dB
     - 45.6
     - 20.5
     - 39.3
     - 19.1
   * - Off under level 0, dB
     - 27.9
     - 5.8
     - 21.8
     - 5.0
   * - Step from level 0 to 1, dB
     - 2.00
     - 0.97
     - 2.08
     - 0.99

The off state with the pair at ff_3v6_hot_high is the reading at 51 ns,
which is still falling (entry 66).

69. Top steps compressed at the ss corners
==========================================

The first steps run on all six corners met every row but the smallest step
at the ss corners, where the step from level 6 to level 7 read 1.11 dB
against 1.5 dB at both ss_3v0_hot and ss_3v0_cold (``signoff sim`` of the
steps bench with the schematic driver and the merged output stage). At
3.0 V the output stage is already near its saturated power at level 6, so
the four half-units that level 7 adds raise the output by little. The same
step read 1.83 dB at tt, and the smallest step under the ten mismatch
samples at tt was 1.55 dB, on the same step. The largest step was 3.45 dB
at tt and the lowest level 2.77 dBm at worst (ff_3v6_cold), both well
inside their rows.

The fix moves current from the middle levels to the top segment, so the
top levels lie further apart in tail current where the output stage
compresses. A scratch copy of the driver and the segment bias with the
segments resized from 3, 1, 2, 2, 4, 4, 6, 8 half-unit cells to 3, 1, 2,
2, 2, 4, 5, 11 (1.5, 2, 3, 4, 5, 7, 9.5 and 15 units on) gave the smallest
and largest steps in the following table, with every other figure at
level 0 and level 7 unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest step, now
     - Smallest step, resized
     - Largest step, resized
   * - tt
     - 1.83 dB
     - 1.89 dB
     - 3.15 dB
   * - ss_3v0_hot
     - 1.11 dB
     - 1.78 dB
     - 3.09 dB
   * - ss_3v0_cold
     - 1.11 dB
     - 1.83 dB
     - 3.07 dB
   * - ff_3v6_cold
     - 2.04 dB
     - 1.78 dB
     - 3.23 dB

The largest segment then holds 11 cells instead of 8, which raises the
gate charge that it draws from vts at a level step by 11/8. The segments
were resized to 3, 1, 2, 2, 2, 4, 5, 11 in the driver, its layout and the
segment bias. On the drawn driver the smallest step then read 1.78 dB at
ss_3v0_hot and 1.80 dB at ff_3v6_cold, the largest 3.17 dB, and level 0
2.61 dBm at worst (``signoff sim signoff/tramp19.toml steps --corner
ss_3v0_hot,ff_3v6_cold --samples 0``, extracted core).


70. Segment lines moved by the tail's second harmonic
=====================================================

The tail drains carry the pair's common mode at 2f, and each segment's
gate-drain capacitance couples it onto the segment's gate line, which its
switch holds to vts or to vss. With the first cut's switches of 2 um a cell
the level_step bench's waveforms put 10.83 mV on line t6 at level 6 at
ss_3v0_cold, against the 10 mV planned (``signoff sim`` of the level_step
bench on a copy of signoff/tramp19.toml without the driver's cell, so with
the schematic driver and the merged extracted output stage). The pass switch
has its least overdrive there, 3.0 V on its gate against 1.05 V of vts.
Added line capacitance would also hold the line, but a turning-on segment
draws that capacitance's charge from vts as well, so the switches were
widened to 4 um a cell instead. The same runs then read 7.96 mV at
ss_3v0_cold, the worst of the six corners, and the bench prints the figure
as line_ripple_mv.

71. Segments held on after vccd was lost
========================================

The vccd detector pulls nov up from vdd, and nov holds every level shifter
off while vccd is down. In the first cut a fixed pfet of 0.42/20 pulled nov
up with about 1 to 2 uA through a 10 by 10 um MIM to vdd, and a block run of
the segment bias alone (scratch deck at tt) kept segment 7 on for 150 ns
after vccd had fallen. With a 5 by 5 um MIM the sequencing bench's vccd run
still read a segment line at 955.6 mV 50 to 60 ns after vccd reached vss at
ss_3v0_hot, where the pull-up gives about 1 uA at 3.0 V (``signoff sim`` of
the sequencing bench, same netlists as entry 70). The pull-up is now a
quarter unit of the gate bias's pfet mirror, 6.4 uA, which flows only while
iref does. Without iref vts is down as well, so no segment can conduct, and
the detector draws nothing in the off state. The same runs at the six
corners then read every segment line at 41.0 mV or less while vccd is absent
and 60 ns after it is lost, and the off bench's supply current fell to
0.038 uA at worst (ff_3v6_hot_high).

72. Leakage of the bit inverters
================================

The segment_static bench read 424 nA into the eight channels at ff_3v6_hot
with every bit high, 418 nA of it from vccd, against the 100 nA allowed for
leakage (``signoff sim`` of the segment_static bench, schematic). The idle
pfets of the bit inverters were thin devices 0.15 um long. At 0.5 um the
worst of the three states is 7.08 nA at ff_3v6_hot.

73. Quiescent current over its budget
=====================================

The first cut's vts diode ran at 513 uA, and the quiescent bench read
13.28 mA at tt against the 12 mA budget (``signoff sim`` of the quiescent
bench, same netlists as entry 70). The 25 pF on vts sets the dip when a
segment turns on, and the diode's impedance sets only the recovery. vts now
runs at 141 uA, 5.5 units of the pfet mirror into five fingers of 5.77 um at
the tail's current density. The level_step bench then read at worst a
settling time of 13.2 ns (ff_3v6_cold) against 30 ns, an excursion of
0.247 dB against 0.5 dB, and the quiescent bench 12.90 mA at tt. The
remaining excess over 12 mA is the output stage's idle of entry 58, and the
full bench at tt read 18.73 dBm and 40.7 % against 18.77 dBm and 40.8 % for
the first cut.


74. Deeper turn-on dip with the 11-cell top segment
===================================================

With the top segment at 11 cells (entry 69) the level_step bench on the
drawn driver read an envelope excursion of 0.394 dB at ff_3v6_cold against
0.5 dB (``signoff sim signoff/tramp19.toml level_step --corner
ss_3v0_hot,ff_3v6_cold --samples 0``, extracted core). The segment's gate
charge comes from the vts decoupling, so the other segments' gates dip when
it turns on, and 11 cells draw 11/8 of the charge planned for. The
decoupling grew from 14 to 20 MIMs (25 to 36 pF), which gives 0.320 dB
there.


75. Balun fault caught by a hair on the retuned driver
======================================================

The whole sign-off run of this revision caught the planted balun slip
(the capacitor from bn to out entered ten times too large) with a model gain
of 14.98 dB at tt against the 15 dB of model_gain (``signoff run
signoff/tramp19.toml``, faults), where the same slip had given 12.2 dB
before. The retuned driver tanks (entry 64) added about 0.7 dB of gain, and
a fault that a tenth of a dB of design margin can hide is no test. Other
slips of the balun were tried on the sparam bench at tt on patched copies
(transistors' gain, extracted core): the same capacitor a hundred times
too large read 14.15 dB, the capacitor from bp to vss ten times too large
13.74 dB, and the coil from bn to vss entered as 0.59 nH in place of 5.9 nH
7.17 dB. A coil entered ten times too large raises the gain (25.6 dB), so it
cannot serve. The fault is now the 0.59 nH coil
(tests/faults/balun_coil_tenth.patch), still named against model_gain.


76. Top step under mismatch at the ss corners
=============================================

The records run the steps bench at the five corners of the specification
with the ten fixed-seed mismatch samples at each (``make records``, which
calls ``signoff sim signoff/tramp19.toml steps`` on those corners,
extracted core), while sign-off holds the step rows under mismatch at tt
alone. The smallest step under mismatch read 1.82 dB at tt, 1.68 dB at
ff_3v6_cold, 1.77 dB at ff_3v6_hot, 1.51 dB at ss_3v0_hot and 1.40 dB at
ss_3v0_cold (sample 4, the step from level 6 to 7, with level 5 to 6 at
1.58 dB), against 1.5 dB. At 3.0 V the top levels sit in compression, so a
sample whose output stage compresses earlier loses the top step first. A
larger top segment would widen it at the cost of the middle steps (entry
69). The case is listed in signoff/pending and was not mended here.

77. Random stimulus that missed the middle trip levels
======================================================

The logic bench (``python -m tramp19.logic_bench logic``, Icarus Verilog 13)
runs rtl/tramp19_ctrl.sv beside a behavioural model written apart from it.
The first weighting of the random bursts (24,000 clocks, ovp toggled at one
clock in six in a tenth of the bursts, and a run of clean bursts after only
half of the trips) printed 202 of its 228 trips at a history of off, none at
levels 3 to 5, and no full ramp at ramp codes 1 and 3. Repeated trips held
the cap near off, so the stimulus rarely reached the higher levels. ovp was
then made sparse in the toggling mode, three quarters of the tripping bursts
are now followed by three to nine clean bursts, and the random part runs for
40,000 clocks. The logic bench now prints at least four trips at every level
and at least one full ramp at every code.

78. Hand expectation of the trip after reset
============================================

The directed case with ovp held high through reset and its release, tx_en
high, expected the burst off two clocks after level 0. The run failed (seg
00000001 with tripped set) while the RTL and the model agreed. The
expectation was wrong: the ramp reaches level 1 on the clock before the
trip, so the fold to off takes two steps, through level 0. The case now
expects level 1 before the trip and off two clocks after it.

79. Cold fast Liberty not the hold corner
=========================================

The flow bench (``python -m tramp19.flow``) runs the stock OpenROAD flow on
sky130hd and times the routed block again with each corner's Liberty alone.
The first run took sky130_fd_sc_hd__ss_n40C_1v60 as the slow corner and
sky130_fd_sc_hd__ff_n40C_1v95 as the fast one, on the assumption that the
cold file at the high voltage is the fastest. The routed block of that run
(6_final.odb with the flow's own SPEF) was then timed in openroad with each
file loaded alone and the committed SDC. The worst slacks were as follows.

============================ ============ ===========
Liberty file                 Setup (ns)   Hold (ns)
============================ ============ ===========
ss_n40C_1v60                 4.2729       0.2558
ss_100C_1v60                 4.3860       0.3392
tt_025C_1v80                 4.7079       0.2072
ff_n40C_1v95                 4.8087       0.1288
ff_100C_1v95                 4.8129       0.1085
============================ ============ ===========

The cells are slower cold on some arcs and hot on others at both voltages,
and at 1.95 V the hot file gave the smaller hold slack. The fast corner is
now sky130_fd_sc_hd__ff_100C_1v95, so the flow repairs hold against it. The
next run gave a fast hold slack of 0.1082 ns. The slow corner stays cold,
which gave the smaller setup slack.

80. Unbounded row refused
=========================

The cell count and the area have no bound. ``signoff validate`` refused a
row with neither min nor max ("needs min or max, or stretch = true"). Both
rows are stretch rows with no bound, so they are printed and gate nothing.

81. Segment pins described with the planned sizes
=================================================

The pin table of the datasheet and the README still gave segments 4 to 7 as
4, 4, 6 and 8 cells, the sizes of the plan, after the tail had been resized
to 2, 4, 5 and 11 cells (design note 69). The table is hand-written product
data in doc/product.toml and nothing compared it with the netlist. It now
gives the channels' own cell counts, and tests/test_product.py holds every
segment pin's count to the ``cells`` parameter of its channel in
tramp19_segment_bias.

82. A flat step read as a rise
==============================

The burst post first counted a step as rising whenever its envelope read
higher than the level before. On a test case whose level 5 repeats level 4,
the two windows differed by 1.4e-6 dB of sampling noise and the flat step
counted as a rise. A step must now rise by more than the envelope reader's
least step of 0.5 dB, the bound that the level_step post already uses for a
missing edge, and tests/test_burst.py holds the flat case at one non-rising
step.

83. seg7 shared a flop with the present level
=============================================

The first RTL kept the present level in a 4-bit register beside the eight
seg flops. Its code for level 7 is 8, so seg7 (present above 7) was the same
signal as the register's top bit, and synthesis merged the two: the flow's
netlist had 37 flops where the RTL had 38. seg7 still came from a flop, but
not from a flop of its own. The seg flops now hold the present level, which
is read back from them, and a pattern that is no thermometer reads as off.
The netlist of Yosys's synth has 33 flops, eight of them seg, and the logic
bench gave 0 failures in 226,972 checks on the change.

84. Mirror tail on the timer
============================

The power-on reset (tramp19_power_on_reset in tramp19_segment_bias) charges
a gate-capacitor timer through a res_high_po, reads it with a Schmitt
trigger and holds the timer while vccd still rises. Figures marked
"por_char" come from a scratch deck of the segment bias alone, run with
``signoff sim`` at the corners of signoff/tramp19.toml at vccd 1.62 and 1.98
V on the schematic. That deck is not committed. The first rise detector
mirrored the MIM's current eightfold straight onto the timer. After a 100 ns
edge the diode's current falls only as 1/t, and the mirror's tail kept
stealing the timer's charge: por_n released 4.0 us after vccd was up at tt,
and the supply still drew 0.17 uA 5 us later (por_char, tt). The mirror now
works against its own resistor, and an inverter of that node drives a clamp
on the timer, so the tail ends the hold at one threshold current and no
longer integrates on the timer.

85. Thin pfets too weak at low vccd
===================================

With a pfet diode as the rise sensor and the kit's nfet_01v8 and pfet_01v8
in the Schmitt trigger, a 10 us and a 20 us vccd ramp released por_n
mid-ramp, at a vccd of about 0.85 V (por_char, tt). pfet_01v8 needs 0.87 V
of gate drive at tt and 1.02 V at ss_3v0_cold for 100 nA at W/L = 2, against
0.56 V and 0.64 V for nfet_01v8, so at low vccd neither the sensor nor the
Schmitt trigger's pull-up worked, while the timer followed vccd within 0.2 V
and the nfets pulled the Schmitt trigger's output low. The sensor became an
nfet diode lifted by the MIM from vccd, which works from one nfet threshold,
and the Schmitt trigger's and the detector's pfets became pfet_01v8_lvt
(0.34 V at tt, 0.58 V at ss_3v0_cold).

86. Short lvt pfet leaking
==========================

The detector's inverter pfet, pfet_01v8_lvt at 0.5 um, leaked 67 nA at
ff_3v6_hot, and the reset alone drew 72 nA from vccd once released (scratch
operating point of tramp19_power_on_reset, ff_3v6_hot). At 2 um it leaks 1.1
nA and the reset 6.5 nA.

87. Release spread from the passive corners
===========================================

With MIMs for the timer and the sensor, por_n released between 1.02 and 2.25
us after a 100 ns edge (ss_3v0_hot at vccd 1.62 V the latest, por_char). The
detector's tail scales with the sensor's resistor times its MIM and the
timer with its own RC, so both grow at the high passive corner and shrink at
the low one. The timer's MIM was replaced by an nfet gate capacitor, whose
spread over the corners is a few percent, and the timer resistor was
shortened. Cutting the detector's resistor further to shorten the tail then
released 10 us edges early at the ff corners (por_char, low passives),
because the slowest edge held scales with the same resistor. It was set at
1650 um, where 12 us edges are held at every corner.

88. Gate capacitor as the sensor
================================

A pfet_01v8_lvt gate capacitor in place of the sensor's MIM released every
10 us ramp at a vccd of about 0.55 V (por_char, tt and ff). Until vccd
exceeds the diode's level by a threshold the capacitor is depleted and
passes little current, so the clamp never came on. The sensor stays a MIM.

89. Latched release kept through a quick loss of vccd
=====================================================

A pfet that tied the timer to vccd once released (to end the resistor's
current at once) kept the Schmitt trigger in its released state through a
200 ns loss of vccd: on the re-power por_n rose to 0.95 V at a vccd of 1.0 V
for about 30 ns before the detector clamped the timer again (por_char,
ff_3v6_cold at 1.98 V). The latch was removed. A pfet_01v8_lvt from the
timer to vccd, gated by vccd, empties the timer when vccd falls, and the
detector's tie to vss is gated by the timer instead of por_n. The timer's
resistor now settles its last charge in a few microseconds after the
release, which the static-current run waits out.

90. por_n left at a threshold with vccd off
===========================================

When vccd fell, por_n kept 0.65 to 0.9 V on its wire through the output
pfet's threshold, and held it into the re-power (por_char, ss_3v0_cold and
ff_3v6_cold). At the ff corners that is above the nfet_g5v0d10v5 threshold
(0.58 V at ff_3v6_hot) of the nov pull-down, which por_n gates. A weak
nfet_g5v0d10v5 (0.42/4 um) from por_n to vss, gated by nov, empties it while
vccd is low and gives way to the output inverter at release. The re-power's
por_n then stays under 0.03 V until the hold is timed again.

91. Times set before a tran
===========================

The first sequencing run with the power-on cases lost every figure of its
three new runs (``signoff sim signoff/tramp19.toml sequencing --corner tt``,
"&run_end: no such variable"). A ``let`` before ``tran`` lands in the
previous run's plot, which the new plot does not see. The run's times are
now set after each ``tran``.

92. Step of the vccd-on run
===========================

The vccd-on run at full drive lasts 2.22 us. At the 5 ps maximum step of the
other full-drive runs it took 606 CPU seconds at tt on the extracted core,
against 57 s for the 200 ns vccd-lost run (scratch copy of the sequencing
deck with runs 7 to 9 and ``rusage``). At 20 ps it took 162 s and at 50 ps
155 s, because ngspice's own error control then sets the step. Every figure
of the run agreed with the 5 ps run within 0.5 mV (stress peaks), 0.03 dB
(output) and 0.1 ns (release), so the run takes 20 ps.


93. The flow run under make's job server
========================================

In the whole run (``make signoff``, which runs the three configurations with
``make -j``), the flow bench stopped in its first steps with "No rule to make
target ... 2_1_floorplan.sdc", and its five rows failed while every other row
passed. The same bench had passed under ``signoff sim`` from a shell. The
stock flow is a make of its own, and it inherited MAKEFLAGS with the parent's
job server, so its steps ran side by side out of order. tramp19/flow.py now
starts the flow without MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES, and
``make -j3 flow`` then gave every figure of the earlier runs (setup slack
4.27 and 4.81 ns, hold slack 0.289 and 0.176 ns, no route violation).


94. Schematic compression without the drawn cells' wiring
==========================================================

The compression row held only on the merged extracted netlists, while the
specification names the schematic transistors. On the schematic at
ff_3v0_hot_low (ff, 3.0 V, 85 C, low passives, vccd 1.62 V) the
compression point read 11.51 dBm against 12 dBm, with a small-signal gain of
15.09 dB (``signoff sim signoff/tramp19_schematic.toml compression --corner
ff_3v0_hot_low``). The driver tanks were tuned on the extracted core, whose
driver carries about 110 fF of wiring on each drain and whose output stage
carries its gate wiring behind the coupling capacitors. The drawn cells'
schematics carried neither, because a drawn cell had lost its estimates, so
the schematic's tanks peaked near 2.2 GHz. Sdd21 of the sparam bench at tt
peaked at 2.20 GHz on the schematic and at 1.90 GHz on the extracted core
(scratch configurations, 50 MHz steps).

The estimates could not go back into the schematics, because signoff's LVS
refuses a drawn cell's schematic that holds ideal elements ("the schematic
holds ideal elements, which can't be drawn: cw_dp", scratch copy). Each drawn
cell now has its wire estimates in spice/CELL_wiring.inc, read off its
extraction, and ``make estimated`` (layout/wire_estimates.py) writes the
schematic with them into build/estimated for the schematic configuration.
The merged and rc netlists are unchanged. With the driver's estimates alone
the tanks peaked at 2.05 GHz and the crossing gave 14.96 dBm. With the
output stage's as well they peak at 1.90 GHz at tt, where the extracted core
peaks, and the crossing gives 16.72 dBm with 17.67 dB of small-signal gain
(the same compression run). The schematic's gain at 1.9 GHz is 21.76 dB at
tt against 20.80 dB on the extracted core (sparam bench, scratch
configurations), because the schematic carries no gate or wire resistance.
In the CI run of ebd450d the schematic configuration held the row at its
seven corners, 16.72 dBm at worst (ff_3v0_hot_low) and 19.78 dBm at tt.
