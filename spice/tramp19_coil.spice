* ============================================================================
* tramp19_coil.spice    Lumped coil with the series loss of Q 30
* ============================================================================
* The kit has no inductor model, so the coils are the only ideal elements of
* the amplifier. They lie outside the drawn core.

.subckt tramp19_coil a b l=5n q=30 f0=1.9e9
lcoil a    mid  {l}
rloss mid  b    {2*3.14159265*f0*l/q}
.ends tramp19_coil
