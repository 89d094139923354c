* cm_kick: tramp19 common-mode current step into both output drains
* ============================================================================
* cm_kick.sp    Common-mode kick at the drains, no drive
* ============================================================================
* The blocks are wired here as in tramp19.spice, so that the bench can reach
* the drain nets pa_dp and pa_dn.
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc

.param vdd=3.3
.param tkick=20n ikick=10m
.csparam tkick={tkick}

* Amplifier from its blocks
xin   inp     inn     drv_gp  drv_gn  vgd     0                    tramp19_input
xdrv  drv_gp  drv_gn  t0 t1 t2 t3 t4 t5 t6 t7 drv_dp  drv_dn  0    tramp19_driver
xist  vdd     drv_dp  drv_dn  pa_gp   pa_gn   vgo     0            tramp19_interstage
xpa   pa_gp   pa_gn   vcg     pa_dp   pa_dn   0                    tramp19_output_stage
xnet  vddpa   pa_dp   pa_dn   out     0                            tramp19_output_network
xgb   vdd     iref    vcg     vgd     vtb     vgo     pg      0    tramp19_gate_bias
xsb   vdd     vccd    pg      seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n
+     t0 t1 t2 t3 t4 t5 t6 t7  0                                  tramp19_segment_bias
xcb   vdd     vcg     0                                            tramp19_cascode_bias

* Supplies and reference through a pfet mirror
vcore  vdd    0  {vdd}
vpa    vddpa  0  {vdd}
xref   vdd    pref  irefm  bench_reference
iref   pref   0     50u
vrefp  irefm  iref  0

* Quiet 100 ohm source and 50 ohm load
rsp    inp  0  {rsource}
rsn    inn  0  {rsource}
rload  out  0  {rload}

* Kick: equal current steps into both drains, 100 ps edges
ikp  0  pa_dp  pwl(0 0 {tkick} 0 {tkick+100p} {ikick})
ikn  0  pa_dn  pwl(0 0 {tkick} 0 {tkick+100p} {ikick})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tstop = 60n
save v(pa_dp) v(pa_dn)
tran 2p $&tstop 0 5p
wrdata cm_kick.dat v(pa_dp) v(pa_dn)
echo "tstop = $&tstop" > cm_kick.meta
echo "tkick = $&tkick" >> cm_kick.meta
echo "rsource = $&rsource" >> cm_kick.meta
echo "rload = $&rload" >> cm_kick.meta
.endc
.end
