* full: tramp19 at full drive, 0 dBm available from 100 ohm differential
* ============================================================================
* full.sp    Full-drive transient of the whole amplifier
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc

* KLU runs the merged core about a third faster than the default solver,
* with equal figures
.option klu

.param pavs={pfull}
.param run_tstart={tstart} run_tstop={tstop}

.include drive.inc
.end
