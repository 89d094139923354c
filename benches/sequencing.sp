* sequencing: tramp19 stress while the supplies come up in either order
* ============================================================================
* sequencing.sp    Supply order, with iref present and absent, no drive
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc
.include ../spice/tramp19.spice

.param vdd=3.3

* Supply order: vdd first by default, changed per run with alterparam
.param tcore=0    tcore_ramp=10u
.param tpa=15u    tpa_ramp=100n
.param iset=50u

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  tramp19

* Supplies, reference ramped with vdd through a pfet mirror
vcore  vdd    0     pwl(0 0 {tcore} 0 {tcore+tcore_ramp} {vdd})
vpa    vddpa  0     pwl(0 0 {tpa} 0 {tpa+tpa_ramp} {vdd})
xref   vdd    pref  irefm  bench_reference
iref   pref   0     pwl(0 0 {tcore} 0 {tcore+tcore_ramp} {iset})
vrefp  irefm  iref  0

* Quiet 100 ohm source and 50 ohm load
rsp    inp  0  {rsource}
rsn    inn  0  {rsource}
rload  out  0  {rload}

.control
set num_threads=1

* Stress peaks over the whole run, magnitudes
define stress(v1, v2) max(abs(v1), abs(v2))
save v(xdut.pa_dp) v(xdut.pa_dn) v(xdut.pa_gp) v(xdut.pa_gn)
+ v(xdut.xpa.midp) v(xdut.xpa.midn) v(xdut.xpa.cgp) v(xdut.xpa.cgn)
+ v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.drv_gp) v(xdut.drv_gn)

* ============================================================================
* Four runs
* ============================================================================
* vdd first: vdd and iref ramp over 10 us, vddpa steps on at 15 us.
* vddpa first: vddpa steps on at 0.1 us, vdd and iref ramp from 1 us.
foreach order 1 2
  if $order = 1
    set tag = vdd_first
    alterparam tcore=0
    alterparam tpa=15u
  else
    set tag = vddpa_first
    alterparam tcore=1u
    alterparam tpa=100n
  end
  foreach reference 1 0
    if $reference = 1
      set case = {$tag}_on
      alterparam iset=50u
    else
      set case = {$tag}_off
      alterparam iset=0
    end
    reset
    tran 1n 20u 0 5n
    let vds = stress(v(xdut.xpa.midp), v(xdut.xpa.midn))
    let vgs = stress(v(xdut.pa_gp), v(xdut.pa_gn))
    let vdg = stress(v(xdut.xpa.midp) - v(xdut.pa_gp), v(xdut.xpa.midn) - v(xdut.pa_gn))
    let vgdc = stress(v(xdut.pa_dp) - v(xdut.xpa.cgp), v(xdut.pa_dn) - v(xdut.xpa.cgn))
    let vgdd = stress(v(xdut.drv_dp) - v(xdut.drv_gp), v(xdut.drv_dn) - v(xdut.drv_gn))
    meas tran {$case}_vds_thin_peak_v max vds from=0 to=20u
    meas tran {$case}_vgs_thin_peak_v max vgs from=0 to=20u
    meas tran {$case}_vdg_thin_peak_v max vdg from=0 to=20u
    meas tran {$case}_vgd_cas_peak_v max vgdc from=0 to=20u
    meas tran {$case}_vgd_drv_peak_v max vgdd from=0 to=20u
  end
end

* ============================================================================
* Worst of the four runs
* ============================================================================
* The runs left their figures in the plots tran1 to tran4, in the order above.
foreach figure vds_thin_peak_v vgs_thin_peak_v vdg_thin_peak_v vgd_cas_peak_v vgd_drv_peak_v
  let first = max(tran1.vdd_first_on_{$figure}, tran2.vdd_first_off_{$figure})
  let second = max(tran3.vddpa_first_on_{$figure}, tran4.vddpa_first_off_{$figure})
  let {$figure} = max(first, second)
  print {$figure}
end
echo "rsource = $&rsource" > sequencing.meta
echo "rload = $&rload" >> sequencing.meta
.endc
.end
