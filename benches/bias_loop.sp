* bias_loop: tramp19 replica gate-bias loop gain, broken at the follower gate
* ============================================================================
* bias_loop.sp    Loop gain of the output replica bias loop
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc
.include ../spice/tramp19.spice

.param vdd=3.3

* Amplifier, whose gate lines load vgo
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n  tramp19

* Supplies and reference through a pfet mirror
vcore  vdd    0  {vdd}
vpa    vddpa  0  {vdd}
xref   vdd    pref  irefm  bench_reference
iref   pref   0     50u
vrefp  irefm  iref  0

* Quiet 100 ohm source and 50 ohm load
rsp    inp  0  {rsource}
rsn    inn  0  {rsource}
rload  out  0  {rload}

.control
set num_threads=1

* Voltage injection through the probe vloop (ls to fg) of the gate bias.
* The follower gate fg is the high-impedance side, so T = -v(ls)/v(fg).
alter @v.xdut.xgb.vloop[acmag] = 1
ac dec 20 1e3 10e9
let loop_gain = -v(xdut.xgb.ls)/v(xdut.xgb.fg)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac dc_gain_db find gain_db at=1e3
meas ac dc_phase_deg find phase_deg at=1e3
meas ac unity_hz when gain_db=0 fall=1
meas ac unity_last_hz when gain_db=0 cross=last

* Crossing check
* The margin is read only where the gain starts above 0 dB with the phase of
* negative feedback and crosses 0 dB exactly once. Otherwise the phase is
* sought outside the sweep, and that failed measure voids the run.
let unity_read_hz = unity_hz
if dc_gain_db <= 0 | abs(dc_phase_deg) >= 90 | abs(unity_last_hz/unity_hz - 1) > 1e-9
  let unity_read_hz = 1e15
end
meas ac phase_at_unity find phase_deg at=$&unity_read_hz
let phase_margin_deg = 180 + phase_at_unity
print dc_gain_db unity_hz phase_margin_deg
echo "rsource = $&rsource" > bias_loop.meta
echo "rload = $&rload" >> bias_loop.meta
.endc
.end
