* tuning_step.cir: QVCO frequency after a small step of vtune
* ------------------------------------------------------------------------------
* tuning_step.cir          QVCO frequency after a small step of vtune
* ------------------------------------------------------------------------------

.include corner.spice
.include case.spice
.include model_qvco.inc

* start kicks, core I then core Q a quarter period later
XMki     tank_ip  kick_i   0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkq     tank_qp  kick_q   0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vki      kick_i   0        pwl(0 0 50p 0 60p {vdd} 90p {vdd} 100p 0)
Vkq      kick_q   0        pwl(0 0 {50p+quarter} 0 {60p+quarter} {vdd} {90p+quarter} {vdd} {100p+quarter} 0)

* The stepped run and a run without the step share every time point up to
* the step, so their phase difference holds the step response alone and not
* the drift of the bias nodes after the start.
.option method=trap
.control
save v(tank_ip) v(tank_in) v(vtune) i(vtune)
tran 5p $&stop 0 5p
wrdata stepped.txt v(tank_ip,tank_in) v(vtune) i(vtune)
alterparam tune_step=0
reset
save v(tank_ip) v(tank_in) v(vtune) i(vtune)
tran 5p $&stop 0 5p
wrdata still.txt v(tank_ip,tank_in) v(vtune) i(vtune)
.endc

.end
