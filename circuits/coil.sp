* Lumped coil, Q of 8 at 1.386 GHz and at least 6.9 from 0.8 to 2.4 GHz.
* Series and parallel loss each carry half of 1/Q at the band centre.
.subckt coil a b l=1n
.param w0={2*3.14159265*1.386e9}
Lcoil a mid {l}
Rseries mid b {w0*l/16}
Rparallel a b {16*w0*l}
.ends coil
