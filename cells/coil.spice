* ---------------------------------------------------------------------------
* coil.spice: lumped coil, Q of 15 at 30 GHz
* ---------------------------------------------------------------------------
* The series resistance holds Q = 15 at 30 GHz, so it is 2 pi (30 GHz) l / 15.
* Coils sit outside the drawn core; Magic extracts no inductance.

.subckt coil a b l=100p
lcoil a mid {l}
rloss mid b {6.2832e10*l/15}
.ends coil
