* two_tone: tramp19 third-order intermodulation, tones 1 MHz apart
* ============================================================================
* two_tone.sp    Two-tone transients at three drives for IM3
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc
.include ../spice/tramp19.spice

.param vdd=3.3
.param f1={f0} f2={f0 + 1e6} ptone=-15
.param vtone={sqrt(16*rsource*1e-3*pwr(10, ptone/10))}
.csparam f1={f1} f2={f2}

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n  tramp19

* Supplies and reference through a pfet mirror
vcore  vdd    0  {vdd}
vpa    vddpa  0  {vdd}
xref   vdd    pref  irefm  bench_reference
iref   pref   0     50u
vrefp  irefm  iref  0

* Two equal tones from 100 ohm differential, envelope turned on over tturn
bsp  sp  0  v = 0.5*vtone*min(time/tturn, 1)*(sin(2*pi*f1*time) + sin(2*pi*f2*time))
bsn  sn  0  v = -0.5*vtone*min(time/tturn, 1)*(sin(2*pi*f1*time) + sin(2*pi*f2*time))
rsp  sp  inp  {rsource}
rsn  sn  inn  {rsource}

* Load
rload  out  0  {rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Write 13 digits, because ngspice's default of 9 resolves the time near 1 us
* only to 10 fs, which would blur every 2 ps step by 0.5 %.
set numdgt=12

* Available power of each tone in dBm. The window is the last 1 us, one beat
* period, and settling compares the carrier cycles of the conditions before
* it with its last ones. Its own start and stop replace the conditions'.
let steps  = 3
let tbegin = 30n
let tend   = 1.04u
save v(out) v(sp) v(sn) i(vpa)

alterparam ptone = -15
reset
tran 2p $&tend 0 2p
wrdata two_tone_1.dat v(out) v(sp) v(sn) i(vpa)

alterparam ptone = -10
reset
tran 2p $&tend 0 2p
wrdata two_tone_2.dat v(out) v(sp) v(sn) i(vpa)

alterparam ptone = -5
reset
tran 2p $&tend 0 2p
wrdata two_tone_3.dat v(out) v(sp) v(sn) i(vpa)

echo "tstop = $&tend" > two_tone.meta
echo "tstart = $&tbegin" >> two_tone.meta
echo "f1 = $&f1" >> two_tone.meta
echo "f2 = $&f2" >> two_tone.meta
echo "cycles = $&cycles" >> two_tone.meta
echo "rload = $&rload" >> two_tone.meta
echo "rsource = $&rsource" >> two_tone.meta
echo "steps = $&steps" >> two_tone.meta
.endc
.end
