# tramp19

tramp19 is a 1.9 GHz differential cascode class-AB power amplifier on SKY130
for the transmit path of a cordless-handset radio. It delivers at least
15 dBm into 50 ohm from a 3.0 to 3.6 V supply over -40 to 85 C. Each half of
its output stage is a thin-oxide nfet_01v8 under an nfet_g5v0d10v5 cascode,
with no tail source, biased just above threshold so that the supply current
follows the drive. A differential driver on a mirrored tail bounds the
thin-oxide gate swing, a lattice balun turns the 50 ohm load into
100 ohm between the drains, and a common-mode trap keeps the drains' second
and fourth harmonics off the load. The driver's tail is split into eight
segments, switched by the logic-level pins seg0 to seg7 as a thermometer
code, which give eight output power levels from full power down to about
+1 dBm, and an off state. The control logic tramp19_ctrl, a SystemVerilog
block on the logic supply vccd, ramps the segments up and down once a burst,
folds the level back on an over-voltage flag, and is held in reset with every
segment off by a power-on reset on vccd.

## 1 Block diagram

<!-- begin diagram, written by make datasheet from doc/product.toml -->
```
                  vdd                       vdd                        vddpa
                   |                         |                           | centre tap
        575 ohm // coupled coil, k 0.9  2 kohm feed from vgo     coupled coil, k 0.85
                   |                         |                           |
 inp --||--+-- [pair 280/0.5] -- drv_dp --||--+-- [M1 400/0.15]-midp-[M2]-- pa_dp --||--+
           65   [neutralising pair]                                             [lattice balun]-- out 50 ohm
 inn --||--+-- [pair 280/0.5] -- drv_dn --||--+-- [M1 400/0.15]-midn-[M2]-- pa_dn --||--+
           |         |                       |                 |                  |
          vgd   [tail: 30 cells in           vgo               vcg               [2f and 4f common-mode trap to vss]
                 8 segments]                                   |
                     | t0..t7                      [cascode bias: 23.6 pF MIM bank]
 vccd, seg0..seg7 --> [segment bias: power-on reset, vts line, level shifters to vdd,
        ^              pass and shunt switches] --> por_n --+
        | seg0..seg7        ^ pg                            | rst_n = radio's reset AND por_n
 [tramp19_ctrl on vccd: ramp, cap, fold-back] <-------------+
        ^ clk, tx_en, level, ramp, ovp from the radio
 iref 50 uA --> [gate bias: tail mirror, driver replica, output replica loop,  --> vgd vtb vgo
                 vcg loop on a 0.636 divider of vdd switched by iref]          --> vcg
```
<!-- end diagram -->

The analog blocks are hand-written SPICE subcircuits, one a file under spice/,
and the control logic is one SystemVerilog file under rtl/.

| Block | Subcircuit | Ports |
|---|---|---|
| Top level | tramp19 | vdd vddpa vss inp inn iref out vccd seg0 to seg7 por_n |
| Input network | tramp19_input | inp inn gp gn vgd vss |
| Driver | tramp19_driver | gp gn t0 to t7 dp dn vss |
| Interstage | tramp19_interstage | vdd dp dn gp gn vgo vss |
| Output stage | tramp19_output_stage | gp gn vcg dp dn vss |
| Gate bias | tramp19_gate_bias | vdd iref vcg vgd vtb vgo pg vss |
| Segment bias | tramp19_segment_bias | vdd vccd pg seg0 to seg7 por_n t0 to t7 vss |
| Power-on reset, inside the segment bias | tramp19_power_on_reset | vccd por_n vss |
| Cascode bias | tramp19_cascode_bias | vdd vcg vss |
| Output network | tramp19_output_network | vddpa dp dn out vss |
| Coils | tramp19_coil, tramp19_coil_ct | a b; a b ct |
| Control logic (rtl/tramp19_ctrl.sv) | tramp19_ctrl | clk rst_n tx_en level[2:0] ramp[1:0] ovp seg[7:0] tripped busy |

The coils are lumped with the series loss of Q 30 at 1.9 GHz. They are the
only ideal elements, because the kit has no inductor model. Every other
resistor and capacitor is the kit's (res_high_po, res_generic_po,
cap_mim_m3_1), every transistor carries its junction areas, and each block
carries estimated wire capacitances as plain capacitors named cw_*. LVS
refuses such capacitors in a drawn cell's schematic, so the driver and the
output stage keep theirs, read off their extraction, in
spice/tramp19_driver_wiring.inc and spice/tramp19_output_stage_wiring.inc.
`make estimated` (layout/wire_estimates.py) writes each schematic with its
estimates into build/estimated, for the schematic configuration.

