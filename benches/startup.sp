* startup: tramp19 bias lines after a 10 us supply ramp and 5 us hold
* ============================================================================
* startup.sp    Supply and reference ramp against the final operating point
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc
.include ../spice/tramp19.spice

.param vdd=3.3

* Amplifier
xdut  vdd  vddpa  0  inp  inn  iref  out vccd  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n  tramp19

* Supplies and reference: the DC values serve the operating point, the
* ramps the transient
vcore  vdd    0     dc {vdd} pwl(0 0 10u {vdd})
vpa    vddpa  0     dc {vdd} pwl(0 0 10u {vdd})
xref   vdd    pref  irefm  bench_reference
iref   pref   0     dc 50u   pwl(0 0 10u 50u)
vrefp  irefm  iref  0

* Quiet 100 ohm source and 50 ohm load
rsp    inp  0  {rsource}
rsn    inn  0  {rsource}
rload  out  0  {rload}

.control
set num_threads=1

* Reference: operating point with the sources at their final values
op
let ref_vgo = v(xdut.vgo)
let ref_vgd = v(xdut.vgd)
let ref_vtb = v(xdut.vtb)
let ref_vcg = v(xdut.vcg)
print ref_vgo ref_vgd ref_vtb ref_vcg

* Ramp from zero over 10 us, hold 5 us
save v(xdut.vgo) v(xdut.vgd) v(xdut.vtb) v(xdut.vcg)
tran 10n 15u
meas tran end_vgo avg v(xdut.vgo) from=14.9u to=15u
meas tran end_vgd avg v(xdut.vgd) from=14.9u to=15u
meas tran end_vtb avg v(xdut.vtb) from=14.9u to=15u
meas tran end_vcg avg v(xdut.vcg) from=14.9u to=15u
let error_vgo = 100*abs(end_vgo/op1.ref_vgo - 1)
let error_vgd = 100*abs(end_vgd/op1.ref_vgd - 1)
let error_vtb = 100*abs(end_vtb/op1.ref_vtb - 1)
let error_vcg = 100*abs(end_vcg/op1.ref_vcg - 1)
let bias_error_pct = max(max(error_vgo, error_vgd), max(error_vtb, error_vcg))
print error_vgo error_vgd error_vtb error_vcg bias_error_pct
echo "rsource = $&rsource" > startup.meta
echo "rload = $&rload" >> startup.meta
.endc
.end
