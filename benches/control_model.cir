control logic around the behavioural synthesizer

* ------------------------------------------------------------------------------
* control_model.cir        logic in d_cosim closing the model's loops
* ------------------------------------------------------------------------------

* The run folder holds the case's parameters (case.cir), the model
* (synth_model.cir) and the Verilator library (synth_ctrl_cosim.so).
.include case.cir
.include synth_model.cir

* ==============================================================================
* Reference, reset, standby and scenario
* ==============================================================================

.model level_in adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1e-12 fall_delay=1e-12)

* The reference has 1 ps edges, so the adc_bridge threshold lies between two
* breakpoints. A d_source reference lost divided edges in the band search
* counts of the logic (design failures).
Vref      ref_level     0 PULSE(0 1 2n 1p 1p 3.999n 8n)
Vreset    reset_level   0 PWL(0 1 100n 1 100.05n 0)
Vstandby  standby_level 0 PWL(0 0 {t_sleep} 0 {t_sleep + 50e-12} 1 {t_wake} 1 {t_wake + 50e-12} 0)
Vscenario scenario_level 0 {scenario}

Bscenario0 scenario0_level 0 V = floor(v(scenario_level) / 1) - 2 * floor(v(scenario_level) / 2)
Bscenario1 scenario1_level 0 V = floor(v(scenario_level) / 2) - 2 * floor(v(scenario_level) / 4)
Bscenario2 scenario2_level 0 V = floor(v(scenario_level) / 4) - 2 * floor(v(scenario_level) / 8)
Bscenario3 scenario3_level 0 V = floor(v(scenario_level) / 8) - 2 * floor(v(scenario_level) / 16)

Vzero     zero_level    0 0

Ainputs [ref_level reset_level standby_level scenario0_level scenario1_level
+        scenario2_level scenario3_level zero_level]
+       [ref reset standby scenario0 scenario1 scenario2 scenario3 zero] level_in

* ==============================================================================
* Control logic
* ==============================================================================

* The 100 ps output delay stands for the clock-to-output time of the logic.
.model logic d_cosim simulation="./synth_ctrl_cosim.so" delay=100e-12
Alogic [zero zero zero zero zero zero zero zero zero scenario3 scenario2 scenario1
+       scenario0 standby reset tune_high tune_low sequence early divided ref]
+      [band4 band3 band2 band1 band0 qvco_enable swap preset loop_enable
+       icp2 icp1 icp0 trim3 trim2 trim1 trim0 divider_enable p3 p2 p1 p0
+       code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 lock] logic

* ==============================================================================
* Synthesizer model
* ==============================================================================

Xsynth ref band0 band1 band2 band3 band4 qvco_enable swap preset loop_enable
+      icp0 icp1 icp2 trim0 trim1 trim2 trim3 divider_enable p0 p1 p2 p3
+      code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+      divided early sequence tune_low tune_high vtune freq synth_model
+      tune_a0={tune_a0} tune_ab={tune_ab} tune_a1={tune_a1} tune_abv=0 tune_a2=0
+      pin_cap={pin_cap}
+      t_start={t_start} start_shift=0 start_tau=100n sense_first={sense_first}
+      sense_alternate=0 div_latency={div_latency} div_delay={div_delay}
+      dtc_offset={dtc_offset} dtc_lsb={dtc_lsb} dtc_inl=0 dtc_inl_periods=1
+      icp_unit={icp_unit} pump_mismatch={pump_mismatch} leak={leak}
+      pfd_reset={pfd_reset} trim_step={trim_step} trim_fixed=7
+      arb_offset={arb_offset} c1={c1} c2={c2} r={r} vpreset=1.25 r_preset=2k
+      tune_low_v=0.6 tune_high_v=1.9 edge_step=0.5p

.ic v(vtune)=1.25 v(xsynth.mid)=1.25

* ==============================================================================
* Run
* ==============================================================================

.options method=trap reltol=1e-5
.tran 10p {t_stop} 0 1n

.meas tran freq_check avg v(freq) from={t_check} to={t_stop}
.meas tran vtune_end find v(vtune) at={t_stop - 1n}

.end
