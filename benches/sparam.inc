* ============================================================================
* sparam.inc    Three-port S-parameter body of the sparam benches
* ============================================================================
* Body of the sparam decks, which include the blocks, the reference and the
* conditions first.
.include ../spice/tramp19.spice

.param vdd=3.3

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n  tramp19

* Supplies and reference through a pfet mirror
vcore  vdd    0  {vdd}
vpa    vddpa  0  {vdd}
xref   vdd    pref  irefm  bench_reference
iref   pref   0     50u
vrefp  irefm  iref  0

* Ports: 1 inp, 2 inn, 3 out, each single-ended 50 ohm. The mixed-mode
* two-port with a 100 ohm differential input is formed in the post.
vp1  inp  0  dc 0 ac 1 portnum 1 z0 {rsource}
vp2  inn  0  dc 0 ac 1 portnum 2 z0 {rsource}
vp3  out  0  dc 0 ac 1 portnum 3 z0 {rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 50 MHz steps, so 1.9 GHz is a grid point
sp lin 199 0.1e9 10e9
wrdata sparam.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
echo "f0 = $&f0" > sparam.meta
echo "fmin = 0.1e9" >> sparam.meta
echo "fmax = 10e9" >> sparam.meta
echo "rsource = $&rsource" >> sparam.meta
echo "rload = $&rload" >> sparam.meta
.endc
