.. ============================================================================
.. notes_flow.rst    Failures met in the control logic's flow
.. ============================================================================

========================
Control logic flow notes
========================

The control logic, tramp19_ctrl, runs through the stock OpenROAD flow on
sky130hd with two timing corners, and its slack is read again with each
corner's Liberty alone (``python -m tramp19.flow``, also ``make flow`` and the
flow bench of ``signoff sim signoff/tramp19.toml flow --corner tt``). The
entries below give each failure met while the flow was set up, with its
cause and fix.

1. Cold fast Liberty not the hold corner
=========================================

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

2. Unbounded row refused
========================

The cell count and the area have no bound. ``signoff validate`` refused a
row with neither min nor max ("needs min or max, or stretch = true"). Both
rows are stretch rows with no bound, so they are printed and gate nothing.

3. seg[7] shares its flop with the present level
=================================================

The routed netlist has 37 flops where the RTL has 38. The seg[7] register is
loaded with present_next > 7, which for a 4-bit code is present_next[3], the
input of present[3]. Synthesis merged the two equal registers, so seg[7]
leaves the block through the flop of present[3], which also feeds the step
logic. The output still comes from a flop and cannot glitch, but it is not
the output of its own flop, as the port table of the architecture, section
13, states. The RTL is unchanged here, and the finding is listed for the
RTL's owner.
