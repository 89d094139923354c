.. ============================================================================
.. notes_logic.rst    Failures met on the logic and reset benches
.. ============================================================================

===========================
Logic and reset bench notes
===========================

The logic bench runs rtl/tramp19_ctrl.sv beside a behavioural model written
from the architecture, section 13, and its clock-by-clock behaviour alone,
and the reset bench runs the RTL through reset with unknown inputs. Both run
in Icarus Verilog 13 through ``python -m tramp19.logic_bench``. The RTL and
the model agreed on every output at every clock from the first run, so no
entry below is a fault of the RTL.

1. Random stimulus that missed the middle trip levels
=====================================================

The first weighting of the random bursts (24,000 clocks, ovp toggled at one
clock in six in a tenth of the bursts, and a run of clean bursts after only
half of the trips) printed 202 of its 228 trips at a history of off, none at
levels 3 to 5, and no full ramp at ramp codes 1 and 3. Repeated trips held
the cap near off, so the stimulus rarely reached the higher levels. ovp was
then made sparse in the toggling mode, three quarters of the tripping bursts
are now followed by three to nine clean bursts, and the random part runs for
40,000 clocks. The logic bench now prints at least four trips at every level
and at least one full ramp at every code.

2. Hand expectation of the trip after reset
===========================================

The directed case with ovp held high through reset and its release, tx_en
high, expected the burst off two clocks after level 0. The run failed
(seg 00000001 with tripped set) while the RTL and the model agreed. The
expectation was wrong: the ramp reaches level 1 on the clock before the
trip, so the fold to off takes two steps, through level 0. The case now
expects level 1 before the trip and off two clocks after it.
