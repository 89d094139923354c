* cm_impedance: tramp19 common-mode impedance at the output drains
* ============================================================================
* cm_impedance.sp    Drains' common-mode impedance at 2f and 4f
* ============================================================================
* The blocks are wired here as in tramp19.spice, so that the bench can reach
* the drain nets pa_dp and pa_dn.
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc

.param vdd=3.3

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

* Equal AC currents of 1 A into both drains, so v(pa_dp) reads the
* common-mode impedance of one side in ohm and v(out) the transfer to the load
icp  0  pa_dp  dc 0 ac 1
icn  0  pa_dn  dc 0 ac 1

.control
set num_threads=1

* 25 MHz steps, so 2 f0 and 4 f0 are grid points
ac lin 397 0.1e9 10e9
let f2 = 2*f0
let f4 = 4*f0

* Common mode at 2f
meas ac zcm_2f_re_ohm find vr(pa_dp) at=$&f2
meas ac zcm_2f_im_ohm find vi(pa_dp) at=$&f2
meas ac zcm_2f_ohm find vm(pa_dp) at=$&f2
meas ac zcm_2f_n_ohm find vm(pa_dn) at=$&f2
meas ac zout_2f_ohm find vm(out) at=$&f2

* Trap apart from the rest of the drains (zd). Its two coils to vss carry its
* current from both drains, half from each.
let itrap = 0.5*(l.xnet.xlt.lcoil#branch + l.xnet.xly.lcoil#branch)
let zd_re = real(v(pa_dp)/(1 - itrap))
let zd_im = imag(v(pa_dp)/(1 - itrap))
let ztrap_re = real(v(pa_dp)/itrap)
let ztrap_im = imag(v(pa_dp)/itrap)
meas ac zd_2f_re_ohm find zd_re at=$&f2
meas ac zd_2f_im_ohm find zd_im at=$&f2
meas ac ztrap_2f_re_ohm find ztrap_re at=$&f2
meas ac ztrap_2f_im_ohm find ztrap_im at=$&f2

* Common mode at 4f
meas ac zcm_4f_re_ohm find vr(pa_dp) at=$&f4
meas ac zcm_4f_im_ohm find vi(pa_dp) at=$&f4
meas ac zcm_4f_ohm find vm(pa_dp) at=$&f4
meas ac zout_4f_ohm find vm(out) at=$&f4

print zcm_2f_re_ohm zcm_2f_im_ohm zcm_2f_ohm zcm_2f_n_ohm zout_2f_ohm
print zd_2f_re_ohm zd_2f_im_ohm ztrap_2f_re_ohm ztrap_2f_im_ohm
print zcm_4f_re_ohm zcm_4f_im_ohm zcm_4f_ohm zout_4f_ohm
wrdata cm_impedance.dat v(pa_dp) v(out)
.endc
.end
