* ------------------------------------------------------------------------------
* coil.spice               centre-tapped tank coil, pi model
* ------------------------------------------------------------------------------

* The PDK has no inductor model, so the coil is a pi model of two coupled halves
* of 0.467 nH (1.4 nH across), 1.66 ohm each for Q = 10 at 3.775 GHz, and 25 fF
* from each end to the substrate (node 0).
.subckt coil plus minus tap
L1 plus half_p 0.4667n
R1 half_p tap  1.660
L2 tap half_n  0.4667n
R2 half_n minus 1.660
K1 L1 L2       0.5
C1 plus 0      25f
C2 minus 0     25f
.ends coil
