* ------------------------------------------------------------------------------
* behavioural_tuning.cir   oscillator frequency after a vtune step
* ------------------------------------------------------------------------------

.include synth_model.cir
.include params.cir

.model level_in adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1e-12 fall_delay=1e-12)

* band 8, loop disabled, vtune stepped from 1.1 V to 1.12 V at 20 ns
Vref ref_level 0 PULSE(0 1 1.999n 1p 1p 3.999n 8n)
Vhigh high_level 0 1
Vlow low_level 0 0
Vrelease release_level 0 PWL(0 0 10n 0 10.05n 1)
Vtune vtune 0 PWL(0 1.1 20n 1.1 20.01n 1.12)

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
+      tune_a2={tune_a2} tune_share={tune_share} tune_tau={tune_tau} pin_cap={pin_cap}
+      t_start={t_start}
+      div_latency={div_latency} edge_step={edge_step}

.options method=trap reltol=1e-6
.tran 10p 120n 0 0.2n

.control
run
wrdata tuning.txt v(freq)
wrdata pin.txt i(vtune)
.endc

.end
