* ============================================================================
* drive.inc    CW drive of the whole amplifier, stress and drain peaks
* ============================================================================
* Body of the full-drive decks, which include the blocks, the reference and
* the conditions first and set pavs and the window's bounds (run_tstart,
* run_tstop) from the conditions. The blocks are wired here
* as in tramp19.spice, because ngspice's .probe reaches the ports of
* top-level instances only. A test holds the wiring to the top level's.

.param vdd=3.3
.param vsource={sqrt(16*rsource*1e-3*pwr(10, pavs/10))}
.csparam pavs={pavs} run_tstart={run_tstart} run_tstop={run_tstop}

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

* Drain current of each half, into the output stage's ports dp and dn. The
* port is there in every netlist of the stage, whatever its devices are named.
.probe i(xpa,4) i(xpa,5)

* Supplies and reference through a pfet mirror
vcore  vdd    0  {vdd}
vpa    vddpa  0  {vdd}
xref   vdd    pref  irefm  bench_reference
iref   pref   0     50u
vrefp  irefm  iref  0

* Source: pavs available from 100 ohm differential, envelope turned on over tturn
bsp  sp  0  v = 0.5*vsource*min(time/tturn, 1)*sin(2*pi*f0*time)
bsn  sn  0  v = -0.5*vsource*min(time/tturn, 1)*sin(2*pi*f0*time)
rsp  sp  inp  {rsource}
rsn  sn  inn  {rsource}

* Load
rload  out  0  {rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Window from the conditions
let wstart = run_tstop - cycles/f0

save v(out) v(vddpa) i(vpa) v(vdd) i(vcore) v(sp) v(inp) v(sn) v(inn)
+ v(pa_dp) v(pa_dn) v(pa_gp) v(pa_gn)
+ v(xpa.midp) v(xpa.midn) v(xpa.cgp) v(xpa.cgn)
+ v(drv_dp) v(drv_dn) v(drv_gp) v(drv_gn)
tran 2p $&run_tstop 0 2p

* Stress peaks over the window
let vdg_p = v(xpa.midp) - v(pa_gp)
let vdg_n = v(xpa.midn) - v(pa_gn)
let vgdc_p = v(pa_dp) - v(xpa.cgp)
let vgdc_n = v(pa_dn) - v(xpa.cgn)
let vgdd_p = v(drv_dp) - v(drv_gp)
let vgdd_n = v(drv_dn) - v(drv_gn)
meas tran vgs_p max v(pa_gp) from=$&wstart to=$&run_tstop
meas tran vgs_n max v(pa_gn) from=$&wstart to=$&run_tstop
meas tran vds_p max v(xpa.midp) from=$&wstart to=$&run_tstop
meas tran vds_n max v(xpa.midn) from=$&wstart to=$&run_tstop
meas tran vdg_pk_p max vdg_p from=$&wstart to=$&run_tstop
meas tran vdg_pk_n max vdg_n from=$&wstart to=$&run_tstop
meas tran vgdc_pk_p max vgdc_p from=$&wstart to=$&run_tstop
meas tran vgdc_pk_n max vgdc_n from=$&wstart to=$&run_tstop
meas tran vgdd_pk_p max vgdd_p from=$&wstart to=$&run_tstop
meas tran vgdd_pk_n max vgdd_n from=$&wstart to=$&run_tstop
let vgs_thin_peak_v = max(vgs_p, vgs_n)
let vds_thin_peak_v = max(vds_p, vds_n)
let vdg_thin_peak_v = max(vdg_pk_p, vdg_pk_n)
let vgd_cas_peak_v = max(vgdc_pk_p, vgdc_pk_n)
let vgd_drv_peak_v = max(vgdd_pk_p, vgdd_pk_n)
print vgs_thin_peak_v vds_thin_peak_v vdg_thin_peak_v vgd_cas_peak_v vgd_drv_peak_v

* Drain current peaks over the window
let idrain_p = xpa:dp#branch
let idrain_n = xpa:dn#branch
meas tran idrain_pk_p max idrain_p from=$&wstart to=$&run_tstop
meas tran idrain_pk_n max idrain_n from=$&wstart to=$&run_tstop
let idrain_peak_p_ma = 1000*idrain_pk_p
let idrain_peak_n_ma = 1000*idrain_pk_n
let idrain_peak_ma = max(idrain_peak_p_ma, idrain_peak_n_ma)
print idrain_peak_p_ma idrain_peak_n_ma idrain_peak_ma

* Waveforms for the measurement post
wrdata full.dat v(out) v(vddpa) i(vpa) v(vdd) i(vcore) v(sp) v(inp) v(sn) v(inn) v(pa_dp) v(pa_dn)
echo "tstop = $&run_tstop" > full.meta
echo "tstart = $&run_tstart" >> full.meta
echo "f0 = $&f0" >> full.meta
echo "cycles = $&cycles" >> full.meta
echo "rload = $&rload" >> full.meta
echo "rsource = $&rsource" >> full.meta
echo "pavs = $&pavs" >> full.meta
.endc
