* model_kicks.cir: QVCO phase after small charge kicks on the I tank
* ------------------------------------------------------------------------------
* model_kicks.cir          QVCO phase after small charge kicks on the I tank
* ------------------------------------------------------------------------------

.include corner.spice
.include case.spice
.include model_qvco.inc

* start kicks, core I then core Q a quarter period later
XMki     tank_ip  kick_i   0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkq     tank_qp  kick_q   0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vki      kick_i   0        pwl(0 0 50p 0 60p {vdd} 90p {vdd} 100p 0)
Vkq      kick_q   0        pwl(0 0 {50p+quarter} 0 {60p+quarter} {vdd} {90p+quarter} {vdd} {100p+quarter} 0)

* Charge kicks across the I tank, each a 10 ps triangle. The spacing is a
* whole number of cycles plus a share of one, so the kicks walk over the cycle.
Ikick    tank_in  tank_ip  pulse(0 {kick} {first} 5p 5p 0 {spacing})

.option method=trap
.control
tran 5p $&stop 0 5p
wrdata kicks.txt v(tank_ip,tank_in)
.endc

.end
