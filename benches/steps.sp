* steps: tramp19 at full drive at each power level and off
* ============================================================================
* steps.sp    Full-drive transients at the eight power levels and off
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc
.include ../spice/tramp19.spice

* KLU runs the merged core about a third faster than the default solver,
* with equal figures
.option klu

.param vdd=3.3
.param pavs={pfull}
.param vsource={sqrt(16*rsource*1e-3*pwr(10, pavs/10))}

* Levels on the short window, off on the long one. The off state's output
* falls for hundreds of ns while the pair charges its floating common source,
* and the levels read the same on both windows.
.param run_tstart={tstart_short} run_tstop={tstop_short}
.param off_tstart={tstart} off_tstop={tstop}
.csparam pavs={pavs} run_tstart={run_tstart} run_tstop={run_tstop}
.csparam off_tstart={off_tstart} off_tstop={off_tstop}

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n  tramp19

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

* Windows from the conditions
let level_wstart = run_tstop - cycles/f0
let off_wstart = off_tstop - cycles/f0

echo "tstop = $&run_tstop" > steps.meta
echo "tstart = $&run_tstart" >> steps.meta
echo "off_tstop = $&off_tstop" >> steps.meta
echo "off_tstart = $&off_tstart" >> steps.meta
echo "f0 = $&f0" >> steps.meta
echo "cycles = $&cycles" >> steps.meta
echo "rload = $&rload" >> steps.meta
echo "rsource = $&rsource" >> steps.meta
echo "pavs = $&pavs" >> steps.meta

save v(out) v(vddpa) i(vpa) v(vdd) i(vcore) v(sp) v(inp) v(sn) v(inn)
+ v(xdut.pa_dp) v(xdut.pa_dn) v(xdut.pa_gp) v(xdut.pa_gn)
+ v(xdut.xpa.midp) v(xdut.xpa.midn) v(xdut.xpa.cgp) v(xdut.xpa.cgn)
+ v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.drv_gp) v(xdut.drv_gn)

* Off (seglevel -1) and levels 0 to 7, each from the drive's turn-on
foreach level -1 0 1 2 3 4 5 6 7
  if $level < 0
    set name = off
    set wstart = $&off_wstart
    set wstop = $&off_tstop
  else
    set name = $level
    set wstart = $&level_wstart
    set wstop = $&run_tstop
  end
  alterparam seglevel = $level
  reset
  tran 2p $wstop 0 2p

  * Stress peaks over the window
  let vdg_p = v(xdut.xpa.midp) - v(xdut.pa_gp)
  let vdg_n = v(xdut.xpa.midn) - v(xdut.pa_gn)
  let vgdc_p = v(xdut.pa_dp) - v(xdut.xpa.cgp)
  let vgdc_n = v(xdut.pa_dn) - v(xdut.xpa.cgn)
  let vgdd_p = v(xdut.drv_dp) - v(xdut.drv_gp)
  let vgdd_n = v(xdut.drv_dn) - v(xdut.drv_gn)
  meas tran vgs_p max v(xdut.pa_gp) from=$wstart to=$wstop
  meas tran vgs_n max v(xdut.pa_gn) from=$wstart to=$wstop
  meas tran vds_p max v(xdut.xpa.midp) from=$wstart to=$wstop
  meas tran vds_n max v(xdut.xpa.midn) from=$wstart to=$wstop
  meas tran vdg_pk_p max vdg_p from=$wstart to=$wstop
  meas tran vdg_pk_n max vdg_n from=$wstart to=$wstop
  meas tran vgdc_pk_p max vgdc_p from=$wstart to=$wstop
  meas tran vgdc_pk_n max vgdc_n from=$wstart to=$wstop
  meas tran vgdd_pk_p max vgdd_p from=$wstart to=$wstop
  meas tran vgdd_pk_n max vgdd_n from=$wstart to=$wstop
  let vgs_thin = max(vgs_p, vgs_n)
  let vds_thin = max(vds_p, vds_n)
  let vdg_thin = max(vdg_pk_p, vdg_pk_n)
  let vgd_cas = max(vgdc_pk_p, vgdc_pk_n)
  let vgd_drv = max(vgdd_pk_p, vgdd_pk_n)
  echo "vgs_thin_peak_v_$name = $&vgs_thin" >> steps.meta
  echo "vds_thin_peak_v_$name = $&vds_thin" >> steps.meta
  echo "vdg_thin_peak_v_$name = $&vdg_thin" >> steps.meta
  echo "vgd_cas_peak_v_$name = $&vgd_cas" >> steps.meta
  echo "vgd_drv_peak_v_$name = $&vgd_drv" >> steps.meta

  * Waveforms for the measurement post
  wrdata steps_{$name}.dat v(out) v(vddpa) i(vpa) v(vdd) i(vcore) v(sp) v(inp) v(sn) v(inn)
end
.endc
.end
