.. ============================================================================
.. design_review.rst    Review findings and the runs that cover them
.. ============================================================================

=======================
tramp19 design review
=======================

1. Serious findings of the plan
==============================

The plan was reviewed by reading, against the specification, before any
circuit was designed. The following table lists each serious finding, the fix
now in the design, and the test or run that covers it with that run's
result. Unless the table names another run, the results come from the whole
sign-off run ``signoff run signoff/tramp19.toml`` of this revision, with the
driver and output stage as merged-finger extracted netlists and the other
blocks as schematics, at six corners and ten mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 20 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - A tail-less driver at 0 dBm swings the thin-oxide gate to about 3 V,
       so thin VGS and VDG exceed 1.95 V and the driver VGD reaches 6 V at
       3.6 V.
     - Serious
     - Driver is a pair on a tail mirrored from iref, with about 620 ohm
       poly shunts on a centre-tapped tank coil, so the tank swing is
       bounded by the tail current.
     - full prints vgs_thin_peak_v, vdg_thin_peak_v and vgd_drv_peak_v,
       held by the rows thin_vgs_peak, thin_vdg_peak and driver_vgd_peak.
     - Worst 1.59 V (ss_3v0_cold), 1.70 V and 2.96 V (ff_3v6_hot_high),
       all met. The same rows hold at +6 dBm (R16).
   * - R2
     - A 150 ohm drain load gives 14.5 dBm at the load, under the 15 dBm
       limit.
     - Serious
     - 100 ohm differential load through a lattice balun of Z0 = 71 ohm.
     - full prints drain_swing_p_v, drain_swing_n_v and idd_pa_ma, and the
       rows pout and drain_efficiency hold the power.
     - 15.96 dBm and 29.4 % at ss_3v0_hot, met. 54.3 mA from vddpa at
       tt.
   * - R3
     - The balun is open to common mode at f0, so an imbalance swings both
       drains together and clips one side.
     - Serious
     - Centre-tapped coupled drain coil (k 0.85) keeps the common mode low;
       cascode gate paths of 11.5 ohm as drawn, a 1.04 ohm resistor body and the
       gate wiring with distributed fingers.
     - full prints drain_imbalance_pct and cm_swing_v, held under mismatch
       by the row drain_imbalance; the cm_kick bench prints cm_decay_ns, held
       by the row cm_decay.
     - Imbalance 0.18 % worst of ten samples, decay 2.26 ns worst
       (ss_3v0_cold) with the trap of R25, met.
   * - R4
     - With the follower alone the replica cascode falls into triode, and
       the main quiescent current comes out 1.4 to 2 times too high.
     - Serious
     - An 8 kohm level shift carrying a copy of iref places the replica
       drain inside its window; the cascode was sized from gm/ID tables swept
       with the source raised.
     - quiescent prints replica_mid_error_mv, held by the rows
       replica_tracking and replica_tracking_mismatch.
     - 33.1 mV at ff_3v6_hot, 14.7 mV worst of ten samples, met.
   * - R5
     - An aborted transient still writes whole lines, and a reader that
       checks only syntax measures a window that never settled.
     - Serious
     - The reader takes the stop time that the bench asked for and refuses a
       file that ends short of it.
     - The case wave_cut_short (cut at a line boundary) of
       test_bad_file_refused in tests/test_waveform.py, beside the cases cut
       mid-line, garbled, non-finite and missing.
     - Passes in the pytest run of ``make test``.
   * - R6
     - Faults and extraction were left out of the CPU budget, which puts the
       long benches past the run limit.
     - Serious
     - The planted circuit fault is aimed at the quiescent row at tt and the
       layout fault at LVS. The core is signed off on merged-finger netlists.
     - The CPU table in the README.
     - The full bench at tt costs 15.9 CPU s on the merged netlist with
       KLU. The output stage's rc run, once the longest run of CI, is now
       a short deck on KLU (R24).

2. Serious findings of the first cut
====================================

