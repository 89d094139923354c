* ============================================================================
* tramp19_coil_ct.spice    Centre-tapped coupled coil with Q 30 loss
* ============================================================================
* Two halves of inductance l each, coupled by k. The differential mode sees
* 2 l (1 + k) from a to b, and each side sees only l (1 - k) of common mode
* to ct, which keeps the common-mode impedance at the drains low. q is the
* differential mode's, so each half carries the loss of l (1 + k).

.subckt tramp19_coil_ct a b ct l=2n k=0.85 q=30 f0=1.9e9
la    a     mida  {l}
ra    mida  ct    {2*3.14159265*f0*l*(1+k)/q}
lb    ct    midb  {l}
rb    midb  b     {2*3.14159265*f0*l*(1+k)/q}
kab   la    lb    {k}
.ends tramp19_coil_ct
