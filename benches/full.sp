* full: tramp19 at full drive, 0 dBm available from 100 ohm differential
* ============================================================================
* full.sp    Full-drive transient of the whole amplifier
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include ../spice/tramp19.spice

.param vdd=3.3
.param pavs={pfull}
.param vsource={sqrt(16*rsource*1e-3*pwr(10, pavs/10))}
.csparam pavs={pavs}

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out  tramp19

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
let wstart = tstop - cycles/f0

save v(out) v(vddpa) i(vpa) v(vdd) i(vcore) v(sp) v(inp) v(sn) v(inn)
+ v(xdut.pa_dp) v(xdut.pa_dn) v(xdut.pa_gp) v(xdut.pa_gn)
+ v(xdut.xpa.midp) v(xdut.xpa.midn) v(xdut.xpa.cgp) v(xdut.xpa.cgn)
+ v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.drv_gp) v(xdut.drv_gn)
tran 2p $&tstop 0 2p

* Stress peaks over the window
let vdg_p = v(xdut.xpa.midp) - v(xdut.pa_gp)
let vdg_n = v(xdut.xpa.midn) - v(xdut.pa_gn)
let vgdc_p = v(xdut.pa_dp) - v(xdut.xpa.cgp)
let vgdc_n = v(xdut.pa_dn) - v(xdut.xpa.cgn)
let vgdd_p = v(xdut.drv_dp) - v(xdut.drv_gp)
let vgdd_n = v(xdut.drv_dn) - v(xdut.drv_gn)
meas tran vgs_p max v(xdut.pa_gp) from=$&wstart to=$&tstop
meas tran vgs_n max v(xdut.pa_gn) from=$&wstart to=$&tstop
meas tran vds_p max v(xdut.xpa.midp) from=$&wstart to=$&tstop
meas tran vds_n max v(xdut.xpa.midn) from=$&wstart to=$&tstop
meas tran vdg_pk_p max vdg_p from=$&wstart to=$&tstop
meas tran vdg_pk_n max vdg_n from=$&wstart to=$&tstop
meas tran vgdc_pk_p max vgdc_p from=$&wstart to=$&tstop
meas tran vgdc_pk_n max vgdc_n from=$&wstart to=$&tstop
meas tran vgdd_pk_p max vgdd_p from=$&wstart to=$&tstop
meas tran vgdd_pk_n max vgdd_n from=$&wstart to=$&tstop
let vgs_thin_peak_v = max(vgs_p, vgs_n)
let vds_thin_peak_v = max(vds_p, vds_n)
let vdg_thin_peak_v = max(vdg_pk_p, vdg_pk_n)
let vgd_cas_peak_v = max(vgdc_pk_p, vgdc_pk_n)
let vgd_drv_peak_v = max(vgdd_pk_p, vgdd_pk_n)
print vgs_thin_peak_v vds_thin_peak_v vdg_thin_peak_v vgd_cas_peak_v vgd_drv_peak_v

* Waveforms for the measurement post
wrdata full.dat v(out) v(vddpa) i(vpa) v(vdd) i(vcore) v(sp) v(inp) v(sn) v(inn) v(xdut.pa_dp) v(xdut.pa_dn)
echo "tstop = $&tstop" > full.meta
echo "tstart = $&tstart" >> full.meta
echo "f0 = $&f0" >> full.meta
echo "cycles = $&cycles" >> full.meta
echo "rload = $&rload" >> full.meta
echo "rsource = $&rsource" >> full.meta
echo "pavs = $&pavs" >> full.meta
.endc
.end
