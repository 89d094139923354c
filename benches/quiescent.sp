* quiescent: tramp19 idle supply current and replica tracking, no drive
* ============================================================================
* quiescent.sp    Idle current from a transient with no drive
* ============================================================================
.include blocks.inc
.include ../spice/tramp19.spice

.param vdd=3.3

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out  tramp19

* Supplies and reference
vcore  vdd    0  {vdd}
vpa    vddpa  0  {vdd}
iref   vdd    iref  50u

* Quiet 100 ohm source and 50 ohm load
rsp    inp  0  50
rsn    inn  0  50
rload  out  0  50

.control
set num_threads=1

* A failed operating point would fall back silently to a transient one, so
* the idle figures come from the end of a 3 us transient.
save i(vcore) i(vpa) v(xdut.xpa.midp) v(xdut.xpa.midn) v(xdut.xgb.mr)
tran 1n 3u
meas tran icore avg i(vcore) from=2.5u to=3u
meas tran ipa avg i(vpa) from=2.5u to=3u
meas tran mid_p avg v(xdut.xpa.midp) from=2.5u to=3u
meas tran mid_n avg v(xdut.xpa.midn) from=2.5u to=3u
meas tran mid_replica avg v(xdut.xgb.mr) from=2.5u to=3u
let idd_ma = -1000*(icore + ipa)
let idd_pa_ma = -1000*ipa
let replica_mid_error_mv = 1000*abs(mid_replica - (mid_p + mid_n)/2)
print idd_ma idd_pa_ma replica_mid_error_mv
.endc
.end
