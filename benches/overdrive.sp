* overdrive: tramp19 at the absolute maximum input, +6 dBm available
* ============================================================================
* overdrive.sp    Full-drive deck at the absolute maximum input
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc

* KLU runs the merged core about a third faster than the default solver,
* with equal figures
.option klu

.param pavs={pmax}
.param run_tstart={tstart} run_tstop={tstop}

.include drive.inc
.end