The pins of the top-level subcircuit tramp19 are described in the following
table.

<!-- begin pins, written by make datasheet from doc/product.toml -->
| Pin | Type | Description |
|---|---|---|
| vdd | Supply | Core supply, 3.0 to 3.6 V. Feeds the driver tanks and the gate bias, which holds the cascode gates at 0.636 of vdd while iref flows. |
| vddpa | Supply | Output-stage supply, held at the vdd voltage in every testbench. Feeds both drains through the centre tap of the coupled drain coil, 1.3 nH a half. |
| vss | Ground | Ground, and the only net that taps the substrate. |
| inp | RF input | Positive RF input, AC-coupled, 65 ohm to the driver gate bias, so 130 ohm differential with inn, for a 100 ohm differential source. |
| inn | RF input | Negative RF input, AC-coupled, 65 ohm to the driver gate bias. |
| iref | Bias input | Reference current of 50 uA sourced into the pin, for example by a pfet mirror. The pin sits about 1 V above vss, at the tail replica diode. Without it every bias line falls to vss and both supplies draw leakage alone. |
| out | RF output | Single-ended RF output from the lattice balun into a 50 ohm load to vss. |
| vccd | Supply | Logic supply of the segment bits, 1.62 to 1.98 V. Without it every segment is held off and the output stays at the off level. |
| seg0 | Logic input | Enable of tail segment 0 (3 cells), at vccd level. High at power level 0 and above, low only when off. |
| seg1 | Logic input | Enable of tail segment 1 (1 cell), at vccd level. High at power level 1 and above. |
| seg2 | Logic input | Enable of tail segment 2 (2 cells), at vccd level. High at power level 2 and above. |
| seg3 | Logic input | Enable of tail segment 3 (2 cells), at vccd level. High at power level 3 and above. |
| seg4 | Logic input | Enable of tail segment 4 (2 cells), at vccd level. High at power level 4 and above. |
| seg5 | Logic input | Enable of tail segment 5 (4 cells), at vccd level. High at power level 5 and above. |
| seg6 | Logic input | Enable of tail segment 6 (5 cells), at vccd level. High at power level 6 and above. |
| seg7 | Logic input | Enable of tail segment 7 (11 cells), at vccd level. High at power level 7 and above. |
| por_n | Logic output | Power-on reset at vccd level, low until vccd has stood for about 1 us and high after. While it is low every segment is held off. The control logic's rst_n is the radio's reset ANDed with por_n. |
<!-- end pins -->

The characteristics of section 2 hold under the following operating
conditions.

<!-- begin conditions, written by make datasheet from doc/product.toml -->
| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage, vdd and vddpa | 3.0 | 3.3 | 3.6 | V |
| Logic supply voltage, vccd | 1.62 | 1.8 | 1.98 | V |
| Ambient temperature | -40 | 27 | 85 | C |
| Reference current into iref |  | 50 |  | uA |
| Carrier frequency |  | 1.9 |  | GHz |
| Source impedance, differential |  | 100 |  | ohm |
| Load impedance, single-ended |  | 50 |  | ohm |
| Available input power, differential |  | 0 |  | dBm |
<!-- end conditions -->

## 2 Results

The driver and the output stage are drawn (section 3) and are signed off on
their extracted netlists, and every other block stays schematic. This is
called the extracted core below and in every document of the project.
signoff's own tables print "on the schematic" beside such rows, because five
blocks stay schematic. The models configuration runs on the merged netlists
of section 3, and the output stage's own configuration on its rc netlist.

The figures below come from the whole sign-off run of signoff/tramp19.toml
(`signoff run signoff/tramp19.toml` in `make signoff` on 57c4dc9, whose
benches and netlists are those of this revision but for the flow bench's
start) on the extracted core, six corners (the
five of the specification and ff_3v6_hot_high, a crossing kept as a corner)
and ten fixed-seed mismatch samples at tt. The following table gives each
figure at tt and at its worst corner.

