* model_filter.cir: loop filter admittance at the corner
* ------------------------------------------------------------------------------
* model_filter.cir         loop filter admittance at the corner
* ------------------------------------------------------------------------------

.include corner.spice

* 1 V of AC across the filter; the 1 Tohm path only sets its DC level
Vdrive   drive    0        dc 1.25 ac 1
Vsense   drive    vtune    0
Rlevel   vtune    0        1e12
Xfilter  vtune    0        loop_filter

.control
ac dec 20 10k 100meg
let yr = real(i(vsense))
let yi = imag(i(vsense))
wrdata filter.txt yr yi
.endc

.end
