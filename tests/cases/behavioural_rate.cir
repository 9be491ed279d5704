* ------------------------------------------------------------------------------
* behavioural_rate.cir     divided-edge rate at a held vtune
* ------------------------------------------------------------------------------

.include synth_model.cir
.include params.cir

.model level_in adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1e-12 fall_delay=1e-12)

* band 8, P 14, code 0, loop disabled, vtune held at 1.1 V
Vref ref_level 0 PULSE(0 1 1.999n 1p 1p 3.999n 8n)
Vhigh high_level 0 1
Vlow low_level 0 0
Vrelease release_level 0 PWL(0 0 10n 0 10.05n 1)
Vtune vtune 0 1.1

Acontrols [ref_level low_level low_level low_level high_level low_level high_level
+          low_level low_level low_level low_level low_level high_level
+          low_level low_level low_level high_level release_level
+          low_level high_level high_level high_level
+          low_level low_level low_level low_level low_level
+          low_level low_level low_level low_level low_level]
+         [ref band0 band1 band2 band3 band4 qvco_enable swap preset loop_enable
+          icp0 icp1 icp2 trim0 trim1 trim2 trim3 divider_enable p0 p1 p2 p3
+          code0 code1 code2 code3 code4 code5 code6 code7 code8 code9] level_in

Xsynth ref band0 band1 band2 band3 band4 qvco_enable swap preset loop_enable
+      icp0 icp1 icp2 trim0 trim1 trim2 trim3 divider_enable p0 p1 p2 p3
+      code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+      fb early sequence tune_low tune_high vtune freq synth_model
+      tune_a0={tune_a0} tune_ab={tune_ab} tune_a1={tune_a1} tune_abv={tune_abv}
+      tune_a2={tune_a2} t_start={t_start} div_latency={div_latency}
+      div_delay={div_delay} dtc_offset={dtc_offset} edge_step={edge_step}

.options method=trap reltol=1e-6
.tran 10p 1.5u 0 1n

.control
run
eprvcd fb > rate.vcd
.endc

.end
