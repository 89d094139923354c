* full_rc: tramp19 at full drive for the rc rows, driver extracted
* ============================================================================
* full_rc.sp    Full-drive transient, driver extracted, KLU solver
* ============================================================================
.include blocks_rc.inc
.include reference.inc
.include conditions.inc
.include segments.inc

* Magic's rc netlist of the output stage runs several times faster on KLU
* than on ngspice's default Sparse solver, with equal figures
.option klu

.param pavs={pfull}
.param run_tstart={tstart} run_tstop={tstop}

.include drive.inc
.end
