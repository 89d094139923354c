* quiescent: tramp19 idle supply current and replica tracking, no drive
* ============================================================================
* quiescent.sp    Idle current from a transient with no drive
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc
.include ../spice/tramp19.spice

.param vdd=3.3

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n  tramp19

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

.control
set num_threads=1

* A failed operating point would fall back silently to a transient one, so
* the idle figures come from the end of a 3 us transient.
save i(vcore) i(vpa) i(vrefp) v(xdut.xpa.midp) v(xdut.xpa.midn) v(xdut.xgb.mr)
+ @m.xdut.xgb.xmpp.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xgb.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xgb.xmpv.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 1n 3u
meas tran icore avg i(vcore) from=2.5u to=3u
meas tran ipa avg i(vpa) from=2.5u to=3u
meas tran mid_p avg v(xdut.xpa.midp) from=2.5u to=3u
meas tran mid_n avg v(xdut.xpa.midn) from=2.5u to=3u
meas tran mid_replica avg v(xdut.xgb.mr) from=2.5u to=3u
let idd_ma = -1000*(icore + ipa)
let idd_pa_ma = -1000*ipa
let replica_mid_error_mv = 1000*abs(mid_replica - (mid_p + mid_n)/2)

* Reference compliance
* Each pfet copy is held to its width ratio against the diode, read from the
* devices, so a copy that runs out of headroom shows as lost current.
meas tran iref_avg avg i(vrefp) from=2.5u to=3u
meas tran id_diode avg @m.xdut.xgb.xmpp.msky130_fd_pr__pfet_g5v0d10v5[id] from=2.5u to=3u
meas tran id_d avg @m.xdut.xgb.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id] from=2.5u to=3u
meas tran id_vgd avg @m.xdut.xgb.xmpv.msky130_fd_pr__pfet_g5v0d10v5[id] from=2.5u to=3u
let w_diode = @m.xdut.xgb.xmpp.msky130_fd_pr__pfet_g5v0d10v5[w]
let w_d = @m.xdut.xgb.xmpd.msky130_fd_pr__pfet_g5v0d10v5[w]
let w_vgd = @m.xdut.xgb.xmpv.msky130_fd_pr__pfet_g5v0d10v5[w]
let iref_delivered_ua = 1e6*iref_avg
let copy_d_pct = 100*(id_d/id_diode)*(w_diode/w_d)
let copy_vgd_pct = 100*(id_vgd/id_diode)*(w_diode/w_vgd)
let pfet_copy_pct = min(copy_d_pct, copy_vgd_pct)
print idd_ma idd_pa_ma replica_mid_error_mv iref_delivered_ua copy_d_pct copy_vgd_pct pfet_copy_pct
echo "rsource = $&rsource" > quiescent.meta
echo "rload = $&rload" >> quiescent.meta
.endc
.end
