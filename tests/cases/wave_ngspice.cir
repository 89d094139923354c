tramp19 measurement test, 1.9 GHz sine into a loaded divider
* ============================================================================
* wave_ngspice.cir    Real ngspice time grid for the measurement tests
* ============================================================================
* Run from tests/cases with: ngspice -b wave_ngspice.cir

* source and divider
vs   sp    0  dc 0 sin(0 1 1.9e9 0 0 0)
rs   sp    out  50
rl   out   0    50
cl   out   0    100f

* supply with a step, to break up the time grid
vpa  vddpa 0  pwl(0 3.3 1n 3.3 1.05n 3.0)
rpa  vddpa 0  100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 5n
wrdata wave_ngspice.dat v(out) v(vddpa) i(vpa)
.endc
.end
