* model_steps: tramp19 stepped drives against which the model is checked
* ============================================================================
* model_steps.sp    Six stepped-drive transients for the model bench
* ============================================================================
* Run by tramp19.model_bench, which points the two first includes at the
* corner's header and cells. vdd comes from the header.
.include header.spice
.include cells.spice
.include reference.inc
.include conditions.inc
.include segments.inc

* KLU runs the merged core about a third faster than the default solver,
* with equal figures
.option klu
.include ../spice/tramp19.spice

.param pavs=-27
.param vsource={sqrt(16*rsource*1e-3*pwr(10, pavs/10))}

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n  tramp19

* Supplies and reference through a pfet mirror
vcore  vdd    0  {vdd}
vpa    vddpa  0  {vdd}
xref   vdd    pref  irefm  bench_reference
iref   pref   0     50u
vrefp  irefm  iref  0

* Source from 100 ohm differential, envelope turned on over tturn
bsp  sp  0  v = 0.5*vsource*min(time/tturn, 1)*sin(2*pi*f0*time)
bsn  sn  0  v = -0.5*vsource*min(time/tturn, 1)*sin(2*pi*f0*time)
rsp  sp  inp  {rsource}
rsn  sn  inn  {rsource}

* Load
rload  out  0  {rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The drives of the compression bench: one far below compression and five
* 1.9 dB apart across it
let thold  = 600n
save v(out) v(sp) v(sn) i(vpa) i(vcore)

alterparam pavs = -27
reset
tran 2p $&tstop 0 2p
wrdata model_steps_1.dat v(out) v(sp) v(sn) i(vpa) i(vcore)

alterparam pavs = -6.6
reset
tran 2p $&tstop 0 2p
wrdata model_steps_2.dat v(out) v(sp) v(sn) i(vpa) i(vcore)

alterparam pavs = -4.7
reset
tran 2p $&tstop 0 2p
wrdata model_steps_3.dat v(out) v(sp) v(sn) i(vpa) i(vcore)

alterparam pavs = -2.8
reset
tran 2p $&tstop 0 2p
wrdata model_steps_4.dat v(out) v(sp) v(sn) i(vpa) i(vcore)

alterparam pavs = -0.9
reset
tran 2p $&tstop 0 2p
wrdata model_steps_5.dat v(out) v(sp) v(sn) i(vpa) i(vcore)

alterparam pavs = 1.0
reset
tran 2p $&tstop 0 2p
wrdata model_steps_6.dat v(out) v(sp) v(sn) i(vpa) i(vcore)

* Bias lines held at the strongest drive for 600 ns, five times the 120 ns
* that vcg took before its loop was built. The model's ramp lasts 1 us and relies on every line coming
* back to its quiescent level under drive, which a DC current drawn with
* drive would prevent. A 10 ps step is enough for the lines' means.
save v(xdut.vgd) v(xdut.vtb) v(xdut.vgo) v(xdut.vcg)
reset
tran 10p $&thold 0 10p
wrdata model_hold.dat v(xdut.vgd) v(xdut.vtb) v(xdut.vgo) v(xdut.vcg)

echo "tstop = $&tstop" > model_steps.meta
echo "tstart = $&tstart" >> model_steps.meta
echo "f0 = $&f0" >> model_steps.meta
echo "cycles = $&cycles" >> model_steps.meta
echo "rload = $&rload" >> model_steps.meta
echo "rsource = $&rsource" >> model_steps.meta
echo "steps = 6" >> model_steps.meta
echo "thold = $&thold" >> model_steps.meta
.endc
.end
