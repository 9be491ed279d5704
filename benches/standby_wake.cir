standby and wake with the control logic around the behavioural synthesizer

* ------------------------------------------------------------------------------
* standby_wake.cir         lock, 100 us of standby and the wake
* ------------------------------------------------------------------------------

* The run folder holds the model (synth_model.cir), the parameters and times
* (params.cir), the reference edges (reference.txt) and the Verilator library
* (synth_ctrl_cosim.so).
.include synth_model.cir
.include params.cir

* ==============================================================================
* Reference, reset, standby, scenario and band
* ==============================================================================

* The reference is a digital source of exact edges. An analog source through
* an adc_bridge put four breakpoints in every period, whose restarts of the
* time step took most of the CPU time of the standby.
.model reference d_source(input_file="reference.txt")
Areference [ref] reference

.model level_in adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1e-12 fall_delay=1e-12)

Vreset    reset_level    0 PWL(0 1 100n 1 100.05n 0)
Vstandby  standby_level  0 PWL(0 0 {t_sleep} 0 {t_sleep + 50e-12} 1 {t_wake} 1 {t_wake + 50e-12} 0)
Vscenario scenario_level 0 {scenario}
Vband     band_level     0 {band_code}
Vrelease  release_level  0 {release_cycles}

Bscenario0 scenario0_level 0 V = floor(v(scenario_level) / 1) - 2 * floor(v(scenario_level) / 2)
Bscenario1 scenario1_level 0 V = floor(v(scenario_level) / 2) - 2 * floor(v(scenario_level) / 4)
Bscenario2 scenario2_level 0 V = floor(v(scenario_level) / 4) - 2 * floor(v(scenario_level) / 8)
Bscenario3 scenario3_level 0 V = floor(v(scenario_level) / 8) - 2 * floor(v(scenario_level) / 16)
Bband0     band0_level     0 V = floor(v(band_level) / 1) - 2 * floor(v(band_level) / 2)
Bband1     band1_level     0 V = floor(v(band_level) / 2) - 2 * floor(v(band_level) / 4)
Bband2     band2_level     0 V = floor(v(band_level) / 4) - 2 * floor(v(band_level) / 8)
Bband3     band3_level     0 V = floor(v(band_level) / 8) - 2 * floor(v(band_level) / 16)
Bband4     band4_level     0 V = floor(v(band_level) / 16) - 2 * floor(v(band_level) / 32)
Brelease0  release0_level  0 V = floor(v(release_level) / 1) - 2 * floor(v(release_level) / 2)
Brelease1  release1_level  0 V = floor(v(release_level) / 2) - 2 * floor(v(release_level) / 4)
Brelease2  release2_level  0 V = floor(v(release_level) / 4) - 2 * floor(v(release_level) / 8)
Brelease3  release3_level  0 V = floor(v(release_level) / 8) - 2 * floor(v(release_level) / 16)

Ainputs [reset_level standby_level scenario0_level scenario1_level
+        scenario2_level scenario3_level band0_level band1_level band2_level
+        band3_level band4_level release0_level release1_level release2_level
+        release3_level]
+       [reset standby scenario0 scenario1 scenario2 scenario3 loaded0 loaded1
+        loaded2 loaded3 loaded4 release0 release1 release2 release3] level_in

* ==============================================================================
* Control logic
* ==============================================================================

* The output delay stands for the clock-to-output time of the logic.
.model logic d_cosim simulation="./synth_ctrl_cosim.so" delay={logic_delay}
Alogic [release3 release2 release1 release0 loaded4 loaded3 loaded2 loaded1 loaded0
+       scenario3 scenario2 scenario1 scenario0 standby reset tune_high tune_low
+       sequence early fb ref]
+      [band4 band3 band2 band1 band0 qvco_enable swap preset loop_enable
+       icp2 icp1 icp0 trim3 trim2 trim1 trim0 divider_enable p3 p2 p1 p0
+       code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 lock] logic

* ==============================================================================
* Synthesizer model
* ==============================================================================

Xsynth ref band0 band1 band2 band3 band4 qvco_enable swap preset loop_enable
+      icp0 icp1 icp2 trim0 trim1 trim2 trim3 divider_enable p0 p1 p2 p3
+      code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+      fb early sequence tune_low tune_high vtune freq synth_model
+      tune_a0={tune_a0} tune_ab={tune_ab} tune_a1={tune_a1} tune_abv={tune_abv}
+      tune_a2={tune_a2} tune_share={tune_share} tune_tau={tune_tau} pin_cap={pin_cap}
+      t_start={t_start}
+      start_shift={start_shift} start_tau={start_tau} sense_first={sense_first}
+      sense_alternate={sense_alternate}
+      div_latency={div_latency} div_delay={div_delay} dtc_offset={dtc_offset}
+      dtc_lsb={dtc_lsb} dtc_inl={dtc_inl} dtc_inl_periods={dtc_inl_periods}
+      icp_unit={icp_unit} pump_mismatch={pump_mismatch} leak={leak}
+      pfd_reset={pfd_reset} trim_step={trim_step} trim_fixed={trim_fixed}
+      arb_offset={arb_offset} c1={c1} c2={c2} r={r} vpreset={vpreset}
+      r_preset={r_preset} tune_low_v={tune_low_v} tune_high_v={tune_high_v}
+      edge_step={edge_step}

.ic v(vtune)={vpreset} v(xsynth.mid)={vpreset}

* The count node must settle to far below a cycle, and its tolerance is
* relative to up to 31 cycles, so reltol is tightened.
* The transient is started in the control block, because a .tran line as well
* would run it twice in batch mode.
.options method=trap reltol=1e-6
.csparam stop_time={t_stop}
.meas tran vtune_sleep find v(vtune) at={t_sleep}
.meas tran vtune_wake find v(vtune) at={t_wake}

.control
tran 10p $&stop_time 0 1n
eprvcd ref fb early tune_low tune_high xsynth.up xsynth.dn qvco_enable divider_enable loop_enable lock swap sequence > wake.vcd
.endc

.end
