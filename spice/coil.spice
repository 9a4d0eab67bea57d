* =============================================================================
* coil.spice               Differential 1.5 nH tank coil, pi model
* =============================================================================

.subckt coil p n ct vss

* series branch, half coil each side
* 0.75 nH per half gives 1.5 nH between p and n
* 1.45 ohm per half sets Q 10 at 3.2 GHz together with the substrate loss
* tc1 is the kit's aluminium figure (Rparasitic), so Q falls near 7.5 at 125 C
lp     p    mp    0.75n
rp     mp   ct    1.45  tc1=3.53e-3
ln     n    mn    0.75n
rn     mn   ct    1.45  tc1=3.53e-3

* oxide and substrate, p side
* 40 fF of winding to substrate, 300 ohm of substrate spreading, 10 fF substrate to ground
coxp   p    subp  40f
rsubp  subp vss   300
csubp  subp vss   10f

* oxide and substrate, n side
coxn   n    subn  40f
rsubn  subn vss   300
csubn  subn vss   10f

.ends coil
