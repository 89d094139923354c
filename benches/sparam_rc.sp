* sparam_rc: tramp19 S-parameters for the rc rows, driver extracted
* ============================================================================
* sparam_rc.sp    S-parameters with the driver extracted, KLU solver
* ============================================================================
.include blocks_rc.inc
.include reference.inc
.include conditions.inc
.include segments.inc

* Magic's rc netlist of the output stage runs several times faster on KLU
* than on ngspice's default Sparse solver, with equal figures
.option klu

.include sparam.inc
.end
