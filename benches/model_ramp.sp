* model_ramp: tramp19 drive ramped linearly in dB for the model's tables
* ============================================================================
* model_ramp.sp    Drive ramp read cycle by cycle into the model
* ============================================================================
* Run by tramp19.model_bench, which points the two first includes at the
* corner's header and cells and writes model_range.inc with pstart and
* pstop, 30 dB below and 6 dB past the transistors' input 1 dB point.
.include header.spice
.include cells.spice
.include reference.inc
.include conditions.inc
.include segments.inc

* KLU runs the merged core about a third faster than the default solver,
* with equal figures
.option klu
.include ../spice/tramp19.spice
.include model_range.inc

.param thold={tstart} tramp=1u
.csparam thold={thold} tramp={tramp}

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n  tramp19

* Supplies and reference through a pfet mirror
vcore  vdd    0  {vdd}
vpa    vddpa  0  {vdd}
xref   vdd    pref  irefm  bench_reference
iref   pref   0     50u
vrefp  irefm  iref  0

* Source from 100 ohm differential. The available power holds at pstart
* for thold, then rises linearly in dB to pstop over tramp. A ramp linear
* in amplitude would read the small-signal gain 0.4 dB low through the
* amplifier's 0.72 ns group delay; in dB the error is about 0.03 dB.
bsp  sp  0  v = 0.5*sqrt(16*rsource*1e-3)*pwr(10, (pstart + (pstop - pstart)*max(0, min(1, (time - thold)/tramp)))/20)
+           * min(time/tturn, 1)*sin(2*pi*f0*time)
bsn  sn  0  v = -0.5*sqrt(16*rsource*1e-3)*pwr(10, (pstart + (pstop - pstart)*max(0, min(1, (time - thold)/tramp)))/20)
+           * min(time/tturn, 1)*sin(2*pi*f0*time)
rsp  sp  inp  {rsource}
rsn  sn  inn  {rsource}

* Load
rload  out  0  {rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The ramp ends at its own stop, after the window of the conditions
let tend = thold + tramp
save v(out) v(sp) v(sn) i(vpa) i(vcore)

* A 5 ps step, where the stepped decks take 2 ps. At tt on the extracted core
* every agreement figure moved by 0.02 deg or 0.01 dB or less against a 2 ps
* ramp, and the model bench took 403 CPU s, against 10 min 19 s at 2 ps.
tran 5p $&tend 0 5p
wrdata model_ramp.dat v(out) v(sp) v(sn) i(vpa) i(vcore)

echo "tstop = $&tend" > model_ramp.meta
echo "tstart = $&thold" >> model_ramp.meta
echo "f0 = $&f0" >> model_ramp.meta
echo "rload = $&rload" >> model_ramp.meta
echo "rsource = $&rsource" >> model_ramp.meta
.endc
.end