The landed first cut and the revised plan for the drawn core and the model
were reviewed a second time. The following table lists each serious finding
in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 20 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R7
     - iref sat at 2.80 V on a 3.0 V supply, so a pfet mirror feeding it
       delivered 40.4 uA at ss_3v0_hot and cut the output power by 1.2 dB
       with every locked row met.
     - Serious
     - Every bench feeds iref through a pfet_g5v0d10v5 mirror. The tail runs
       at gm/ID 10 and iref enters the tail replica diode near 1 V. A pfet
       copy feeds a separate replica stack for vgd, and every pfet copy of the
       gate bias has L = 6 um (design notes 9 to 12).
     - quiescent prints iref_delivered_ua and pfet_copy_pct, held by the
       rows reference_compliance (49 uA) and pfet_copy (98 %).
     - 51.1 uA worst (tt) and 98.2 % worst (ss_3v0_cold), met.
   * - R8
     - The lattice balun passes the drains' common-mode 2f current to the
       load, -18.5 dBc at tt on the first cut.
     - Serious
     - The common-mode trap of R25. The cause is recorded in design note 13.
     - full prints hd2_dbc and hd4_dbc, held by the project rows hd2 and hd4
       under ten mismatch samples and hd2_corners and hd4_corners.
     - -37.1 dBc worst of ten samples, -33.4 dBc worst corner
       (ff_3v6_hot_high), met.
   * - R9
     - A difference row between model and transistors cannot catch a circuit
       slip, because both move together.
     - Serious
     - The project row model_gain holds the model's small-signal gain at
       15 dB at tt. The planted fault tests/faults/balun_coil_tenth.patch enters
       the balun coil from bn to vss as 0.59 nH in place of 5.9 nH and names
       that row (design note 75).
     - The fault entry of signoff/tramp19.toml, run by ``signoff run``
       (faults: 2 of 2 caught).
       ``signoff sim signoff/tramp19.toml model full --corner tt
       --samples 0`` on a patched copy gave the figures in the next column.
     - Caught. Patched at tt: model gain 7.16 dB, output power 5.55 dBm and
       drain efficiency 1.9 %. Unpatched: model gain 20.8 dB at tt, and the
       transistors' gain 18.2 dB worst (ff_3v6_hot).
   * - R10
     - The transistors expand 2.2 dB before compressing, so the model's
       compression row passes a model whose gain is 2 dB wrong.
     - Serious
     - The model is fitted to a ramp linear in dB over 1 us and checked by
       the project rows model_am_am (0.3 dB) and model_am_pm (3 degrees) at
       each of six stepped drives, and model_gain_ss (0.3 dB) against an AC
       analysis at the bias point. The row bias_hold shows that no bias line
       walks under drive (design notes 23, 26 and 27).
     - The model bench (``tramp19.model_bench``) at every corner.
     - Met at six corners. Worst 0.09 dB of op1db (ff_3v6_cold), 0.04 dB
       of AM-AM (ff_3v6_hot_high), 0.04 degrees of AM-PM (ff_3v6_cold),
       0.04 dB of small-signal gain (ss_3v0_cold) and 0.11 mV of bias shift
       (ff_3v6_hot_high).
   * - R11
     - Magic's one device per finger made the full bench 24.5 times slower
       than the schematic.
     - Serious
     - The core is signed off on the project's own merged-finger netlists
       (``extracted`` key), built by ``make extracted``.
     - signoff matches each merged netlist against the schematic and
       Magic's capacitance before it simulates it, and its pex and lvs
       checks do so in the two analog configurations.
     - Matched. The output stage's merged netlist is now reduced from the
       rc extraction in two finger groups a device (R23).
   * - R12
     - The driver alone gives 4 dB of gain against its 15 dB row, so no
       bench of the block alone could meet it.
     - Serious
     - Each analog configuration lists only its drawn cell and uses the
       whole-amplifier deck (sparam for the driver, full for the output
       stage) as its bench.
     - ``signoff run`` of signoff/tramp19_driver.toml and
       signoff/tramp19_output_stage.toml.
     - SIGNOFF PASS on both: 18.3 dB (ff_3v6_hot) for the drawn,
       segmented driver, and 1.50 V of thin VDS (ff_3v6_hot) on Magic's rc
       netlist for the output stage (R14).
   * - R13
     - The plan's two crossings were too mild. Flipping the passives at the
       hot corners gave 16.84 dBm and a thin VDG of 1.825 V.
     - Serious
     - Four crossings run by ``make crossings``. The one that missed a row,
       ff_3v6_hot_high, is now a corner of sign-off, and vcg was lowered to
       0.636 of vdd (design note 20).
     - doc/crossings.rst, and the whole sign-off run at ff_3v6_hot_high.
     - Thin VDG 1.68 V at ff_3v6_hot_high, met. At the three crossings no
       row is missed but the stretch row pae, held at tt alone (29.7 % at
       ss_3v0_hot_low).

3. Findings of this work
========================

