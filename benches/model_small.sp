* model_small: tramp19 small-signal gain and output noise at the bias point
* ============================================================================
* model_small.sp    Small-signal gain and noise estimate for the model
* ============================================================================
* Run by tramp19.model_bench, which points the two first includes at the
* corner's header and cells. ngspice has no periodic noise analysis, so
* the noise is the small-signal noise at the bias point, an estimate.
.include header.spice
.include cells.spice
.include reference.inc
.include conditions.inc
.include segments.inc
.include ../spice/tramp19.spice

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n  tramp19

* Supplies and reference through a pfet mirror
vcore  vdd    0  {vdd}
vpa    vddpa  0  {vdd}
xref   vdd    pref  irefm  bench_reference
iref   pref   0     50u
vrefp  irefm  iref  0

* Differential source and load held noiseless, so that the output noise
* is the amplifier's own
vsp  sp  0   dc 0 ac 0.5
esn  sn  0   sp 0 -1
rsp  sp  inp  {rsource}  noisy=0
rsn  sn  inn  {rsource}  noisy=0
rload  out  0  {rload}  noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The source's two halves make 1 V differential, so the transducer gain is
* 8 |v(out)|^2 with 100 ohm in and 50 ohm out
ac lin 1 $&f0 $&f0
wrdata model_ac.dat v(out)
noise v(out) vsp lin 1 $&f0 $&f0
setplot noise1
wrdata model_noise.dat onoise_spectrum
echo "f0 = $&f0" > model_small.meta
echo "rload = $&rload" >> model_small.meta
echo "rsource = $&rsource" >> model_small.meta
echo "vsource = 1" >> model_small.meta
.endc
.end
