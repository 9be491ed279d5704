* ------------------------------------------------------------------------------
* qvco.spice               quadrature oscillator with coils and dummy load
* ------------------------------------------------------------------------------

.subckt qvco tank_ip tank_in tank_qp tank_qn vtune band0 band1 band2 band3 band4 enable
+ bias_tail bias_var bias_buf vdd vdd_cmos vss

Xcore  tank_ip tank_in tank_qp tank_qn vtune band0 band1 band2 band3 band4 enable
+      bias_tail bias_var vdd vdd_cmos vss qvco_core
Xcoili tank_ip tank_in vdd coil
Xcoilq tank_qp tank_qn vdd coil

* The Q tank carries a copy of the divider's first cell so both tanks see the
* same load. It divides by two and its outputs go nowhere.
Xdummy tank_qp tank_qn tie_p tie_mod dummy_out dummy_mod enable bias_buf vdd vdd_cmos vss cml_div23
Xtiep  tie_p vdd_cmos vss sg13g2_tielo
Xtiem  tie_mod vdd_cmos vss sg13g2_tielo

* wiring
Xw1 dummy_out vss cparasitic c=10f               ; stub matching the divider's next cell input
Xw2 dummy_mod vss cparasitic c=5f
Xw3 tank_qp vss   cparasitic c=10f               ; about 100 um to the dummy
Xw4 tank_qn vss   cparasitic c=10f
Xw5 tank_ip vss   cparasitic c=10f               ; the same length kept on the I side
Xw6 tank_in vss   cparasitic c=10f
.ends qvco