The following table lists the serious failures that this work met itself,
in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 20 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - D1
     - With the core extracted, the 199 fF between each cascode drain and its
       mid node took Rollett k below 1 at every corner, down to -126 at
       ff_3v6_cold.
     - Serious
     - Narrower cascode straps and spaced tracks (162 fF), and a 100 fF MIM
       from each output gate to the other half's mid node (design note 18).
     - The rows rollett_k and rollett_delta on the extracted core, whose
       merged netlist carries the gate paths read from Magic's rc netlist,
       and rc_rollett_k on that rc netlist.
     - k at least 5.2 (ff_3v6_cold), met, with the drawn gate paths in the
       merged netlist (R14).
   * - D2
     - The bias stack that sets vgd had a second state with no current, and
       stayed there at start-up.
     - Serious
     - A 200 kohm pull-up on the replica's top node (design note 11).
     - The startup row at -40 and 85 C at every corner.
     - 4e-5 % worst, met.
   * - D3
     - The model's small-signal gain was compared with the transistors'
       weakest step 6.5 dB higher on an expanding gain, and the AM-PM curves
       started at unlike drives, so the rows read up to 0.27 dB and
       0.7 degrees of error that was not the model's.
     - Serious
     - An AC analysis at the bias point gives the transistors' small-signal
       gain, and both AM-PM curves start at the weakest step (design
       note 27).
     - The rows model_gain_ss and model_am_pm, and the test
       test_agreement_am_pm_starts_at_the_lowest_step.
     - 0.07 dB and 0.04 degrees worst, met.
   * - D4
     - The model's ramp stopped 6 dB past the input 1 dB point, below the
       strongest stepped drive at ss_3v0_cold, and the bench failed there.
     - Serious
     - The ramp also spans every stepped drive with 0.5 dB to spare (design
       note 26).
     - The model bench at ss_3v0_cold.
     - Runs, 0.04 dB of op1db error. The steps moved up to -3 to +4.6 dBm
       later, because lower gain moved the input 1 dB point (design note
       45).

4. Serious findings of the drawn core
=====================================

