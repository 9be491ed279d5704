* ------------------------------------------------------------------------------
* synth.spice              LO synthesizer top level
* ------------------------------------------------------------------------------

.subckt synth ref lo_ip lo_in lo_qp lo_qn vtune div fb early tune_low tune_high sequence
+ band0 band1 band2 band3 band4 p0 p1 p2 p3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim0 trim1 trim2 trim3 icp0 icp1 icp2 swap preset
+ enable_bias enable_qvco enable_div enable_pfd enable_pump enable_dtc enable_buf
+ vdd vdd_cmos vss

* ==============================================================================
* Bias
* ==============================================================================

Xbias    enable_bias bias_tail bias_var bias_cml bias_cp bias_buf vpreset vdd vdd_cmos vss bias

* ==============================================================================
* Oscillator and buffers
* ==============================================================================

Xqvco    tank_ip tank_in tank_qp tank_qn vtune band0 band1 band2 band3 band4 enable_qvco
+        bias_tail bias_var bias_buf vdd vdd_cmos vss qvco
Xbuffer  tank_ip tank_in tank_qp tank_qn swap lo_ip lo_in lo_qp lo_qn sequence enable_buf
+        vdd_cmos vss iq_buffer

* ==============================================================================
* Feedback path
* ==============================================================================

Xdivider tank_ip tank_in p0 p1 p2 p3 div enable_div bias_cml vdd vdd_cmos vss divider
Xdtc     div fb code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 enable_dtc
+        vdd_cmos vss dtc
Xpfd     ref fb enable_pfd trim0 trim1 trim2 trim3 up up_b dn dn_b early vdd_cmos vss pfd
Xpump    up up_b dn dn_b vtune enable_pump preset vpreset icp0 icp1 icp2 tune_low tune_high
+        bias_cp vdd vdd_cmos vss chargepump
Xfilter  vtune vss loop_filter

* ==============================================================================
* Wire loads between blocks
* ==============================================================================

* tank to divider and buffers, 150 um of paired lines a side
Xw_tip   tank_ip vss cparasitic c=15f
Xw_tin   tank_in vss cparasitic c=15f
Xw_tqp   tank_qp vss cparasitic c=15f
Xw_tqn   tank_qn vss cparasitic c=15f
* feedback edges, about 100 um each
Xw_div   div     vss cparasitic c=10f
Xw_fb    fb      vss cparasitic c=10f
* pump to filter and oscillator, about 200 um
Xw_tune  vtune   vss cparasitic c=20f
* bias lines, about 300 um each
Xw_tail  bias_tail vss cparasitic c=30f
Xw_var   bias_var  vss cparasitic c=30f
Xw_cml   bias_cml  vss cparasitic c=30f
Xw_cp    bias_cp   vss cparasitic c=30f
Xw_buf   bias_buf  vss cparasitic c=30f
Xw_pre   vpreset   vss cparasitic c=30f

.ends synth
