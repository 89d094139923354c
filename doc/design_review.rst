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
     - Driver is a pair on a tail mirrored from iref, with 700 ohm poly
       shunts on its tanks, so the tank swing is bounded by the tail current.
     - full prints vgs_thin_peak_v, vdg_thin_peak_v and vgd_drv_peak_v,
       held by the rows thin_vgs_peak, thin_vdg_peak and driver_vgd_peak.
     - Worst 1.69 V (ss_3v0_cold), 1.89 V and 2.97 V (ff_3v6_hot_high),
       all met.
   * - R2
     - A 150 ohm drain load gives 14.5 dBm at the load, under the 15 dBm
       limit.
     - Serious
     - 100 ohm differential load through a lattice balun of Z0 = 71 ohm.
     - full prints drain_swing_p_v, drain_swing_n_v and idd_pa_ma, and the
       rows pout and drain_efficiency hold the power.
     - 18.2 dBm and 38.4 % at ss_3v0_hot, met. 2.45 and 2.43 V per side
       and 66.9 mA at tt.
   * - R3
     - The balun is open to common mode at f0, so an imbalance swings both
       drains together and clips one side.
     - Serious
     - Centre-tapped coupled drain coil (k 0.85) keeps the common mode low;
       cascode gate resistors of about 5 ohm.
     - full prints drain_imbalance_pct and cm_swing_v, held under mismatch
       by the row drain_imbalance; the cm_kick bench prints cm_decay_ns, held
       by the row cm_decay.
     - Imbalance 0.94 % worst of ten samples, decay 0.42 ns worst
       (ff_3v6_hot), met.
   * - R4
     - With the follower alone the replica cascode falls into triode, and
       the main quiescent current comes out 1.4 to 2 times too high.
     - Serious
     - An 8 kohm level shift carrying a copy of iref places the replica
       drain inside its window; the cascode was sized from gm/ID tables swept
       with the source raised.
     - quiescent prints replica_mid_error_mv, held by the rows
       replica_tracking and replica_tracking_mismatch.
     - 33.7 mV at ff_3v6_hot, 21.3 mV worst of ten samples, met.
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
     - The full bench at tt costs about 1.7 times the schematic's CPU on the
       merged netlist (design note 21).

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
     - None yet. The cause is recorded in design note 13.
     - full prints hd2_dbc, held by the stretch row hd2 (-30 dBc) under ten
       mismatch samples.
     - -20.9 dBc worst of ten samples, missed, stretch only, listed in
       signoff/pending.
   * - R9
     - A difference row between model and transistors cannot catch a circuit
       slip, because both move together.
     - Serious
     - The project row model_gain holds the model's small-signal gain at
       15 dB at tt. The planted fault tests/faults/balun_cap_x10.patch enters
       the balun capacitor from bn to out ten times too large and names that
       row.
     - The fault entry of signoff/tramp19.toml, run by ``signoff run``
       (faults: 2 of 2 caught).
       ``signoff sim signoff/tramp19.toml model full --corner tt`` on a
       patched copy gave the figures in the next column.
     - Caught. Patched at tt: model gain 14.2 dB, 14.9 dBm and 13.3 % at
       full drive. Unpatched: 20.3 dB at tt, 17.7 dB worst (ff_3v6_hot).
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
     - Met at six corners. Worst 0.14 dB of op1db (ss_3v0_cold), 0.08 dB
       of AM-AM and 0.18 degrees of AM-PM (ss_3v0_hot), 0.08 dB of
       small-signal gain (ff_3v6_hot_high) and 6.9 mV of bias shift
       (ff_3v6_cold).
   * - R11
     - Magic's one device per finger made the full bench 24.5 times slower
       than the schematic.
     - Serious
     - The core is signed off on the project's own merged-finger netlists
       (``extracted`` key), built by ``make extracted``.
     - signoff matches each merged netlist against the schematic and
       Magic's capacitance before it simulates it, and its pex and lvs
       checks do so in the two analog configurations.
     - Matched. 1.7 times the schematic's CPU on the full bench at tt.
   * - R12
     - The driver alone gives 4 dB of gain against its 15 dB row, so no
       bench of the block alone could meet it.
     - Serious
     - Each analog configuration lists only its drawn cell and uses the
       whole-amplifier deck (sparam for the driver, full for the output
       stage) as its bench.
     - ``signoff run`` of signoff/tramp19_driver.toml and
       signoff/tramp19_output_stage.toml.
     - SIGNOFF PASS on both: 17.5 dB and 1.56 V at worst (ff_3v6_hot).
   * - R13
     - The plan's two crossings were too mild. Flipping the passives at the
       hot corners gave 16.84 dBm and a thin VDG of 1.825 V.
     - Serious
     - Four crossings run by ``make crossings``. The one that missed a row,
       ff_3v6_hot_high, is now a corner of sign-off, and vcg was lowered to
       0.636 of vdd (design note 20).
     - doc/crossings.rst, and the whole sign-off run at ff_3v6_hot_high.
     - Thin VDG 1.89 V at ff_3v6_hot_high, met. No row missed at the other
       three crossings.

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
     - The rows rollett_k and rollett_delta on the extracted core. A scratch
       run with the cascode gate resistor at 5.1 ohm stands in for the
       layout's own gate resistance, which no netlist carries.
     - k at least 8.0 (ss_3v0_hot), met. At least 4.2 with 5.1 ohm.
   * - D2
     - The bias stack that sets vgd had a second state with no current, and
       stayed there at start-up.
     - Serious
     - A 200 kohm pull-up on the replica's top node (design note 11).
     - The startup row at -40 and 85 C at every corner.
     - 5e-5 % worst, met.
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
     - 0.04 dB and 0.18 degrees worst, met.
   * - D4
     - The model's ramp stopped 6 dB past the input 1 dB point, below the
       strongest stepped drive at ss_3v0_cold, and the bench failed there.
     - Serious
     - The ramp also spans every stepped drive with 0.5 dB to spare (design
       note 26).
     - The model bench at ss_3v0_cold.
     - Runs, 0.14 dB of op1db error.

4. Minor findings
=================

The minor findings are folded into the benches. The start-up bench takes its
reference operating point with the sources at their DC values and ramps them
only in the transient. Every bias line has a pull-down of 0.5 to 1 Mohm, so
the amplifier draws no current without iref. The S-parameter bench uses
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