The drawn core and the plan for operating states and stepped power were
reviewed a third time. The following table lists each serious finding in the
same form. R18 belongs to the protection, which is not built yet. R19 and
R20 are closed by the stepped-power work.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 20 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R14
     - The thin sources reached vss only through two 0.6 um met1 ring sides,
       about 0.93 ohm at 20 times the kit's met1 density, and each mid strap
       met the thin row through one via4 at 3.7 times its limit. The C-only
       extraction saw none of it.
     - Serious
     - Source, mid and drain paths redrawn wide, in via arrays, to a met5
       vss plate (design note 38). Magic's rc netlist gave 2.5 dB less
       output power than the merged C-only netlist at tt, so the merged
       netlist carries the power path's and the gate paths' resistance read
       from it (design notes 41 and 42).
     - The row current_density (layout/current_density.py on both GDS),
       full prints the peak drain current held by drain_current_peak
       (120 mA). signoff/tramp19_output_stage.toml runs its rows on Magic's
       rc netlist.
     - Worst ratio 0.878 (a drain track), met. Peak drain current 105.0 mA
       (ff_3v6_cold), met. On the rc netlist 15.86 dBm and 29.4 % at worst
       (ss_3v0_hot) and k 593 (ff_3v6_cold), met, within 0.12 dB of the
       merged netlist (R23).
   * - R15
     - With vdd up and no iref the divider held vcg at 2.29 V, the mid nodes
       floated to 1.84 V and peaked at 1.98 V when vddpa stepped on, and vdd
       drew 0.2 mA.
     - Serious
     - The divider and the start-up resistor are switched by a line that
       follows iref, vcg and vgo are clamped to vss without it (design notes
       28 and 29).
     - The off bench (rows off_current, off_bias_lines and five stress rows)
       and the sequencing bench (five stress rows over its supply orders and
       vccd cases),
       every corner. The startup row.
     - 0.033 uA worst (ff_3v6_hot), thin VDS 0.36 V off and 1.54 V in
       sequencing at worst (its full-drive vccd case), every row met.
   * - R16
     - At +6 dBm available the thin drain-gate peak reached 2.19 V at
       ff_3v6_hot_high.
     - Serious
     - A centre-tapped driver coil holds the tanks' 2f common mode low and
       the tank shunts bound the swing (design notes 33 to 35 and 43).
     - The overdrive bench (the full deck at +6 dBm) with five stress rows,
       every corner.
     - Thin VDG 1.921 V at ff_3v6_hot_high and thin VGS 1.75 V at
       ss_3v0_cold, met (R21, design note 65).
   * - R17
     - vcg took 120 ns to recover from the drive's 25 mV kick, and the full
       bench's window read the thin drain-gate peak 18 mV under its settled
       value.
     - Serious
     - A loop drives vcg from the divider (design notes 30 and 31), and the
       replica loop's compensation was cut to one MIM (design note 37).
     - The vcg_loop bench (the specification's row on its phase margin) and
       bias_loop, every corner. A 600 ns copy of the full deck at ff_3v6_hot_high, outside CI
       (design note 44).
     - Margins 55.7 and 78.9 degrees at worst, met. The 600 ns run gave
       every window figure within 4.2 mV of its settled value on the core
       before R21 and was not repeated.
   * - R18
     - Into a 3:1 load the cascode gate-drain peak reaches 6.03 V at
       ff_3v6_cold.
     - Serious
     - Not built. Drain peak detector, comparator and fold-back by the
       control logic come after stepped power.
     - None yet.
     - Open.
   * - R19
     - Switching binary segments of the tail kicks vtb by about 0.2 V.
     - Serious
     - Thermometer segments of 3, 1, 2, 2, 2, 4, 5 and 11 half-unit cells,
       so each level step switches one segment. The segment gates are
       biased from their own line vts in tramp19_segment_bias (141 uA
       diode, 36 pF), apart from vtb, through level-shifted pass and shunt
       switches (design notes 69 to 74).
     - The level_step bench (level 6 to 7 and back, 0 to 1 and back, at
       full drive) with rows on the envelope's excursion (0.5 dB), its
       settling (30 ns), the move of vtb (2 mV), the segment lines' 2f
       ripple (10 mV) and five stress rows, every corner. The steps bench's
       step rows, every corner and ten mismatch samples.
     - Excursion 0.34 dB and settling 16.3 ns (ff_3v6_cold), vtb move
       0.032 mV, line ripple 7.1 mV (ss_3v0_cold). Steps 1.76 to 3.22 dB
       over the corners and 1.82 to 3.39 dB under mismatch at tt. Every row
       met. Under mismatch at the ss corners, which sign-off does not hold,
       the top step fell to 1.40 dB (design note 76, listed in
       signoff/pending).
   * - R20
     - A MIM neutralising the driver pair does not track its gate-drain
       capacitance over the corners.
     - Serious
     - A matched dummy pair, cross-coupled (half the pair's width, both
       diffusions on the far drain), drawn inside the pair's rows so that
       it shares the pair's strips and gate stubs (design notes 60 to 65
       and 68). LVS matches it on both sides as its own device class.
     - The steps bench's rows steps_off (off state at least 15 dB under
       level 0) and steps_lowest (+4 dBm), every corner. A scratch copy
       without the pair, outside CI (design note 68).
     - Off state 19.1 dB under level 0 at worst (ff_3v6_hot_high), level 0
       at 2.58 dBm at worst (ff_3v6_cold), met. Without the pair the off
       state sat 5.0 to 5.8 dB under level 0 (schematic driver).

5. Serious findings of the operating states
===========================================

