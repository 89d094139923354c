* two_tone: tramp19 third-order intermodulation, tones 1 MHz apart
* ============================================================================
* two_tone.sp    Two-tone transients at three drives for IM3
* ============================================================================
.include blocks.inc
.include reference.inc
.include ../spice/tramp19.spice

.param vdd=3.3
.param f1=1.900e9 f2=1.901e9 ptone=-15 tramp=2n
.param vtone={sqrt(0.8*pwr(10, ptone/10))}

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out  tramp19

* Supplies and reference through a pfet mirror
vcore  vdd    0  {vdd}
vpa    vddpa  0  {vdd}
xref   vdd    pref  irefm  bench_reference
iref   pref   0     50u
vrefp  irefm  iref  0

* Two equal tones from 100 ohm differential, envelope ramped over tramp
bsp  sp  0  v = 0.5*vtone*min(time/tramp, 1)*(sin(2*pi*f1*time) + sin(2*pi*f2*time))
bsn  sn  0  v = -0.5*vtone*min(time/tramp, 1)*(sin(2*pi*f1*time) + sin(2*pi*f2*time))
rsp  sp  inp  50
rsn  sn  inn  50

* Load
rload  out  0  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Write 13 digits, because ngspice's default of 9 resolves the time near 1 us
* only to 10 fs, which would blur every 2 ps step by 0.5 %.
set numdgt=12

* Available power of each tone in dBm. The window is the last 1 us, one beat
* period, and settling compares the 10 carrier cycles before it with its
* last 10.
let steps  = 3
let tstart = 30n
let tstop  = 1.04u
let cycles = 10
save v(out) v(sp) v(sn) i(vpa)

alterparam ptone = -15
reset
tran 2p $&tstop 0 2p
wrdata two_tone_1.dat v(out) v(sp) v(sn) i(vpa)

alterparam ptone = -10
reset
tran 2p $&tstop 0 2p
wrdata two_tone_2.dat v(out) v(sp) v(sn) i(vpa)

alterparam ptone = -5
reset
tran 2p $&tstop 0 2p
wrdata two_tone_3.dat v(out) v(sp) v(sn) i(vpa)

echo "tstop = $&tstop" > two_tone.meta
echo "tstart = $&tstart" >> two_tone.meta
echo "f1 = 1.900e9" >> two_tone.meta
echo "f2 = 1.901e9" >> two_tone.meta
echo "cycles = $&cycles" >> two_tone.meta
echo "rload = 50" >> two_tone.meta
echo "rsource = 50" >> two_tone.meta
echo "steps = $&steps" >> two_tone.meta
.endc
.end
