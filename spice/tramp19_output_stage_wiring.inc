* ============================================================================
* tramp19_output_stage_wiring.inc    Wire estimates of the drawn output stage
* ============================================================================
* Ideal capacitors can't stand in a drawn cell's schematic, whose LVS refuses
* them, so these lines are added inside tramp19_output_stage only where the
* schematic is simulated (layout/wire_estimates.py). Each value is the
* capacitance between two schematic nets in the merged netlist of the drawn
* output stage, every piece of a net's rc network taken as that net, rounded
* to 1 fF. Couplings under 10 fF are folded into the load to vss of both nets.

* Output gates
cw_gp     gp    vss   66f
cw_gn     gn    vss   65f
cw_gpgn   gp    gn    52f
cw_gpmp   gp    midp  12f
cw_gnmn   gn    midn  12f

* Mid nodes
cw_midp   midp  vss   299f
cw_midn   midn  vss   299f
cw_mpmn   midp  midn  76f

* Cascode gates
cw_cgp    cgp   vss   176f
cw_cgn    cgn   vss   177f
cw_cgpcgn cgp   cgn   137f
cw_cgpmp  cgp   midp  83f
cw_cgnmn  cgn   midn  82f
cw_cgpmn  cgp   midn  15f
cw_cgnmp  cgn   midp  15f
cw_cgpdp  cgp   dp    55f
cw_cgndn  cgn   dn    55f
cw_vcg    vcg   vss   44f

* Drains
cw_dp     dp    vss   29f
cw_dn     dn    vss   29f
cw_dpdn   dp    dn    26f
cw_dpmp   dp    midp  157f
cw_dnmn   dn    midn  157f
cw_dpmn   dp    midn  24f
cw_dnmp   dn    midp  24f
