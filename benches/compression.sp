* compression: tramp19 output 1 dB compression from six stepped transients
* ============================================================================
* compression.sp    Stepped-drive transients for the 1 dB compression point
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc

* KLU runs the merged core about a third faster than the default solver,
* with equal figures
.option klu
.include ../spice/tramp19.spice

.param vdd=3.3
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

* Available power in dBm: one step far below compression, five 1.9 dB
* apart across it, which covers an input 1 dB point from -6.6 to 1.0 dBm.
* With the output stage's gate paths in the merged netlist the input 1 dB
* point ran from -2.1 (ss_3v0_cold) to above 3.8 dBm (ff_3v6_hot).
let steps  = 6
save v(out) v(sp) v(inp) v(sn) v(inn) v(vddpa) i(vpa)

alterparam pavs = -27
reset
tran 2p $&tstop 0 2p
wrdata compression_1.dat v(out) v(sp) v(inp) v(sn) v(inn) v(vddpa) i(vpa)

alterparam pavs = -6.6
reset
tran 2p $&tstop 0 2p
wrdata compression_2.dat v(out) v(sp) v(inp) v(sn) v(inn) v(vddpa) i(vpa)

alterparam pavs = -4.7
reset
tran 2p $&tstop 0 2p
wrdata compression_3.dat v(out) v(sp) v(inp) v(sn) v(inn) v(vddpa) i(vpa)

alterparam pavs = -2.8
reset
tran 2p $&tstop 0 2p
wrdata compression_4.dat v(out) v(sp) v(inp) v(sn) v(inn) v(vddpa) i(vpa)

alterparam pavs = -0.9
reset
tran 2p $&tstop 0 2p
wrdata compression_5.dat v(out) v(sp) v(inp) v(sn) v(inn) v(vddpa) i(vpa)

alterparam pavs = 1.0
reset
tran 2p $&tstop 0 2p
wrdata compression_6.dat v(out) v(sp) v(inp) v(sn) v(inn) v(vddpa) i(vpa)

echo "tstop = $&tstop" > compression.meta
echo "tstart = $&tstart" >> compression.meta
echo "f0 = $&f0" >> compression.meta
echo "cycles = $&cycles" >> compression.meta
echo "rload = $&rload" >> compression.meta
echo "rsource = $&rsource" >> compression.meta
echo "steps = $&steps" >> compression.meta
.endc
.end
