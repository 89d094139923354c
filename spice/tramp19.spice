* ============================================================================
* tramp19.spice    1.9 GHz differential cascode class-AB power amplifier
* ============================================================================

.subckt tramp19 vdd vddpa vss inp inn iref out vccd seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 por_n

* Signal path
xin   inp     inn     drv_gp  drv_gn  vgd     vss                  tramp19_input
xdrv  drv_gp  drv_gn  t0 t1 t2 t3 t4 t5 t6 t7 drv_dp  drv_dn  vss  tramp19_driver
xist  vdd     drv_dp  drv_dn  pa_gp   pa_gn   vgo     vss          tramp19_interstage
xpa   pa_gp   pa_gn   vcg     pa_dp   pa_dn   vss                  tramp19_output_stage
xnet  vddpa   pa_dp   pa_dn   out     vss                          tramp19_output_network

* Bias
xgb   vdd     iref    vcg     vgd     vtb     vgo     pg      vss  tramp19_gate_bias
xcb   vdd     vcg     vss                                          tramp19_cascode_bias

* Segment lines
xsb   vdd     vccd    pg      seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n
+     t0 t1 t2 t3 t4 t5 t6 t7 vss                                  tramp19_segment_bias
.ends tramp19