| Figure | Bench | Value at tt | Worst, corner | Limit |
|---|---|---|---|---|
| Output power at full drive (0 dBm available) | full | 18.5 dBm | 16.0 dBm (15.96), ss_3v0_hot | at least 15 dBm |
| Drain efficiency | full | 39.8 % | 29.4 %, ss_3v0_hot | at least 22 % |
| Power-added efficiency | full | 35.9 % | | at least 30 % at tt (stretch) |
| Second harmonic at the load | full | -37.3 dBc | -33.4 dBc, ff_3v6_hot_high | at most -30 dBc |
| Second harmonic at the load, 10 samples | full | | -37.1 dBc, tt sample 3 | at most -30 dBc |
| Third harmonic at the load, 10 samples | full | -47.7 dBc | -43.9 dBc, tt sample 5 | at most -35 dBc (stretch) |
| Fourth harmonic at the load | full | -40.8 dBc | -34.1 dBc, ss_3v0_cold | at most -30 dBc |
| Fourth harmonic at the load, 10 samples | full | | -40.0 dBc, tt sample 4 | at most -30 dBc |
| Thin-oxide peak VDS | full | 1.25 V | 1.54 V, ff_3v6_hot_high | at most 1.95 V |
| Thin-oxide peak VGS | full | 1.44 V | 1.59 V, ss_3v0_cold | at most 1.95 V |
| Thin-oxide peak VDG | full | 1.21 V | 1.70 V, ff_3v6_hot_high | at most 1.95 V |
| Cascode peak VGD | full | 3.11 V | 3.67 V, ff_3v6_cold | at most 5.5 V |
| Driver peak VGD | full | 2.32 V | 2.96 V, ff_3v6_hot_high | at most 5.5 V |
| Peak drain current of the worse half | full | 87.7 mA | 105.0 mA, ff_3v6_cold | at most 120 mA |
| Drain amplitude imbalance, 10 samples | full | | 0.18 %, tt sample 4 | at most 10 % |
| Output stage DC current at full drive | full | 54.3 mA | | |
| Driver and bias DC current at full drive | full | 5.2 mA | | |
| Thin-oxide peak VDS, VGS and VDG at +6 dBm | overdrive | 1.27, 1.60, 1.38 V | 1.57 V, 1.75 V (ss_3v0_cold), 1.92 V (ff_3v6_hot_high) | at most 1.95 V |
| Cascode and driver peak VGD at +6 dBm | overdrive | 3.31, 2.77 V | 4.02 V (ff_3v6_cold), 3.46 V (ff_3v6_hot_high) | at most 5.5 V |
| Smallest and largest step between power levels | steps | 1.92, 3.18 dB | 1.76 dB (ss_3v0_cold), 3.22 dB (ff_3v6_hot_high) | 1.5 to 5 dB |
| Smallest and largest step, 10 samples | steps | | 1.82 dB (sample 10), 3.39 dB (sample 2) | 1.5 to 5 dB |
| Output power at level 0 | steps | 0.86 dBm | 2.58 dBm, ff_3v6_cold | at most 4 dBm |
| Off state under level 0 | steps | 23.9 dB | 19.1 dB, ff_3v6_hot_high | at least 15 dB |
| Stress peaks over the levels (thin VDS, VGS, VDG) | steps | 1.25, 1.44, 1.21 V | 1.54 V, 1.59 V, 1.70 V | at most 1.95 V |
| Envelope outside the two levels after a level step | level_step | 0.22 dB | 0.34 dB, ff_3v6_cold | at most 0.5 dB |
| Settling to within 0.2 dB after a level step | level_step | 12.6 ns | 16.3 ns, ff_3v6_cold | at most 30 ns |
| Largest move of vtb during level steps | level_step | 0.025 mV | 0.032 mV, ff_3v6_hot | at most 2 mV |
| 2f ripple of a segment gate line | level_step | 5.6 mV | 7.1 mV, ss_3v0_cold | at most 10 mV |
| Stress peaks during level steps (thin VDS, VGS, VDG) | level_step | 1.25, 1.43, 1.19 V | 1.54 V, 1.57 V, 1.68 V | at most 1.95 V |
| Static current of the eight segment channels and the power-on reset | segment_static | 0.61 nA | 14.0 nA, ff_3v6_hot_high | at most 100 nA |
| Output power at full drive while the power-on reset holds | sequencing | -23.0 dBm | -17.2 dBm, ff_3v6_hot_high | at most -11 dBm |
| Segment lines while the power-on reset holds | sequencing | 0.16 mV | 0.37 mV, ff_3v6_hot_high | at most 100 mV |
| Release of por_n after a 100 ns vccd edge | sequencing | 1.25 us | 0.92 us (ff_3v6_cold) to 1.70 us (ss_3v0_hot) | 0.5 to 2 us |
| Release of por_n after a 10 us vccd edge | sequencing | 0.93 us | 0.66 us (ff_3v6_cold) to 1.31 us (ss_3v0_hot) | 0.5 to 2 us |
| Output power at level 7 after a ramp under the control logic | burst | 18.5 dBm | 15.94 dBm, ss_3v0_hot | at least 15 dBm |
| Ramp steps whose envelope does not rise by 0.5 dB | burst | 0 | 0 | 0 |
| Stress peaks over the burst (thin VDS, VGS, VDG) | burst | 1.25, 1.44, 1.21 V | 1.54 V, 1.59 V, 1.69 V | at most 1.95 V |
| Logic outputs differing from the behavioural model | logic | 0 in 226,972 checks | | 0, at least 20,000 checks |
| Unknown logic outputs through reset with unknown inputs | reset | 0 | | 0 |
| Output power with vccd absent, full drive | sequencing | -23.1 dBm | -17.2 dBm, ff_3v6_hot_high | at most -11 dBm |
| Segment lines with vccd absent and 60 ns after it is lost | sequencing | 41.6 mV | 55.8 mV, ff_3v6_cold | at most 100 mV |
| Supply current without iref, both pins | off | 0.012 uA | 0.033 uA, ff_3v6_hot | at most 10 uA |
| Highest bias line without iref | off | 28.6 mV | 34.5 mV, ff_3v6_hot_high | at most 50 mV |
| Stress peaks without iref (thin VDS, VGS, VDG) | off | 0.27, 1.07, 1.07 V | 0.36 V (ff_3v6_hot), 1.14, 1.14 V (ss_3v0_cold) | at most 1.95 V |
| Stress peaks with vdd and iref ramped over 10 us and vddpa stepped on in 100 ns, either first, and in the vccd cases (thin VDS, VGS, VDG) | sequencing | 1.25, 1.44, 1.21 V | 1.54 V, 1.59 V, 1.70 V | at most 1.95 V |
| Cascode and driver VGD, off and in sequencing | off, sequencing | 3.30, 3.27 V | 3.68, 3.57 V, ff_3v6_cold | at most 5.5 V |
| Worst current density against the kit's limit | current_density | 0.878 | | at most 1 |
| Small-signal power gain at 1.9 GHz | sparam | 20.8 dB | 18.2 dB, ff_3v6_hot | at least 15 dB |
| Least Rollett k, 0.1 to 10 GHz | sparam | 3104 | 635, ff_3v6_cold | above 1 |
| Greatest determinant magnitude | sparam | 0.87 | 0.91, ff_3v6_cold | below 1 |
| Output 1 dB compression | compression | 17.9 dBm | 15.0 dBm, ss_3v0_hot | at least 12 dBm |
| Output 1 dB compression on the schematic | compression, schematic configuration | 19.8 dBm | 16.7 dBm, ff_3v0_hot_low | at least 12 dBm |
| Quiescent supply current | quiescent | 12.9 mA | 14.2 mA, tt sample 4 | at most 30 mA at tt |
| Replica against main mid voltage | quiescent | 9.1 mV | 33.1 mV, ff_3v6_hot | at most 50 mV |
| Reference current delivered by a pfet mirror | quiescent | 51.1 uA | 51.1 uA, tt | at least 49 uA |
| Worst pfet copy of the gate bias against its ratio | quiescent | 99.5 % | 98.2 %, ss_3v0_cold | at least 98 % |
| Bias error after the supply ramp (-40 and 85 C) | startup | 4e-5 % | 4e-5 %, ss_3v0_cold at -40 C | at most 1 % |
| Replica bias loop phase margin | bias_loop | 81.9 deg | 78.9 deg, ff_3v6_hot | at least 45 deg |
| Cascode gate loop phase margin | vcg_loop | 61.3 deg | 55.7 deg, ff_3v6_cold | at least 45 deg |
| Common-mode kick decay to 10 % | cm_kick | 2.14 ns | 2.26 ns, ss_3v0_cold | at most 20 ns |
| Model against transistors, output 1 dB compression | model | 0.06 dB | 0.09 dB, ff_3v6_cold | at most 1 dB |
| Model against transistors, gain at six stepped drives | model | 0.04 dB | 0.05 dB, ff_3v6_hot_high | at most 0.3 dB |
| Model against transistors, AM-PM at six stepped drives | model | 0.05 deg | 0.07 deg, ss_3v0_cold | at most 3 deg |
| Model against transistors, small-signal gain | model | 0.03 dB | 0.05 dB, ss_3v0_cold | at most 0.3 dB |
| Bias line shift after 600 ns at the strongest step | model | 0.06 mV | 0.10 mV, ff_3v6_cold | at most 10 mV |
| Model small-signal gain | model | 20.8 dB | 18.1 dB, ff_3v6_hot | at least 15 dB at tt |
| Model output 1 dB compression | model | 18.0 dBm | 15.1 dBm, ss_3v0_hot | |
| Model largest output power of its table | model | 19.2 dBm | 16.3 dBm, ss_3v0_hot | |
| Model output noise density, estimate from .noise | model | -145.9 dBm/Hz | -144.3 dBm/Hz, ff_3v6_cold | |

