* ============================================================================
* merge_wiring.inc    Wire estimates of the small cascode pair
* ============================================================================

* Gate and mid node
cw_in     in    vss   3f
cw_mid    mid   vss   12f
cw_inmid  in    mid   0.5f
cw_cg     cg    out   2.5f
