* sequencing: tramp19 stress while the supplies come up in either order
* ============================================================================
* sequencing.sp    Supply order, logic supply and power-on reset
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

* Drive, off except in the runs at full drive
.param drive=0
.param vsource={sqrt(16*rsource*1e-3*pwr(10, pfull/10))}

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n  tramp19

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
save v(out) v(vccd) v(por_n) v(xdut.pa_dp) v(xdut.pa_dn) v(xdut.pa_gp) v(xdut.pa_gn)
+ v(xdut.xpa.midp) v(xdut.xpa.midn) v(xdut.xpa.cgp) v(xdut.xpa.cgn)
+ v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.drv_gp) v(xdut.drv_gn)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)

* ============================================================================
* Nine runs
* ============================================================================
* vdd first: vdd and iref ramp over 10 us, vddpa steps on at 15 us.
* vddpa first: vddpa steps on at 0.1 us, vdd and iref ramp from 1 us.
* Each with vccd up and every bit high, iref present and absent, and then
* with vccd absent.
* vccd on: vdd, vddpa and iref up at full drive, and vccd steps on from
* tlogic over 100 ns. The bits stand for logic that wakes with every flop
* high and is held in reset once por_n rises, and the run ends
* tlogic_hold after vccd is up, past the latest release that the row allows.
* vccd slow: the same without drive, vccd ramped over 10 us.
* vccd lost: at full drive with vccd and every bit up from the start, vccd
* falls by tlost.
let tlogic = 20n
let tlogic_hold = 2.1u
let tlost = 140n
let tlost_end = 200n
set cases   = ( vdd_first_on vddpa_first_on vdd_first_off vddpa_first_off vdd_first_no_vccd vddpa_first_no_vccd vccd_on vccd_slow vccd_lost )
set core_at   = ( 0    1u    0    1u    0    1u    0        0        0 )
set pa_at     = ( 15u  100n  15u  100n  15u  100n  0        0        0 )
set iref_at   = ( 50u  50u   0    0     50u  50u   50u      50u      50u )
set logic_at  = ( -1   -1    -1   -1    1    1     $&tlogic $&tlogic -1 )
set logic_end = ( 1    1     1    1     2    2     1        1        $&tlost )
set edges     = ( 100n 100n  100n 100n  100n 100n  100n     10u      100n )
set all_up    = ( 0    0     0    0     0    0     1        1        1 )
set driven    = ( 0    0     0    0     0    0     1        0        1 )
set woken     = ( 0    0     0    0     0    0     1        1        0 )
foreach run 1 2 3 4 5 6 7 8 9
  set case = $cases[$run]
  alterparam tcore = $core_at[$run]
  alterparam tpa = $pa_at[$run]
  alterparam iset = $iref_at[$run]
  alterparam logic_on = $logic_at[$run]
  alterparam logic_off = $logic_end[$run]
  alterparam logic_edge = $edges[$run]
  alterparam core_up = $all_up[$run]
  alterparam pa_up = $all_up[$run]
  alterparam ref_up = $all_up[$run]
  alterparam drive = $driven[$run]
  alterparam wake = $woken[$run]
  reset

  * Each tran opens a plot of its own, so the run's times are set after it
  let hold_end = tlogic + $edges[$run] + tlogic_hold
  if $run < 7
    tran 1n 20u 0 5n
  end
  * The vccd-on run is the long one. At a 20 ps step it reads every figure
  * as at 5 ps, for a quarter of the CPU.
  if $run = 7
    tran 2p $&hold_end 0 20p
  end
  if $run = 8
    tran 1n $&hold_end 0 5n
  end
  if $run = 9
    tran 2p $&tlost_end 0 5p
  end
  let vccd_up = tlogic + $edges[$run]
  let run_end = 20u
  if $run > 6
    let run_end = vccd_up + tlogic_hold
  end
  if $run = 9
    let run_end = tlost_end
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
  let lines = higher(higher(higher(v(xdut.t0), v(xdut.t1)), higher(v(xdut.t2), v(xdut.t3))),
  + higher(higher(v(xdut.t4), v(xdut.t5)), higher(v(xdut.t6), v(xdut.t7))))

  * Segment lines while vccd is absent
  if $run = 5
    meas tran vdd_first_absent_line max lines from=0 to=$&run_end
  end
  if $run = 6
    meas tran vddpa_first_absent_line max lines from=0 to=$&run_end
  end
  if $run = 7
    meas tran vccd_on_absent_line max lines from=0 to=$&tlogic
  end

  * Power-on reset: release after vccd is up, and the lines over the run
  if $run > 6
    if $run < 9
      let half = 0.5*v(vccd)[length(v(vccd)) - 1]
      meas tran {$case}_release when v(por_n)=$&half rise=1
      let {$case}_release_us = 1e6*({$case}_release - vccd_up)
      meas tran {$case}_line max lines from=0 to=$&run_end
    end
  end

  * Output at full drive over the whole vccd-on run, from 10 ns before vccd
  if $run = 7
    let before_start = tlogic - 10n
    meas tran absent_out_pp pp v(out) from=$&before_start to=$&tlogic
    meas tran power_on_out_pp pp v(out) from=$&before_start to=$&run_end
  end

  * Segment lines 60 ns after vccd is gone
  if $run = 9
    let lost_start = tlost_end - 10n
    meas tran lost_line max lines from=$&lost_start to=$&tlost_end
  end
end

* ============================================================================
* Worst of the runs
* ============================================================================
foreach figure vds_thin_peak_v vgs_thin_peak_v vdg_thin_peak_v vgd_cas_peak_v vgd_drv_peak_v
  let {$figure} = 0
  foreach run 1 2 3 4 5 6 7 8 9
    set case = $cases[$run]
    let {$figure} = max({$figure}, tran{$run}.{$case}_{$figure})
  end
  print {$figure}
end

* Output and segment lines without vccd, in dBm into the load
let no_vccd_pout_dbm = 10*log10((tran7.absent_out_pp/2)^2/(2*rload)/1e-3)
let lines_before = max(max(tran5.vdd_first_absent_line, tran6.vddpa_first_absent_line),
+ tran7.vccd_on_absent_line)
let no_vccd_line_peak_mv = 1000*max(lines_before, tran9.lost_line)
print no_vccd_pout_dbm no_vccd_line_peak_mv

* Power-on reset
let power_on_pout_dbm = 10*log10((tran7.power_on_out_pp/2)^2/(2*rload)/1e-3)
let power_on_line_peak_mv = 1000*max(tran7.vccd_on_line, tran8.vccd_slow_line)
let por_release_us = tran7.vccd_on_release_us
let por_release_slow_us = tran8.vccd_slow_release_us
print power_on_pout_dbm power_on_line_peak_mv por_release_us por_release_slow_us
echo "rsource = $&rsource" > sequencing.meta
echo "rload = $&rload" >> sequencing.meta
.endc
.end
