* off: tramp19 without iref, supply current and stress with both supplies up
* ============================================================================
* off.sp    Off state, vdd then vddpa stepped on in 100 ns
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc
.include ../spice/tramp19.spice

.param vdd=3.3
.param tcore=100n tpa=5u tedge=100n

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n  tramp19

* Supplies stepped on, reference mirror without its current
vcore  vdd    0     pwl(0 0 {tcore} 0 {tcore+tedge} {vdd})
vpa    vddpa  0     pwl(0 0 {tpa} 0 {tpa+tedge} {vdd})
xref   vdd    pref  irefm  bench_reference
iref   pref   0     0
vrefp  irefm  iref  0

* Quiet 100 ohm source and 50 ohm load
rsp    inp  0  {rsource}
rsn    inn  0  {rsource}
rload  out  0  {rload}

.control
set num_threads=1

* ============================================================================
* Transient
* ============================================================================
* Leakage alone sets the currents, so they are averaged over the last 2 us,
* long after the edges have charged the decoupling.
save i(vcore) i(vpa)
+ v(xdut.pa_dp) v(xdut.pa_dn) v(xdut.pa_gp) v(xdut.pa_gn)
+ v(xdut.xpa.midp) v(xdut.xpa.midn) v(xdut.xpa.cgp) v(xdut.xpa.cgn)
+ v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.drv_gp) v(xdut.drv_gn)
+ v(xdut.vcg) v(xdut.vgd) v(xdut.vtb) v(xdut.vgo)
tran 1n 20u 0 5n

* Supply current
meas tran icore avg i(vcore) from=18u to=20u
meas tran ipa avg i(vpa) from=18u to=20u
let idd_core_off_ua = -1e6*icore
let idd_pa_off_ua = -1e6*ipa
let idd_off_ua = idd_core_off_ua + idd_pa_off_ua

* Bias lines at the end
meas tran vcg_end avg v(xdut.vcg) from=18u to=20u
meas tran vgd_end avg v(xdut.vgd) from=18u to=20u
meas tran vtb_end avg v(xdut.vtb) from=18u to=20u
meas tran vgo_end avg v(xdut.vgo) from=18u to=20u
let bias_off_mv = 1000*max(max(vcg_end, vgd_end), max(vtb_end, vgo_end))

* Stress peaks over the whole run
* Magnitudes, because with the gates at vss a supply edge can reverse a
* junction's usual polarity.
let vds_p = abs(v(xdut.xpa.midp))
let vds_n = abs(v(xdut.xpa.midn))
let vgs_p = abs(v(xdut.pa_gp))
let vgs_n = abs(v(xdut.pa_gn))
let vdg_p = abs(v(xdut.xpa.midp) - v(xdut.pa_gp))
let vdg_n = abs(v(xdut.xpa.midn) - v(xdut.pa_gn))
let vgdc_p = abs(v(xdut.pa_dp) - v(xdut.xpa.cgp))
let vgdc_n = abs(v(xdut.pa_dn) - v(xdut.xpa.cgn))
let vgdd_p = abs(v(xdut.drv_dp) - v(xdut.drv_gp))
let vgdd_n = abs(v(xdut.drv_dn) - v(xdut.drv_gn))
meas tran vds_pk_p max vds_p from=0 to=20u
meas tran vds_pk_n max vds_n from=0 to=20u
meas tran vgs_pk_p max vgs_p from=0 to=20u
meas tran vgs_pk_n max vgs_n from=0 to=20u
meas tran vdg_pk_p max vdg_p from=0 to=20u
meas tran vdg_pk_n max vdg_n from=0 to=20u
meas tran vgdc_pk_p max vgdc_p from=0 to=20u
meas tran vgdc_pk_n max vgdc_n from=0 to=20u
meas tran vgdd_pk_p max vgdd_p from=0 to=20u
meas tran vgdd_pk_n max vgdd_n from=0 to=20u
let vds_thin_peak_v = max(vds_pk_p, vds_pk_n)
let vgs_thin_peak_v = max(vgs_pk_p, vgs_pk_n)
let vdg_thin_peak_v = max(vdg_pk_p, vdg_pk_n)
let vgd_cas_peak_v = max(vgdc_pk_p, vgdc_pk_n)
let vgd_drv_peak_v = max(vgdd_pk_p, vgdd_pk_n)

print idd_core_off_ua idd_pa_off_ua idd_off_ua bias_off_mv
print vds_thin_peak_v vgs_thin_peak_v vdg_thin_peak_v vgd_cas_peak_v vgd_drv_peak_v
echo "rsource = $&rsource" > off.meta
echo "rload = $&rload" >> off.meta
.endc
.end
