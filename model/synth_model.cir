* ------------------------------------------------------------------------------
* synth_model.cir          behavioural synthesizer at the divided edge
* ------------------------------------------------------------------------------

* Needs build/model/qvco_phase.osdi loaded (pre_osdi or [spice] osdi).

.subckt synth_model ref band0 band1 band2 band3 band4 qvco_enable swap preset
+ loop_enable icp0 icp1 icp2 trim0 trim1 trim2 trim3 divider_enable p0 p1 p2 p3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ divided early sequence tune_low tune_high vtune freq
+ params: tune_a0=0.07 tune_ab=0 tune_a1=0 tune_abv=0 tune_a2=0
+ tune_share=1 tune_tau=1n pin_cap=0
+ t_start=100n start_shift=0 start_tau=100n sense_first=1 sense_alternate=0
+ div_latency=1n div_delay=400p dtc_offset=100p dtc_lsb=0.4p dtc_inl=0
+ dtc_inl_periods=1 icp_unit=62.5u pump_mismatch=0 leak=0 pfd_reset=600p
+ trim_step=2.5p trim_fixed=7 arb_offset=0 c1=49.1p c2=3.26p r=8.67k
+ vpreset=1.25 r_preset=2k tune_low_v=0.6 tune_high_v=1.9 edge_step=0.2p

* ==============================================================================
* Bridges and constants
* ==============================================================================

.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+                       t_rise=50e-12 t_fall=50e-12)
.model fast_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+                            t_rise=20e-12 t_fall=20e-12)
.model sense adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1e-12 fall_delay=1e-12)
.model pullup d_pullup(load=1e-15)
.model gate d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model either d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model differ d_xor(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+                 rise_delay=1e-12 fall_delay=1e-12 data_load=1e-15 clk_load=1e-15
+                 set_load=1e-15 reset_load=1e-15)
.model toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+                   rise_delay=1e-12 fall_delay=1e-12 t_load=1e-15 clk_load=1e-15
+                   set_load=1e-15 reset_load=1e-15)

Ahigh one pullup

Ain_levels [band0 band1 band2 band3 band4 qvco_enable preset icp0 icp1 icp2
+           code0 code1 code2 code3 code4 code5 code6 code7 code8 code9]
+          [b0 b1 b2 b3 b4 qvco_on preset_on i0 i1 i2
+           c0 c1 c2 c3 c4 c5 c6 c7 c8 c9] level

* ==============================================================================
* Oscillator
* ==============================================================================

.model qvco qvco_phase tune_a0={tune_a0} tune_ab={tune_ab} tune_a1={tune_a1}
+                      tune_abv={tune_abv} tune_a2={tune_a2} tune_share={tune_share}
+                      tune_tau={tune_tau} pin_cap={pin_cap} t_start={t_start}
+                      start_shift={start_shift} start_tau={start_tau} edge_step={edge_step}
Nqvco vtune b0 b1 b2 b3 b4 qvco_on run count threshold freq qvco

* ==============================================================================
* Divider and DTC
* ==============================================================================

* The count holds the oscillator cycles still to go, so a count ends where it
* crosses zero. The DTC and the divider's own delay move the threshold down by
* their delay times the frequency. The oscillator bounds the time step near
* the crossing. The bridge's 1 ps is taken off the threshold, and the flip-flop
* that makes divided adds 2 ps, which the fitted divider delay absorbs.
Bdtc dtc_code 0 V = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5)
+                 + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9)
Bthreshold threshold 0 V = -v(freq) * 1e9 * ({div_delay + dtc_offset - 1e-12}
+                          + {dtc_lsb} * v(dtc_code)
+                          + {dtc_inl} * sin(2 * pi * {dtc_inl_periods} * v(dtc_code) / 1024))
Bcompare reached_raw 0 V = 0.5 * (1 - tanh(1e4 * (v(count) - v(threshold))))
Areached [reached_raw] [reached] sense