The core with its operating states, and the plan for harmonics and control
logic, were reviewed a fourth time. The following table lists each serious
finding in the same form. R26 to R28 belong to the control logic. The rc
figures come from ``signoff run signoff/tramp19_output_stage.toml`` of this
revision.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 20 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R21
     - Magic puts each finger's gate at the middle of its poly, R/4 against
       the distributed R/12, and both netlists carried it at the typical
       sheet at every corner. With less gate resistance the thin drain-gate
       peak at +6 dBm passes 1.95 V at ff_3v6_hot_high.
     - Serious
     - layout/rc_network.py takes R/6 off each finger and writes the finger
       poly to follow rp1 and the kit's temperature coefficients, in both
       netlists (design note 49). The output stage's idle went from 3.0 to
       3.9 mA a half, and the drain coil back to 1.3 nH (design note 58).
     - tests/test_rc_network.py (R/12 on a small finger network, and the
       merge's DC gate path), the overdrive, full, sparam and compression
       rows at every corner.
     - Thin gate path 9.17 to 5.67 ohm at the typical sheet. Thin VDG at
       +6 dBm 1.921 V (ff_3v6_hot_high), gain 18.2 dB worst (ff_3v6_hot),
       op1db 15.0 dBm worst (ss_3v0_hot), met.
   * - R22
     - The bodies reached vss through 10 to 450 ohm in Magic's rc netlist.
     - Serious
     - The network is Magic's own line through an undrawn substrate, but the
       rows had no substrate contact, so tap columns went into every break
       (design notes 47 and 48). Both netlists tie the bodies to vss (design
       note 50).
     - layout/body_path.py on Magic's rc netlist; DRC and LVS of the output
       stage; the current_density row.
     - On Magic's line 10.1 to 68.6 ohm, so the 10 ohm aim is unmet and
       listed in signoff/pending. DRC clean, LVS matched, ratio 0.878.
   * - R23
     - The rc rows read 1.0 dB and 5.3 points under the models
       configuration at tt.
     - Serious
     - The rc decks take the merged driver (design note 56). The merged
       netlist is reduced from the rc network onto two finger groups a
       device, with its capacitors moved onto the kept nodes (design
       notes 51 and 52).
     - The rows of both configurations at tt and ss_3v0_hot.
     - 18.41 dBm and 39.5 % on the rc netlist against 18.53 dBm and 39.8 %
       merged at tt, 15.86 dBm and 29.4 % against 15.96 dBm and 29.4 % at
       ss_3v0_hot, within 0.2 dB and 1 point, met.
   * - R24
     - The rc full bench took 28 to 31 CPU minutes a corner, most of CI.
     - Serious
     - The rc decks set KLU and the full bench stops at 28 ns (design note
       57). The bodies no longer sit on Magic's line (design note 50).
     - ``make rc-window`` at ff_3v6_hot_high and ss_3v0_hot.
     - Every figure within its bound (largest +0.012 dB, +0.063 points,
       +6.3 mV). 96 CPU s a corner on the short deck. The configuration's
       rows took 306 s in the CI run of b911e78, whose whole run took
       37 min 13 s of wall time with the stepped-power benches, over the
       20 minutes aimed at here (listed in signoff/pending).
   * - R25
     - The lattice balun passed the drains' common-mode 2f current, -17.8
       to -21.8 dBc at the load.
     - Serious
     - A common-mode trap from both drains through MIM stacks to a shared
       node, with zeros at 2f and 4f to vss, and the drain coil retuned
       (design notes 52 to 55).
     - Rows hd2_corners and hd4_corners at every corner, hd2 and hd4 under
       ten samples, the hd3 stretch row, the cm_impedance bench.
     - hd2 -33.4 dBc (ff_3v6_hot_high), hd4 -34.1 dBc (ss_3v0_cold), and
       under mismatch -37.1 and -40.0 dBc. hd3 -43.9 dBc, met. Drain
       efficiency fell by 2 to 8 points with the trap (design note 58).
   * - R26
     - A fold-back acting on a stale ovp flag stops two levels too low.
     - Serious
     - tramp19_ctrl keeps the present level of the last two clocks and sets
       the cap one level under the level that stood when ovp was sampled,
       never above the cap it has. ovp is ignored for BLANK clocks (6) after
       each fold.
     - The logic bench against a behavioural model written apart from the
       RTL, every output every clock, with the directed cases of ovp during
       a ramp at every ramp code and with ovp high from level 5 up at ramp
       code 1, and the row logic_failures.
     - The level peaks at 6 or less, folds once, to level 4, and stays.
       0 failures in 226,972 checks, met.
   * - R27
     - Trip rules collide on the clock of tx_en's rise, and the cap cannot
       reach off.
     - Serious
     - A trip on the clock of the rise keeps tripped set and the cap from
       rising. The cap runs down to off, so a trip at level 0 holds the
       output off for the rest of the burst.
     - The logic bench's directed cases ovp on the clock of tx_en's rise,
       ovp with a level change and ovp held at level 0, and its random
       part (136 trips, 14 of them on a rise).
     - 0 failures in 226,972 checks (logic bench), met.
   * - R28
     - vccd powering up with the logic in a random state transmits at full
       power.
     - Serious
     - A power-on reset on vccd in tramp19_segment_bias, on transistors,
       holds every channel off and drives por_n low until vccd has stood
       for about 1 us, and the logic's rst_n is the radio's reset ANDed
       with por_n. The seg flops hold the present level and any pattern
       that is no thermometer reads as off (design notes 83 to 92).
     - The sequencing bench's vccd_on case at full drive, bits high until
       por_n rises (rows sequencing_power_on_output, _lines and
       sequencing_por_release), its vccd_slow case over a 10 us edge, the
       power_on state of segment_static, and the burst bench, whose logic
       reset passes through por_n.
     - Output at most -17.2 dBm (ff_3v6_hot_high) and lines at most
       0.37 mV through the hold, against -11 dBm and 100 mV. por_n released
       0.92 to 1.70 us after a 100 ns edge and 0.66 to 1.31 us after a 10 us
       one. 14.0 nA of static current at worst (ff_3v6_hot_high), and every
       stress row of sequencing met (whole run of 57c4dc9), met.
   * - R29
     - A 2f trap detuned by the MIM corners leaves too much residual, or
       resonates with the drains.
     - Serious
     - The drains' own common-mode impedance at 2f is inductive at every
       corner, so the zeros sit at low MIM, where the trap tunes highest,
       and its residual stays inductive elsewhere. Each MIM is a stack with
       its middle held at the DC of the shared node (design notes 52 and
       53).
     - The cm_impedance bench, and the hd2 and hd4 rows.
     - zcm_2f 0.59 ohm at low MIM (ff_3v6_hot), met. The upper MIM of each
       stack peaks at 4.62 V at +6 dBm (ff_3v6_cold, scratch copy of the
       overdrive deck that saves the stack nodes), under the kit's 5 V.

6. Findings in sign-off
=======================

The following table lists the findings made after the reviews, in the same
form. The result of S1 comes from ``signoff run signoff/tramp19_schematic.toml``;
S2 changed documents alone.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 20 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - S1
     - Schematic compression 11.51 dBm at ff_3v0_hot_low, missing the
       drawn cells' wiring.
     - Minor
     - Wire estimates read off the extraction (design note 94).
     - Row op1db_schematic, seven corners.
     - 16.72 dBm worst (ff_3v0_hot_low), met.
   * - S2
     - Supplies rising together in 20 ns at ff_3v6_hot_high overstress the
       thin-oxide gates; the rating said any order.
     - Serious
     - Rating and sequencing rows name the edges run.
     - Sequencing bench, those edges only.
     - Faster joint edges not run; stated as failing.

7. Minor findings
=================

The minor findings are folded into the benches. The start-up bench takes its
reference operating point with the sources at their DC values and ramps them
only in the transient. Every bias line has a pull-down of 0.5 to 1 Mohm.
That alone did not stop the current without iref, because the cascode
divider ran from vdd (R15). The S-parameter bench uses
three single-ended 50 ohm ports and forms the mixed-mode two-port in the
post. The compression bench steps five of its six drive levels 1.9 dB
apart across compression.

The minor findings of the first cut are folded in as follows. Every make
target that simulates builds the Python environment it needs, so
``make full`` and ``make test`` run on a fresh clone. Each cascode finger
boundary between the halves is a diffusion break, and every row-end dummy
has its terminals on one net. The gate-bias comment that quoted vgd at
3.34 V is gone with the rework of the reference. Replica tracking, quiescent
current, drain imbalance and the second harmonic now run under the same ten
mismatch samples as the third harmonic. The follower bias copy (xmnf) now
has L = 0.5 um and sits at VDS = vgo, 0.64 V at ff_3v6_hot. No bench checks
its saturation voltage directly. The replica tracking and bias loop rows
hold at every corner and crossing.

The minor findings of the drawn core are folded in as follows. The thin
gates are contacted at both ends of every finger, and the merged netlist
carries each gate path as Magic's rc extraction reads it (8.95 ohm for the
thin gates, 12.72 ohm for the cascode gates with the body), because LVS
holds the schematic's resistor to its drawn body. The merged netlist takes
each device's junction areas from the extraction (480 um2 on each cascode
mid node). The output stage's gate lines are mirror images, 12.11 and
12.10 fF from gp to midp and from gn to midn.

The minor findings of the stepped-power plan are folded in as follows. The
feedthrough estimate of about 21 dB under full power held, since without the
neutralising pair the off state sat only 20.5 dB under full power at tt,
against 45.6 dB with it (design note 68). The segments start at 1.5 units, and
the smallest step at the bottom reads 1.9 to 2.1 dB, not the 6 dB of binary
units. Without vccd a detector in the segment bias holds every channel off,
shown by the segment_static bench (output power at full drive with vccd
absent, -17.2 dBm at worst) and by the sequencing bench's vccd cases. The
charge injected at switch-off moves vtb by 0.032 mV at worst (level_step
bench). Every figure is from the whole sign-off run on the extracted core.
