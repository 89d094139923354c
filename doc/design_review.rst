.. ============================================================================
.. design_review.rst    Review findings and the runs that cover them
.. ============================================================================

=======================
tramp19 design review
=======================

1. Serious findings
===================

The plan was reviewed by reading, against the specification, before any
circuit was designed. The following table lists each serious finding, the fix
now in the design, and the test or run that covers it with that run's result
at tt (3.3 V, 27 C). The results come from the schematic, in
``signoff sim signoff/tramp19.toml BENCH --corner tt --samples 0`` of this
revision, except where the table names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 20 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result at tt
   * - R1
     - A tail-less driver at 0 dBm swings the thin-oxide gate to about 3 V,
       so thin VGS and VDG exceed 1.95 V and the driver VGD reaches 6 V at
       3.6 V.
     - Serious
     - Driver is a pair on a tail mirrored from iref, with 700 ohm poly
       shunts on its tanks, so the tank swing is bounded by the tail current.
     - full prints vgs_thin_peak_v, vdg_thin_peak_v and vgd_drv_peak_v,
       held by the rows thin_vgs_peak, thin_vdg_peak and driver_vgd_peak.
     - 1.39 V, 1.34 V and 1.63 V, all met.
   * - R2
     - A 150 ohm drain load gives 14.5 dBm at the load, under the 15 dBm
       limit.
     - Serious
     - 100 ohm differential load through a lattice balun of Z0 = 71 ohm.
     - full prints drain_swing_p_v, drain_swing_n_v and idd_pa_ma, and the
       rows pout and drain_efficiency hold the power.
     - 2.28 and 2.27 V peak per side, 61.7 mA, 19.8 dBm, 47.4 %.
   * - R3
     - The balun is open to common mode at f0, so an imbalance swings both
       drains together and clips one side.
     - Serious
     - Centre-tapped coupled drain coil (k 0.85) keeps the common mode low;
       5 ohm series resistors in the cascode gates.
     - full prints drain_imbalance_pct and cm_swing_v; the cm_kick bench
       prints cm_decay_ns, held by the row cm_decay.
     - 0.73 %, 9.5 mV, decay in 0.31 ns, met.
   * - R4
     - With the follower alone the replica cascode falls into triode, and
       the main quiescent current comes out 1.4 to 2 times too high.
     - Serious
     - A 9 kohm level shift carrying a copy of iref places the replica drain
       inside its window; the cascode was sized from gm/ID tables swept with
       the source raised.
     - quiescent prints replica_mid_error_mv, held by the row
       replica_tracking.
     - 9.0 mV, met (35.0 mV at ff_3v6_hot in the whole sign-off run).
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
     - The planted fault is aimed at the quiescent row at tt. The core is
       not drawn yet, and its first extracted run is to be timed before the
       rest is drawn.
     - The CPU table in the README, from the tt runs of every bench.
     - 35 s for all seven benches at tt, 20 s of it compression.

2. Minor findings
=================

The minor findings are folded into the benches. The start-up bench takes its
reference operating point with the sources at their DC values and ramps them
only in the transient. Every bias line has a pull-down of 0.5 to 1 Mohm, so
the amplifier draws no current without iref. The S-parameter bench uses
three single-ended 50 ohm ports and forms the mixed-mode two-port in the
post. The compression bench steps five of its six drive levels 1.9 dB
apart across compression.