* While the divider is disabled the count is held at 16 + P of the p inputs,
* so the first count runs from div_latency after the release. The hold lets
* go at the release itself, a nanosecond before the count starts, so it
* takes no charge from the first count.
.model release d_buffer(rise_delay={div_latency} fall_delay=1e-12 input_load=1e-15)
Arelease divider_enable running release
Arun [running divider_enable p0 p1 p2 p3] [run enabled pv0 pv1 pv2 pv3] level
Bclear count 0 I = 1e-2 * (v(count) - 16 - v(pv0) - 2*v(pv1) - 4*v(pv2) - 8*v(pv3))
+                 * (1 - v(enabled))
.model settle d_buffer(rise_delay=100e-12 fall_delay=1e-12 input_load=1e-15)
Arunning_ok running running_ok settle

* feedback edge, a 2 ns pulse
Afb_flop running_ok reached null fb_clear divided divided_b flop
.model fb_width d_buffer(rise_delay=2e-9 fall_delay=1e-12 input_load=1e-15)
Afb_width divided fb_clear fb_width

* Each feedback edge latches P and moves 16 + P cycles into the count through
* a bucket that idles at 30 V. A pulse fills the bucket and a conductance tops
* it up to exactly 30 + 16 + P. A second pulse empties it into the count and
* a conductance drains the rest until it is back at 30 V. The pulses alone
* are off by up to 0.06 cycles, because ngspice integrates the first step
* after each ramp corner by backward Euler, but the charge that leaves the
* bucket is the charge that the count gets, so the count gets exactly 16 + P.
* The 30 V idle level keeps the bucket's charge tolerance loose while it
* drains. Each window is the product of two 50 ps ramps 500 ps apart.
Ap0 p0 divided null null pl0 pl0_b flop
Ap1 p1 divided null null pl1 pl1_b flop
Ap2 p2 divided null null pl2 pl2_b flop
Ap3 p3 divided null null pl3 pl3_b flop
Apl [pl0 pl1 pl2 pl3] [q0 q1 q2 q3] level
Atake_flop one divided null take_clear take take_b flop
.model take_width d_buffer(rise_delay=2.5e-9 fall_delay=1e-12 input_load=1e-15)
Atake_width take take_clear take_width
.model take_start d_buffer(rise_delay=100e-12 fall_delay=100e-12 input_load=1e-15)
Atake_start take phase1 take_start
.model take_span d_buffer(rise_delay=500e-12 fall_delay=500e-12 input_load=1e-15)
Aphase2 phase1 phase2 take_span
Aphase3 phase2 phase3 take_span
Aphase4 phase3 phase4 take_span
Aphase5 phase4 phase5 take_span
Aphases [phase1 phase2 phase3 phase4 phase5] [on1 on2 on3 on4 on5] level

* fill 0.1 ns, top-up 0.6 ns, empty 1.6 ns and drain 2.1 ns after the edge
Bcycles cycles 0 V = 16 + v(q0) + 2*v(q1) + 4*v(q2) + 8*v(q3)
Cbucket bucket 0 1p
Bfill 0 bucket I = 1e-12 * v(cycles) * v(on1) * (1 - v(on2)) / 500e-12
+                + 0.04 * (30 + v(cycles) - v(bucket)) * v(on2) * (1 - v(on3))
+                - 1e-15 * (v(bucket) - 30)
Bempty bucket count I = 1e-12 * v(cycles) * v(on4) * (1 - v(on5)) / 500e-12
+                     + 0.04 * (v(bucket) - 30) * v(on5)

* ==============================================================================
* PFD and arbiter
* ==============================================================================

.model pfd_reset d_buffer(rise_delay={pfd_reset} fall_delay=1e-12 input_load=1e-15)
Aup_flop one ref null clear up up_b flop
Adn_flop one divided null clear dn dn_b flop
Aboth [up dn] both gate
Aboth_late both both_late pfd_reset
Aheld loop_enable held invert
Aclear [both_late held] clear either

* The arbiter judges the flip-flop outputs, up through the trim bank and dn
* through the same bank fixed at trim_fixed, so it sees the edges the pump
* sees. The residual offset is a delay on the dn side.
.model base d_buffer(rise_delay={100p + trim_step * trim_fixed + arb_offset}
+                    fall_delay=1e-12 input_load=1e-15)
.model step1 d_buffer(rise_delay={trim_step} fall_delay=1e-12 input_load=1e-15)
.model step2 d_buffer(rise_delay={2 * trim_step} fall_delay=1e-12 input_load=1e-15)
.model step4 d_buffer(rise_delay={4 * trim_step} fall_delay=1e-12 input_load=1e-15)
.model step8 d_buffer(rise_delay={8 * trim_step} fall_delay=1e-12 input_load=1e-15)
.model margin d_buffer(rise_delay=100e-12 fall_delay=1e-12 input_load=1e-15)

