* ============================================================================
* tramp19_driver_wiring.inc    Wire estimates of the drawn driver
* ============================================================================
* Ideal capacitors can't stand in a drawn cell's schematic, whose LVS refuses
* them, so these lines are added inside tramp19_driver only where the
* schematic is simulated (layout/wire_estimates.py). Each value is read off
* Magic's C-only extraction of the drawn driver and rounded to 1 fF.
* Couplings under 10 fF are folded into the load to vss of both nets.

* Drains
cw_dp     dp    vss   4f
cw_dn     dn    vss   4f
cw_dpdn   dp    dn    28f
cw_dptl   dp    tail  54f
cw_dntl   dn    tail  54f

* Gate to drain, own side and across
cw_gpdp   gp    dp    14f
cw_gndn   gn    dn    14f
cw_gpdn   gp    dn    11f
cw_gndp   gn    dp    11f

* Gates and tail
cw_gp     gp    vss   22f
cw_gn     gn    vss   22f
cw_gpgn   gp    gn    31f
cw_gptl   gp    tail  13f
cw_gntl   gn    tail  13f
cw_tail   tail  vss   177f

* Segment lines
cw_t0     t0    vss   33f
cw_t1     t1    vss   12f
cw_t2     t2    vss   16f
cw_t3     t3    vss   17f
cw_t4     t4    vss   17f
cw_t5     t5    vss   26f
cw_t6     t6    vss   29f
cw_t7     t7    vss   66f
cw_t0t1   t0    t1    16f
cw_t1t2   t1    t2    17f
cw_t2t3   t2    t3    17f
cw_t3t4   t3    t4    18f
cw_t4t5   t4    t5    19f
cw_t5t6   t5    t6    19f
cw_t6t7   t6    t7    23f
cw_t7tl   t7    tail  10f