In the "Source" sense of the datasheet the model rows are the model against
the extracted core, the logic and reset rows the RTL, the schematic
compression row the schematic configuration (below), and every other row the
extracted core, the burst rows with the RTL running in co-simulation. That
run met every binding row and every project row at every corner except the
five rows of the flow bench, and caught all three planted faults, the logic
fault among them. The flow bench failed there because the stock flow took
the job server of `make signoff` and ran its steps out of order (design note
93). With that mended, the flow bench's own command (`make -j3 flow`) gave a
worst setup slack of 4.27 ns at the slow corner and 4.81 ns at the fast one,
a worst hold slack of 0.289 and 0.176 ns, no route violation, 274 cells and
2639 um2 of cells, and the CI run below signs the whole configuration off.
The stretch rows are met too. signoff/pending lists the body figures of
Magic's substrate model (section 3), the peak drain current at +6 dBm, the
top step under mismatch at the ss corners, the driver's resistance and the
budgets that this revision misses.

The control logic ramps the amplifier in the burst bench at every corner:
the output power at level 7, read 100 ns after the last step, lies within
0.025 dB of the full bench at the same corner (15.94 against 15.96 dBm at
ss_3v0_hot, 18.52 against 18.53 dBm at tt), and the seven clocks from the
first to the last seg step take 506 ns. The power-on reset releases por_n
0.92 to 1.70 us after a 100 ns vccd edge and holds the output 6 dB or more
under the off state's limit until then.