Aup_margin up up_t0 margin
Adelay1 up_t0 up_d1 step1
Atrim1 trim0 trim0_b invert
Apass1 [up_t0 trim0_b] up_p1 gate
Atake1 [up_d1 trim0] up_s1 gate
Amux1 [up_p1 up_s1] up_t1 either
Adelay2 up_t1 up_d2 step2
Atrim2 trim1 trim1_b invert
Apass2 [up_t1 trim1_b] up_p2 gate
Atake2 [up_d2 trim1] up_s2 gate
Amux2 [up_p2 up_s2] up_t2 either
Adelay4 up_t2 up_d4 step4
Atrim4 trim2 trim2_b invert
Apass4 [up_t2 trim2_b] up_p4 gate
Atake4 [up_d4 trim2] up_s4 gate
Amux4 [up_p4 up_s4] up_t4 either
Adelay8 up_t4 up_d8 step8
Atrim8 trim3 trim3_b invert
Apass8 [up_t4 trim3_b] up_p8 gate
Atake8 [up_d8 trim3] up_s8 gate
Amux8 [up_p8 up_s8] up_judged either

* the fb side passes the same four gate pairs so the gate delays cancel
Adn_base dn dn_t0 base
Adn_pass1 [dn_t0 one] dn_p1 gate
Adn_mux1 [dn_p1 dn_p1] dn_t1 either
Adn_pass2 [dn_t1 one] dn_p2 gate
Adn_mux2 [dn_p2 dn_p2] dn_t2 either
Adn_pass4 [dn_t2 one] dn_p4 gate
Adn_mux4 [dn_p4 dn_p4] dn_t4 either
Adn_pass8 [dn_t4 one] dn_p8 gate
Adn_mux8 [dn_p8 dn_p8] dn_judged either

Aarbiter dn_judged up_judged null null early early_b flop

* ==============================================================================
* Charge pump, filter and window comparators
* ==============================================================================

* Copies of up and dn delayed by the 20 ps ramp put a time point on each
* ramp's end, so the pump charge is integrated exactly.
.model pump_ramp_end d_buffer(rise_delay=20e-12 fall_delay=20e-12 input_load=1e-15)
Aup_end up up_end pump_ramp_end
Adn_end dn dn_end pump_ramp_end
Apump [up dn up_end dn_end] [up_on dn_on up_done dn_done] fast_level
Bpump 0 vtune I = {icp_unit} * (4 + v(i0) + 2*v(i1) + 4*v(i2))
+               * ((1 + {pump_mismatch / 2}) * v(up_on) - (1 - {pump_mismatch / 2}) * v(dn_on))
Bleak vtune 0 I = {leak}
Bpreset vtune 0 I = v(preset_on) * (v(vtune) - {vpreset}) / {r_preset}

C2 vtune 0 {c2}
R1 vtune mid {r}
C1 mid 0 {c1}

Blow low_level 0 V = 0.5 * (1 + tanh(1e3 * ({tune_low_v} - v(vtune))))
Bhigh high_level 0 V = 0.5 * (1 + tanh(1e3 * (v(vtune) - {tune_high_v})))
Awindow [low_level high_level] [tune_low tune_high] sense

* ==============================================================================
* Sense after each start
* ==============================================================================

* The sense flips after each stop when sense_alternate is set. The buffer
* samples the swapped Q, so sequence follows swap.
Vsense_first first_level 0 {sense_first}
Vsense_alternate alternate_level 0 {sense_alternate}
Asense_levels [first_level alternate_level] [first alternate] sense
Astopped qvco_enable stopped invert
Astarts alternate stopped null null flipped flipped_b toggle
Asense [first flipped] sense_drawn differ
Aswapped [sense_drawn swap] sense_read differ
.model start d_buffer(rise_delay={t_start} fall_delay=1e-12 input_load=1e-15)
Astarted qvco_enable started start
Asequence [sense_read started] sequence gate

.ends synth_model
