* ------------------------------------------------------------------------------
* standby_leak.cir         leakage into vtune in standby
* ------------------------------------------------------------------------------

* The script puts the corner's header and netlist, the levels and the
* .param vlock line at the top.

* ==============================================================================
* Supplies and standby controls
* ==============================================================================

Vsupply      vdd      0 {vdd}
Vsupply_cmos vdd_cmos 0 {vdd_cmos}
Vground      vss      0 0

Xhigh_bias enable_bias vdd_cmos vss sg13g2_tiehi
Xhigh_up   up_b        vdd_cmos vss sg13g2_tiehi
Xhigh_dn   dn_b        vdd_cmos vss sg13g2_tiehi
Xlow_up    up          vdd_cmos vss sg13g2_tielo
Xlow_dn    dn          vdd_cmos vss sg13g2_tielo
Xlow_pump  enable_pump vdd_cmos vss sg13g2_tielo
Xlow_pre   preset      vdd_cmos vss sg13g2_tielo
Xlow_qvco  enable_qvco vdd_cmos vss sg13g2_tielo
Xlow_i0    icp0        vdd_cmos vss sg13g2_tielo
Xlow_i1    icp1        vdd_cmos vss sg13g2_tielo
Xhigh_i2   icp2        vdd_cmos vss sg13g2_tiehi
Xlow_b0    band0       vdd_cmos vss sg13g2_tielo
Xlow_b1    band1       vdd_cmos vss sg13g2_tielo
Xlow_b2    band2       vdd_cmos vss sg13g2_tielo
Xhigh_b3   band3       vdd_cmos vss sg13g2_tiehi
Xlow_b4    band4       vdd_cmos vss sg13g2_tielo

* ==============================================================================
* Tuning node held at the lock voltage, one probe for each block
* ==============================================================================

Vtune        vtune_source 0 {vlock}
Vprobe_pump  vtune_source pump_out 0
Vprobe_var   vtune_source varactor 0

Xbias  enable_bias bias_tail bias_var bias_cml bias_cp bias_buf vpreset vdd vdd_cmos vss bias
Xpump  up up_b dn dn_b pump_out enable_pump preset vpreset icp0 icp1 icp2 tune_low tune_high
+      bias_cp vdd vdd_cmos vss chargepump
Xqvco  tank_ip tank_in tank_qp tank_qn varactor band0 band1 band2 band3 band4 enable_qvco
+      bias_tail bias_var bias_buf vdd vdd_cmos vss qvco

XRcml  bias_cml vss vss rppd w=1u l=16u

.control
op
print i(vprobe_pump) i(vprobe_var)
.endc