The power levels are listed in doc/datasheet.rst section 6. At every corner
level 0 lies between -0.8 and 2.6 dBm, each step between 1.76 and 3.22 dB,
and the off state 19.1 to 26.4 dB under level 0 and 36.4 dB or more under
full power (steps bench of the same run).

The output stage's own configuration, signoff/tramp19_output_stage.toml,
runs the full and sparam benches on the output stage's rc netlist (section
3) with the driver's merged netlist, and holds there the thin-oxide peak VDS
of the specification and its own rows on output power, drain efficiency,
gain and Rollett k. Its run (`signoff run
signoff/tramp19_output_stage.toml`) gave SIGNOFF PASS with 18.41 dBm and
39.5 % at tt, 15.86 dBm and 29.4 % at worst (ss_3v0_hot), 1.50 V of thin
VDS (ff_3v6_hot), 18.6 dB of gain (ff_3v6_hot) and a Rollett k of 593
(ff_3v6_cold). The merged netlist of the models configuration reads 0.12 dB
and 0.3 points more at tt and 0.09 dB more at ss_3v0_hot. The driver's
configuration, signoff/tramp19_driver.toml, gives 18.3 dB of gain at worst
(ff_3v6_hot). Both give zero DRC errors in Magic and KLayout and an LVS
match. The crossings outside CI are in doc/crossings.rst.

The schematic configuration, signoff/tramp19_schematic.toml, runs the
compression bench with every block as its schematic, the drawn cells with
their wire estimates (section 1), because the specification holds the
compression point on the schematic transistors. It holds the row at the six
corners above and at ff_3v0_hot_low (ff, 3.0 V, 85 C, low passives, vccd
1.62 V), where the schematic without those estimates read 11.51 dBm (design
note 94). In the CI run below it gave SIGNOFF PASS with 19.8 dBm at tt and
16.7 dBm at worst (ff_3v0_hot_low). The schematic reads 1.9 dB more than
the extracted core at tt, because it carries no gate or wire resistance and
keeps its own junction areas, smaller than the drawn mid nodes'. With the
estimates the driver tanks peak at 1.90 GHz at tt on both, and the
schematic's small-signal gain there is 21.8 dB against 20.8 dB (sparam bench
in scratch configurations).

