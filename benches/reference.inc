* ============================================================================
* reference.inc    On-chip style pfet mirror that feeds iref
* ============================================================================
* The bench's ideal current goes into the diode side. The copy then delivers
* iref only while the gate bias leaves it its saturation voltage.

.subckt bench_reference vdd diode out
xmd  diode  diode  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=20  l=2  nf=2  ad=5  as=10  pd=21  ps=42
xmc  out    diode  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=20  l=2  nf=2  ad=5  as=10  pd=21  ps=42
.ends bench_reference
