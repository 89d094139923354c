* level_step: tramp19 output envelope while one segment bit steps at full drive
* ============================================================================
* level_step.sp    Level steps across the largest and smallest segment
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc
.include ../spice/tramp19.spice

.option klu

.param vdd=3.3
.param vsource={sqrt(16*rsource*1e-3*pwr(10, pfull/10))}

* Step times
* The bit rises at tup and falls at tdown. Each level is read from the
* cycles just before the next edge.
.param tup=20n tdown=55n tend=90n
.param stepup=1
.csparam tup={tup} tdown={tdown} tend={tend} tbit={tbit}

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n  tramp19

* Supplies and reference through a pfet mirror
vcore  vdd    0  {vdd}
vpa    vddpa  0  {vdd}
xref   vdd    pref  irefm  bench_reference
iref   pref   0     50u
vrefp  irefm  iref  0

* Source: full drive from 100 ohm differential, envelope turned on over tturn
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

* Stress peaks from a few cycles before the first edge
let from = tup - 5/f0
define stress(v1, v2) max(v1, v2)

save v(out) v(xdut.vtb) v(xdut.xsb.vts)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)
+ v(xdut.pa_dp) v(xdut.pa_dn) v(xdut.pa_gp) v(xdut.pa_gn)
+ v(xdut.xpa.midp) v(xdut.xpa.midn) v(xdut.xpa.cgp) v(xdut.xpa.cgn)
+ v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.drv_gp) v(xdut.drv_gn)

* ============================================================================
* Two runs
* ============================================================================
* high: level 6 to 7 and back, across the largest segment.
* low: level 0 to 1 and back, across the smallest.
foreach run 1 2
  if $run = 1
    set case = high
    alterparam seglevel=6
  else
    set case = low
    alterparam seglevel=0
  end
  reset
  tran 2p $&tend 0 2p
  let vgs = stress(v(xdut.pa_gp), v(xdut.pa_gn))
  let vds = stress(v(xdut.xpa.midp), v(xdut.xpa.midn))
  let vdg = stress(v(xdut.xpa.midp) - v(xdut.pa_gp), v(xdut.xpa.midn) - v(xdut.pa_gn))
  let vgdc = stress(v(xdut.pa_dp) - v(xdut.xpa.cgp), v(xdut.pa_dn) - v(xdut.xpa.cgn))
  let vgdd = stress(v(xdut.drv_dp) - v(xdut.drv_gp), v(xdut.drv_dn) - v(xdut.drv_gn))
  meas tran {$case}_vgs max vgs from=$&from to=$&tend
  meas tran {$case}_vds max vds from=$&from to=$&tend
  meas tran {$case}_vdg max vdg from=$&from to=$&tend
  meas tran {$case}_vgdc max vgdc from=$&from to=$&tend
  meas tran {$case}_vgdd max vgdd from=$&from to=$&tend
  wrdata level_step_{$case}.dat v(out) v(xdut.vtb) v(xdut.xsb.vts)
  + v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)
end

* ============================================================================
* Worst of the two runs
* ============================================================================
let vgs_thin_peak_v = max(tran1.high_vgs, tran2.low_vgs)
let vds_thin_peak_v = max(tran1.high_vds, tran2.low_vds)
let vdg_thin_peak_v = max(tran1.high_vdg, tran2.low_vdg)
let vgd_cas_peak_v = max(tran1.high_vgdc, tran2.low_vgdc)
let vgd_drv_peak_v = max(tran1.high_vgdd, tran2.low_vgdd)
print vgs_thin_peak_v vds_thin_peak_v vdg_thin_peak_v vgd_cas_peak_v vgd_drv_peak_v
echo "f0 = $&f0" > level_step.meta
echo "tup = $&tup" >> level_step.meta
echo "tdown = $&tdown" >> level_step.meta
echo "tend = $&tend" >> level_step.meta
echo "tbit = $&tbit" >> level_step.meta
echo "cycles = $&cycles" >> level_step.meta
echo "rload = $&rload" >> level_step.meta
echo "rsource = $&rsource" >> level_step.meta
.endc
.end