The budgets of the stepped-power work were the rows of the specification
held as before, the off state 35 dB or more under full power, a quiescent
current of 12 mA or less at tt and CI under 15 minutes of wall time. The
off state is 36.4 dB under full power at worst (ff_3v6_hot_high). The
quiescent current is 12.9 mA at tt, of which the segment bias line takes
0.14 mA and the output stage's idle, raised for the +6 dBm margin, the
most. The output power at ss_3v0_hot is 15.96 dBm and its drain efficiency
29.4 %, under the 16.0 dBm and 30 % budgets of the harmonics work, because
the driver's shunts were cut to hold the thin drain-gate peak at +6 dBm on
the neutralised driver (design note 65). The CI time is given below. At
+6 dBm the peak drain current reaches 129.8 mA at ff_3v6_cold (overdrive
bench of the same run), over the 120 mA that the drain metal is sized for,
and no row holds it. All four are listed in signoff/pending.

The following table gives the CPU time of one bench run at tt, user plus
system time of `signoff sim signoff/tramp19.toml BENCH --corner tt
--samples 0` on the extracted core, the post included, each run once in turn
after the whole sign-off run above, while the records ran on five other
cores. The transient decks run on KLU. The segment bias's 72 transistors
and the segmented driver made the full deck about 1.5 times slower than in
the previous revision (17.7 s). The rows of sequencing, segment_static,
burst, logic, reset, flow and model were timed in single runs while this
revision was built, on a shared machine: burst in a scratch copy before the
power-on reset was added, the flow by `make -j3 flow`, the logic benches by
vvp's own count and the others by `signoff sim` at tt.

| Bench | Analysis | CPU at tt, extracted core |
|---|---|---|
| full | 51 ns transient at full drive | 26.5 s |
| overdrive | the full deck at +6 dBm | 26.2 s |
| steps | eight 28 ns transients at the levels and one of 51 ns off | 2 min 2 s |
| level_step | two 90 ns transients with four level steps | 1 min 19 s |
| sparam | S-parameters, 199 points | 6.4 s |
| compression | six 51 ns transients | 2 min 9 s |
| quiescent | 3 us transient, no drive | 8.1 s |
| startup | 15 us ramp and hold, two temperatures | 10.3 s |
| bias_loop | AC loop gain of the replica loop | 7.1 s |
| vcg_loop | AC loop gain of the cascode gate loop | 6.6 s |
| cm_kick | 60 ns transient | 16.2 s |
| cm_impedance | AC common-mode impedance of the drains and the trap, no rows | 7.7 s |
| off | 20 us transient, no iref | 10.1 s |
| sequencing | four supply orders, two without vccd, vccd stepped on at full drive through the power-on reset (20 ps step), on over 10 us, and lost at full drive | 4 min 3 s |
| segment_static | the segment bias alone, four states | 9.6 s wall |
| burst | 880 ns transient at full drive, the logic in co-simulation (10 ps step) | 2 min 20 s |
| logic | Icarus, 43,000 clocks of the RTL beside the behavioural model | 3 s |
| reset | Icarus, 16 releases of reset with unknown inputs | 0.05 s |
| flow | stock OpenROAD flow on sky130hd and two corner timings | 2 min 38 s |
| current_density | GDS of both cells, no simulation | 5.0 s |
| model | six 51 ns transients, a 600 ns hold, a 1.045 us ramp (5 ps step), AC and .noise | 6 min 43 s |

The whole sign-off run (`make signoff` on 57c4dc9, the three configurations
then in signoff/ side by side after `make extracted`) took 36 min 5 s of
wall time and 214 CPU minutes on 8 cores, and the CI run of cf66b34 took
39 min 32 s and 227 CPU minutes. The latest CI run (`bash .ci/run` on a
clean clone of ebd450d with an empty HOME, 8 cores) took 1 h 38 min 21 s of
wall time and 625 CPU minutes: 557 Python tests, then the four
configurations side by side, all four SIGNOFF PASS, with 97 of 97 items of
signoff/tramp19.toml met and its three faults caught. Its values of
signoff/tramp19.toml equal those of the CI run of cf66b34 value for value,
because no netlist of that configuration changed, and the datasheet takes
its values from it. signoff/tramp19.toml spent 4652 s on its rows and 1116 s
on its faults there, against 1709 s and 590 s for the same decks in the run
of cf66b34, and the schematic configuration 1068 s on its seven corners.
The same decks therefore took 1.9 to 2.7 times as long on the machine of
that run, and the timings of the table above are not comparable with it.
Either run is over the 25 minutes that the control-logic work budgeted for
CI and over the 30 minutes that the specification aims at, in spite of the
coarser steps of the burst, model-ramp and vccd-on runs, and this is listed
in signoff/pending.

