* coil: the tank inductor as a lumped model (the kit has no inductor model, so
* every simulation gets it through [spice] include). It stays outside the drawn
* core. L = 1.2 nH differential; 1.02 Ohm in series and 407 Ohm across give
* Q of 9.8 at 2.25 GHz, 10.0 near 2.7 GHz and 9.85 at 3.2 GHz
* (Q = wL / (Rs + (wL)^2/Rp)... computed in nyatank/sizing.py's test). Both
* resistors are noisy, as the coil's loss is.
.subckt coil P N
L1 P mid 1.2n
R1 mid N 1.02
R2 P N 407
.ends coil
