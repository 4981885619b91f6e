* Lumped coil with Q 10 at 2.44 GHz

* The kit has no inductor, so the coil is an ideal L with its series loss
* set for Q 10 at 2.44 GHz. Loss is frequency independent.
.subckt coil a b l=1n
lcoil a mid {l}
rcoil mid b {2*3.14159265*2.44e9*l/10}
.ends coil
