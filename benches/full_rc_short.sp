* full_rc_short: tramp19 at full drive for the rc rows, short window
* ============================================================================
* full_rc_short.sp    Full-drive transient of the rc rows, short window
* ============================================================================
.include blocks_rc.inc
.include reference.inc
.include conditions.inc
.include segments.inc

* Magic's rc netlist of the output stage runs several times faster on KLU
* than on ngspice's default Sparse solver, with equal figures
.option klu

.param pavs={pfull}
.param run_tstart={tstart_short} run_tstop={tstop_short}

.include drive.inc
.end
