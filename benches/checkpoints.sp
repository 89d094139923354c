* checkpoints: tramp19 CW check points of the long records at three drives
* ============================================================================
* checkpoints.sp    CW transients at three drives for the records
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc
.include ../spice/tramp19.spice

.param vdd=3.3
.param pavs=-20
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

* Available power in dBm: small signal, full drive and about 3 dB past the
* typical input 1 dB point
let steps  = 3
save v(out) v(sp) v(inp) v(sn) v(inn) v(vddpa) i(vpa) v(vdd) i(vcore)

alterparam pavs = -20
reset
tran 2p $&tstop 0 2p
wrdata checkpoints_1.dat v(out) v(sp) v(inp) v(sn) v(inn) v(vddpa) i(vpa) v(vdd) i(vcore)

alterparam pavs = 0
reset
tran 2p $&tstop 0 2p
wrdata checkpoints_2.dat v(out) v(sp) v(inp) v(sn) v(inn) v(vddpa) i(vpa) v(vdd) i(vcore)

alterparam pavs = 4
reset
tran 2p $&tstop 0 2p
wrdata checkpoints_3.dat v(out) v(sp) v(inp) v(sn) v(inn) v(vddpa) i(vpa) v(vdd) i(vcore)

echo "tstop = $&tstop" > checkpoints.meta
echo "tstart = $&tstart" >> checkpoints.meta
echo "f0 = $&f0" >> checkpoints.meta
echo "cycles = $&cycles" >> checkpoints.meta
echo "rload = $&rload" >> checkpoints.meta
echo "rsource = $&rsource" >> checkpoints.meta
echo "steps = $&steps" >> checkpoints.meta
.endc
.end
