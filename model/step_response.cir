* ------------------------------------------------------------------------------
* step_response.cir        behavioural loop from a phase step
* ------------------------------------------------------------------------------

.include synth_model.cir
.include params.cir
.include controls.cir

* ==============================================================================
* Reference and scripted controls
* ==============================================================================

.model level_in adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1e-12 fall_delay=1e-12)

Vref ref_level 0 PULSE(0 1 {t_first_rise - 1e-12} 1p 1p 3.999n 8n)
Vhigh high_level 0 1
Vlow low_level 0 0
Vband_set band_level 0 {band_code}
Vrelease release_level 0 PWL(0 0 {t_release} 0 {t_release + 50e-12} 1)
Venable enable_level 0 PWL(0 0 {t_enable} 0 {t_enable + 50e-12} 1)
Vpreset preset_level 0 PWL(0 1 {t_enable} 1 {t_enable + 50e-12} 0)

* band bits from the code as levels
Bband0 band0_level 0 V = floor(v(band_level) / 1) - 2 * floor(v(band_level) / 2)
Bband1 band1_level 0 V = floor(v(band_level) / 2) - 2 * floor(v(band_level) / 4)
Bband2 band2_level 0 V = floor(v(band_level) / 4) - 2 * floor(v(band_level) / 8)
Bband3 band3_level 0 V = floor(v(band_level) / 8) - 2 * floor(v(band_level) / 16)
Bband4 band4_level 0 V = floor(v(band_level) / 16) - 2 * floor(v(band_level) / 32)

Acontrols [ref_level band0_level band1_level band2_level band3_level band4_level high_level
+          low_level preset_level enable_level low_level low_level high_level
+          low_level low_level low_level high_level release_level
+          p0_level p1_level p2_level p3_level
+          code0_level code1_level code2_level code3_level code4_level
+          code5_level code6_level code7_level code8_level code9_level]
+         [ref band0 band1 band2 band3 band4 qvco_enable swap preset loop_enable
+          icp0 icp1 icp2 trim0 trim1 trim2 trim3 divider_enable p0 p1 p2 p3
+          code0 code1 code2 code3 code4 code5 code6 code7 code8 code9] level_in

* ==============================================================================
* Synthesizer model
* ==============================================================================

Xsynth ref band0 band1 band2 band3 band4 qvco_enable swap preset loop_enable
+      icp0 icp1 icp2 trim0 trim1 trim2 trim3 divider_enable p0 p1 p2 p3
+      code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+      fb early sequence tune_low tune_high vtune freq synth_model
+      tune_a0={tune_a0} tune_ab={tune_ab} tune_a1={tune_a1} tune_abv={tune_abv}
+      tune_a2={tune_a2} tune_share={tune_share} tune_tau={tune_tau} pin_cap={pin_cap}
+      t_start={t_start} start_shift={start_shift}
+      start_tau={start_tau} sense_first={sense_first} sense_alternate={sense_alternate}
+      div_latency={div_latency} div_delay={div_delay} dtc_offset={dtc_offset}
+      dtc_lsb={dtc_lsb} dtc_inl={dtc_inl} dtc_inl_periods={dtc_inl_periods}
+      icp_unit={icp_unit} pump_mismatch={pump_mismatch} leak={leak}
+      pfd_reset={pfd_reset} trim_step={trim_step} trim_fixed={trim_fixed}
+      arb_offset={arb_offset} c1={c1} c2={c2} r={r} vpreset={vpreset}
+      r_preset={r_preset} tune_low_v={tune_low_v} tune_high_v={tune_high_v}
+      edge_step={edge_step}

.ic v(vtune)={vtune_start} v(xsynth.mid)={vtune_start}

* The count node must settle to far below a cycle, and its tolerance is
* relative to up to 31 cycles, so reltol is tightened.
.options method=trap reltol=1e-6
.tran 10p {t_stop} 0 1n

.control
run
eprvcd ref fb early > step.vcd
wrdata step.txt v(vtune) v(freq)
.endc

.end