## 3 Layout

The drawn core is two leaf cells, each drawn by a gdstk script under layout/
into build/gds/ (`make gds`) from the primitives in layout/devices.py. Every
device is multi-finger, in common-centroid halves (ABBA by units of two or
three fingers) with a dummy at each row end, inside p-tap rings tied to vss,
the only net that taps the substrate. The pictures doc/tramp19_driver.png and
doc/tramp19_output_stage.png are rendered from the GDS by layout/render.py
(`make pictures`).

<!-- begin layout, written by make datasheet from doc/product.toml -->
| Cell | Size | Content |
|---|---|---|
| tramp19_driver | 5554 um2 | Pair rows of three-finger ABBA units with the neutralising fingers inside, segmented tail rows above and below with their eight gate lines, drawn as a half and its copy turned 180 degrees |
| tramp19_output_stage | 13053 um2 | Thin row between two groups of two cascode rows, p-tap columns in the row breaks, met3 source bands under a met5 vss plate, cascode gate resistors, neutralization MIMs |
<!-- end layout -->

In the driver each pair unit is three fingers, a pair finger either side of
a neutralising finger whose diffusions both lie on the same drain, so the
neutralising pair shares the pair's strips and gate stubs. Each tail cell's
four fingers are drawn as two units of two, one in each half, so every
segment has as many fingers in the half as in its copy and its centroid lies
on the pair's. The segment lines t0 to t7 run above each tail row and out
past the ring on both sides to met3 columns. LVS drops only dummies whose
terminals all lie on one net, so it compares the neutralising pair like the
other devices.

In the output stage the thin and thick-oxide devices lie on separate
diffusion. The thin sources rise through met1 and met2 straps into met3
bands at both edges of the thin row and through met4 pads to a met5 plate
labelled vss. The thin drains reach the cascode sources through 4 um met4
mid straps with 30 via3 at each band. Each cascode half is its own diffusion,
with a break at every boundary between halves, and the thin row breaks every
ten units. Every break holds a p-tap column joined to the vss metal, so that
no cascode channel lies more than 2.2 um from a substrate contact along its
row. The drains leave on met3
tracks into via3 arrays at 6 um met4 and met5 trunks. Every wire and via
array of these paths is sized for 120 mA peak a half by the kit's
current-density limits at 90 C, which layout/current_density.py reads from
the kit's technology LEF and checks on the drawn GDS. Both the thin and the
cascode gates are contacted at both ends of every finger, and the two
halves' gate lines are mirror images. A 100 fF MIM from each output gate to
the other half's mid node cancels the thin devices' gate-drain charge,
because the cascode's finger straps put about 157 fF between each drain and
its mid node.

`make extracted` runs `signoff extract` on each cell. For the driver,
layout/merge_extracted.py writes build/merged/tramp19_driver.spice, the
schematic's devices with every capacitor of Magic's C-only extraction on the
same nets and each device's junction areas from it. For the output stage it
takes Magic's rc netlist. Magic puts each finger's gate terminal at the
middle of its poly, which lumps R/4 of the poly where the distributed finger
gives R/12, and it threads every device body onto one resistive line of its
own substrate model. layout/rc_network.py takes R/6 off each finger, writes
the finger poly to follow the kit's poly sheet rp1 and its temperature
coefficients, and ties each body to vss, which the tap columns bring within
a few um of every channel. It writes build/rc/tramp19_output_stage.spice, on
which the output stage's configuration runs with KLU and a 28 ns full-drive
deck, about 96 CPU s a corner (`make rc-window`, which also holds that deck
to the 51 ns one). The merge step reduces the same network onto two finger groups a
device, the ports, the other devices' terminals and the labelled nets (a
Kron reduction, exact at DC), moves every capacitor onto those nodes with
the DC weights of its ends and keeps the poly part of each reduced resistor
on rp1. The models configuration runs on that netlist,
build/merged/tramp19_output_stage.spice. layout/body_path.py prints the
resistance from every device body to vss in Magic's own rc netlist (design
notes 47 to 51).

## 4 Use

