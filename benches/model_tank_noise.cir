* model_tank_noise.cir: noise current across the I tank at the balanced point
* ------------------------------------------------------------------------------
* model_tank_noise.cir     noise current across the I tank at the balanced point
* ------------------------------------------------------------------------------

.include corner.spice
.include case.spice
.include model_qvco.inc

* The operating point is the balanced point of both cores, the middle of the
* cycle where every core device conducts. The noise is referred to a current
* source across the I tank, so it is the tank's own noise current.
Iprobe   tank_in  tank_ip  dc 0 ac 1

.option sparse
.control
noise v(tank_ip,tank_in) iprobe lin 1 $&carrier $&carrier
setplot noise1
let density = inoise_spectrum
echo "tank_noise = $&density"
.endc

.end
