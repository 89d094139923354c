* sequencing: tramp19 stress while the supplies come up in either order
* ============================================================================
* sequencing.sp    Supply order and the logic supply, iref present and absent
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc
.include ../spice/tramp19.spice

.param vdd=3.3

* Supply order: vdd first by default, changed per run with alterparam. A
* supply whose *_up is 1 stands at its full value from the start.
.param tcore=0    tcore_ramp=10u
.param tpa=15u    tpa_ramp=100n
.param iset=50u
.param core_up=0  pa_up=0  ref_up=0

* Drive, off except in the run that steps vccd at full drive
.param drive=0
.param vsource={sqrt(16*rsource*1e-3*pwr(10, pfull/10))}

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  tramp19

* Supplies, reference ramped with vdd through a pfet mirror
vcore  vdd    0     pwl(0 {core_up*vdd} {tcore} {core_up*vdd} {tcore+tcore_ramp} {vdd})
vpa    vddpa  0     pwl(0 {pa_up*vdd} {tpa} {pa_up*vdd} {tpa+tpa_ramp} {vdd})
xref   vdd    pref  irefm  bench_reference
iref   pref   0     pwl(0 {ref_up*iset} {tcore} {ref_up*iset} {tcore+tcore_ramp} {iset})
vrefp  irefm  iref  0

* 100 ohm source, quiet unless drive is 1, and 50 ohm load
bsp    sp   0    v = {0.5*vsource*drive}*min(time/tturn, 1)*sin(2*pi*f0*time)
bsn    sn   0    v = {-0.5*vsource*drive}*min(time/tturn, 1)*sin(2*pi*f0*time)
rsp    sp   inp  {rsource}
rsn    sn   inn  {rsource}
rload  out  0    {rload}

.control
set num_threads=1

* Stress peaks over the whole run, magnitudes
define stress(v1, v2) max(abs(v1), abs(v2))
define higher(v1, v2) max(v1, v2)
save v(out) v(xdut.pa_dp) v(xdut.pa_dn) v(xdut.pa_gp) v(xdut.pa_gn)
+ v(xdut.xpa.midp) v(xdut.xpa.midn) v(xdut.xpa.cgp) v(xdut.xpa.cgn)
+ v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.drv_gp) v(xdut.drv_gn)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)

* ============================================================================
* Seven runs
* ============================================================================
* vdd first: vdd and iref ramp over 10 us, vddpa steps on at 15 us.
* vddpa first: vddpa steps on at 0.1 us, vdd and iref ramp from 1 us.
* Each with vccd up and every bit high, iref present and absent, and then
* with vccd absent. vccd last: vdd, vddpa and iref up at full drive, and
* vccd, with every bit on it, steps on from tlogic and off by tlogic_off,
* each edge taking logic_edge.
let tlogic = 20n
let tlogic_off = 240n
let tlogic_end = 300n
set cases = ( vdd_first_on vddpa_first_on vdd_first_off vddpa_first_off vdd_first_no_vccd vddpa_first_no_vccd vccd_last )
set core_at   = ( 0    1u    0    1u    0    1u    0 )
set pa_at     = ( 15u  100n  15u  100n  15u  100n  0 )
set iref_at   = ( 50u  50u   0    0     50u  50u   50u )
set logic_at  = ( -1   -1    -1   -1    1    1     $&tlogic )
set logic_end = ( 1    1     1    1     2    2     $&tlogic_off )
foreach run 1 2 3 4 5 6 7
  set case = $cases[$run]
  alterparam tcore = $core_at[$run]
  alterparam tpa = $pa_at[$run]
  alterparam iset = $iref_at[$run]
  alterparam logic_on = $logic_at[$run]
  alterparam logic_off = $logic_end[$run]
  if $run = 7
    alterparam core_up=1
    alterparam pa_up=1
    alterparam ref_up=1
    alterparam drive=1
  end
  reset
  if $run < 7
    tran 1n 20u 0 5n
    let run_end = 20u
    let absent_end = 20u
  else
    tran 2p $&tlogic_end 0 5p
    let run_end = tlogic_end
    let absent_end = tlogic
  end
  let vds = stress(v(xdut.xpa.midp), v(xdut.xpa.midn))
  let vgs = stress(v(xdut.pa_gp), v(xdut.pa_gn))
  let vdg = stress(v(xdut.xpa.midp) - v(xdut.pa_gp), v(xdut.xpa.midn) - v(xdut.pa_gn))
  let vgdc = stress(v(xdut.pa_dp) - v(xdut.xpa.cgp), v(xdut.pa_dn) - v(xdut.xpa.cgn))
  let vgdd = stress(v(xdut.drv_dp) - v(xdut.drv_gp), v(xdut.drv_dn) - v(xdut.drv_gn))
  meas tran {$case}_vds_thin_peak_v max vds from=0 to=$&run_end
  meas tran {$case}_vgs_thin_peak_v max vgs from=0 to=$&run_end
  meas tran {$case}_vdg_thin_peak_v max vdg from=0 to=$&run_end
  meas tran {$case}_vgd_cas_peak_v max vgdc from=0 to=$&run_end
  meas tran {$case}_vgd_drv_peak_v max vgdd from=0 to=$&run_end

  * Segment lines while vccd is absent, and 60 ns after it is gone again
  if $run > 4
    let lines = higher(higher(higher(v(xdut.t0), v(xdut.t1)), higher(v(xdut.t2), v(xdut.t3))),
    + higher(higher(v(xdut.t4), v(xdut.t5)), higher(v(xdut.t6), v(xdut.t7))))
    meas tran {$case}_line_peak max lines from=0 to=$&absent_end
  end
  if $run = 7
    let lost_start = tlogic_end - 10n
    meas tran lost_line_peak max lines from=$&lost_start to=$&tlogic_end
  end
end

* ============================================================================
* Worst of the runs
* ============================================================================
foreach figure vds_thin_peak_v vgs_thin_peak_v vdg_thin_peak_v vgd_cas_peak_v vgd_drv_peak_v
  let {$figure} = 0
  foreach run 1 2 3 4 5 6 7
    set case = $cases[$run]
    let {$figure} = max({$figure}, tran{$run}.{$case}_{$figure})
  end
  print {$figure}
end

* Output and segment lines without vccd
* The output's peak over the last 10 ns before vccd comes up, in dBm into
* the load
let before_start = tlogic - 10n
meas tran out_pp pp v(out) from=$&before_start to=$&tlogic
let no_vccd_pout_dbm = 10*log10((out_pp/2)^2/(2*rload)/1e-3)
let lines_before = max(tran5.vdd_first_no_vccd_line_peak, tran6.vddpa_first_no_vccd_line_peak)
let lines_after = max(vccd_last_line_peak, lost_line_peak)
let no_vccd_line_peak_mv = 1000*max(lines_before, lines_after)
print no_vccd_pout_dbm no_vccd_line_peak_mv
echo "rsource = $&rsource" > sequencing.meta
echo "rload = $&rload" >> sequencing.meta
.endc
.end