The main job runs the full-drive bench at tt and prints output power
(pout_dbm) and drain efficiency (drain_eff_pct) among its figures:

    make full

The tests are run by:

    make test

This runs the Python tests, then `signoff run` on each configuration in
signoff/, then prints signoff/pending, and fails when any of them fails.
It builds the layouts, the merged netlists and the estimated schematics
first. `make crossings` runs
every bench once at the crossings that the locked corners leave out and
writes doc/crossings.rst. `make rc-window` runs the output stage's short
full-drive deck and the 51 ns deck on the output stage's rc netlist at ff_3v6_hot_high
and ss_3v0_hot, and fails where they differ by more than the bounds of
rc_window/compare.py. `make flow` runs the flow bench's own command, which
takes the control logic through the stock OpenROAD flow in build/flow and
prints its slack at the slow and fast corners, route violations, cell count
and area.

Four targets outside CI serve the datasheet. `make touchstone` writes the
three-port S-parameters of the five corners of the specification
(build/touchstone/tramp19_CORNER.s3p, ports inp, inn and out at 50 ohm) from
the sparam bench on the extracted core. `make records` fits the model at the
five corners, runs the transistor check points at tt (records/ holds their
configuration) and writes the CSV records under doc/records. A run that
fails is written into the records as a failure and fails the target.
`make burst-record` runs the burst bench at tt and writes the envelope record
doc/records/burst.csv with its own provenance.
`make datasheet` turns the spec/values.csv files of the last `make signoff`
(models and schematic configurations) and the records into doc/datasheet.rst and its plots, and writes the marked
tables of this README from doc/product.toml. The records and the values are
stamped with the commit and the ngspice and signoff versions they were made
with.

The model is a Python module, tramp19/model.py. A fitted table is read and
used as follows:

    from tramp19.model import read_table
    amplifier = read_table("build/records/model/spec/model/tt/model_table.csv")
    b = amplifier.output(a)            # complex envelope, |a|^2 in W available
    print(amplifier.op1db_dbm, amplifier.two_tone(-10.0).im3_dbc)

`make gmid` sweeps the kit's devices in ngspice into gm/ID tables under
build/gmid, and `python -m tramp19.gmid size TABLE --gm-id 12 --id 3e-3 --vds 0.9`
turns a gm/ID point and a current into a width.

The project needs ngspice with its d_cosim code model for Icarus, Icarus
Verilog, Yosys, OpenROAD with the stock flow under $FLOW_HOME, and the
sign-off command `signoff`, which are installed on the machines it runs on,
Magic, netgen and KLayout, which signoff drives, and Python with numpy, scipy, scikit-rf, gdstk and matplotlib,
which every make target that needs it installs into .venv. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

## 5 Files

| Path | Content |
|---|---|
| spice/ | One subcircuit a block, and the wire estimates of the drawn cells |
| rtl/ | The control logic, tramp19_ctrl, in SystemVerilog |
| benches/ | ngspice decks of the sign-off benches, the burst bench's co-simulation wrapper and controls, the logic and reset testbenches with the behavioural model of the logic (benches/logic/), the bench conditions that every deck reads (conditions.inc), the block lists (blocks.inc, and blocks_rc.inc with the driver extracted), and the bodies of the full-drive decks (drive.inc) and the sparam decks (sparam.inc) |
| tramp19/ | Measurements (waveform reader, harmonics, supply power, compression, mixed-mode S-parameters), bench posts, the model of errors and noise with its bench, the records, Touchstone and datasheet generators, and the gm/ID tables |
| sizing/ | Sweep plan of the gm/ID tables |
| layout/ | Layout scripts of the drawn cells, the rc netlist with distributed gate fingers (rc_network.py), the merged-netlist step, the estimated-schematic step (wire_estimates.py), the gate-path and body-path readers of the rc netlist, the current-density check and the picture renderer |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| crossings/ | Configuration and report of the crossings run outside CI |
| flow/ | Stock OpenROAD flow settings, constraints and per-corner timing script of the control logic |
| rc_window/ | Configuration and comparison of the short rc window against the 51 ns deck, run outside CI |
| records/ | Configuration of the transistor check points of the records |
| tests/ | Python tests, their cases, the generator of those cases (tests/make_cases.py) and the planted faults |
| doc/ | Datasheet, the product data that fills it and the README's marked tables (doc/product.toml), design notes, the design review table, the crossings and the layout pictures |
| doc/records/ | Records of the model and the check points, written by `make records` and `make datasheet` |
