# PFD, charge pump and loop filter design notes

## 1. Design

The PFD is a pair of edge flip-flops with a reset path, held reset while enable is low. Each flip-flop is a precharged stage that clears in three steps and holds x and qb by charge between events. Lv leakage at the ss corner and 125 C is below 1 nA per um, which moves those nodes by millivolts in a reference period, so the flip-flop has no keepers. The flip-flop outputs drive the pump kicks directly, and up_b and dn_b are one inverter later. The reset path starts with a NAND of two stacks in opposite order, so up and dn load it alike and the pulse does not depend on which edge came last. Two long-channel stages stretch the reset pulse to about 0.6 ns, because the pump's sg13_hv latch needs that long to flip both ways.

The arbiter is a cross-coupled NAND mutual-exclusion element with a metastability filter. Its inputs come from the flip-flops, so it judges the same edges the pump sees, and the open signal holds both inputs asserted until the flip-flops have cleared and then releases them together. Two inverters isolate the hold latch from the filter, and two pull-ups overpower a weak latch that drives early. The ref input carries a binary trim bank, one switch and one gate load per bit, each a single fingered device. The fb input carries the same bank tied at code 7. The pump's own zero-charge point lies about one step late at every corner, so the start code 8 lands on it and the trim reach is centred there.

The charge pump has one cascoded source on each side. The up source's drain is steered by a pmos pair to out or to the dump node, and the down source's drain by an nmos pair, each on the side of the window where it has headroom to spare. A follower holds dump at out, so the drain nodes do not move when a half switches. Each half is driven by a latch to vdd, kicked by an hv nmos on each of its two inputs, and the lines to out follow the node that the kick pulls, so each pair of switches makes before it breaks.

The up sources mirror a reference that carries a fifth of the pump current: four fixed units and one, two and four units under icp, each unit one finger of the bias_cp input diode. A one-unit replica steered to its own node sets the down sources through its own loop, so up and down match wherever out lies in the window. The dump follower has a second stage, because any up and down mismatch flows into dump while both halves are steered there (failure 11 in Section 8). The preset switch is one pmos whose gate is pulled to vdd by a small current and to vss by preset, and the two window comparators compare out with taps of an rppd ladder fed from a fixed current.

The loop filter holds the values of the architecture's loop section (15.1 kohm, 28.2 pF, 1.9 pF) as one group each. It was not changed.

## 2. Ports and devices

The ports are those of the architecture's block table. The MOS instance counts below are from the netlists, with kit cells counted by their own devices.

| Block | MOS instances | Previous design |
|---|---|---|
| pfd | 78 | 160 |
| chargepump | 117 | 353 |

The closed-loop deck keeps the pump's bias node names, so its starting guess for vbp, vcp and vbn still applies, and with preset high the pump's operating point converges at tt, ss and ff with that guess alone (an operating point outside the benches, schematic).

## 3. Results

The chargepump bench holds out at each level of the window for the currents, sweeps it slowly for the flags and settles the filter from 0.5 V with preset. The bias input is an ideal 50 uA, so the flag thresholds follow the rppd corner, which the bias block's own current cancels in the loop. The figures below are from the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| mismatch_pct (worst over 0.5 to 2.0 V) | 0.12 | 1.45 | 0.01 |
| icp_ua (icp 4) | 487.9 | 471.3 | 498.1 |
| icp_min_ua / icp_max_ua | 244.1 / 670.5 | 235.9 / 646.9 | 249.1 / 684.8 |
| icp_step_ua | 60.9 | 58.7 | 62.2 |
| leakage_na (enable low) | 2.05 | 1.95 | 1.14 |
| tune_low_v / tune_high_v | 0.603 / 1.912 | 0.647 / 2.052 | 0.554 / 1.758 |
| preset_settle_ns | 2137 | 2194 | 1919 |
| power_mw | 3.68 | 3.08 | 4.03 |
| CPU time (one core) | 37 s | 32 s | 39 s |

With enable low and up held high the pump sources 0.2 nA at ss (an operating point outside the benches, schematic), so the pulse inputs cannot reach out while the pump is disabled.

The pfd bench drives the PFD through kit buffers into the pump at icp 4 with out held at 1.25 V. Its first run sweeps the fb-to-ref skew coarsely at trims 8, 0 and 15 (3 ps steps over ±18 ps at trim 8, 5 ps steps over the 35 ps on the side of zero where each end code's threshold lies) and reads the pump's zero-charge point from the net charge of each cycle at trim 8. Two runs repeat the charge sweep with a 2% scaled copy of one pump half beside the pump, built from kit devices on the pump's own bias and switch lines, so that its current reaches out exactly while that half is on. The last run sweeps finely around the thresholds of trims 0, 8 and 15 and of the code on the other side of the zero (0.75 ps at the ends, 0.25 ps at trim 8, 0.5 ps at its neighbour), and Section 5 gives the short runs that follow where needed. The figures below come from `signoff sim` runs of the pfd bench on the working tree on top of commit 1bac7b4, schematic, on a machine that other runs held at a load average of 5 to 8, which raises cpu_s.

| Figure | tt | ss | ff |
|---|---|---|---|
| arbiter_point_ps (trim 8) | 3.38 | 4.88 | 2.38 |
| pump_zero_ps | 3.34 | 5.42 | 2.16 |
| trim_low_ps / trim_high_ps | -17.12 / 20.62 | -21.38 / 26.38 | -13.62 / 16.38 |
| trim_span_ps | 37.75 | 47.75 | 30.00 |
| mismatch_up_pct / mismatch_dn_pct (applied) | 2.01 / 2.15 | 2.01 / 2.05 | 2.01 / 2.29 |
| pump_zero_up_ps / pump_zero_dn_ps | -8.40 / 14.67 | -8.69 / 18.63 | -6.09 / 12.35 |
| trim_margin_ps | 5.95 | 7.75 | 4.03 |
| trim_code | 8 | 8 | 8 |
| residual_offset_ps | 0.03 | -0.54 | 0.21 |
| trim_step_ps | 1.38 | 3.17 | 1.25 |
| cpu_s (one core) | 164.3 | 190.9 | 199.0 |

Near lock the up and dn pulses are about 630 ps wide and the reset pulse about 575 ps (tt, a short PFD and pump run outside the benches, schematic). With the previous blocks the pfd bench took 9.3 min and the chargepump bench 1.7 min at tt.

## 4. Trim reach and pump mismatch

With up 2% stronger than down, charge balance moves the lock point by the mismatch times the time both halves are on, which is 11 to 14 ps at the 0.6 ns reset pulse. The trim must reach that point at both signs. A trim step of about 1 ps gave a reach of -8.6 to +7.0 ps at tt, so it did not. The reset pulse cannot be shortened, because the sg13_hv latch does not switch cleanly for pulses shorter than about 0.6 ns at ss (pulse runs of the pump alone outside the benches), so the trim step was raised instead. Each trim unit now has about 2.5 ps at tt, 3.2 ps at ss and 2.0 ps at ff. The step and the shift both follow gate delay, so the ratio between them holds across the corners. With the fb bank at code 7 the reach is centred on the pump's own zero, and both mismatch signs land two or more codes inside the ends at every corner (Section 3). The price is resolution: the arbiter threshold lands within half a step of the zero, about 1.3 ps at tt, where 1 ps steps gave 0.5 ps.

The zero-charge point also moves with the output level, because the switch charge that reaches out depends on it. With the pump matched it lies at -3.5, +3.2 and +6.1 ps for out at 0.7, 1.25 and 1.8 V. At the window ends with the worse mismatch sign it lies at -16.2 ps (up 2% strong, 0.7 V) and +17.9 ps (down 2% strong, 1.8 V), inside the reach by 0.9 and 2.7 ps. These are tt figures from short PFD and pump runs outside the benches, on the schematic. The window ends were not run at ss and ff, so the reach there is still open.

## 5. Residual arbiter offset

In lock the loop holds fb where the pump's net charge is zero, and the trim loop steps trim until early is high in half the cycles. In a noiseless loop it then toggles between the two codes whose thresholds lie either side of that point, and it is taken to settle on the nearer one. The pfd bench reads the zero-charge point of the matched pump at trim 8 (pump_zero_ps). It picks the two codes whose thresholds, read off a line through the coarse thresholds of trims 0, 8 and 15, lie either side of that point, and sweeps both finely in its last run. The figures are defined below.

| Figure | Definition |
|---|---|
| trim_code | the code of the two whose threshold lies nearer the zero-charge point |
| residual_offset_ps | threshold of trim_code less the zero-charge point, in ps of fb lag; positive means early stays high up to a later fb edge than the pump's zero |
| trim_step_ps | threshold of the upper code less that of the lower, so the residual offset lies within half of it |

The steps of the binary bank differ, so the line can miss by a code. While no two neighbouring codes measured lie either side of the zero-charge point, a short run sweeps the code beside the measured threshold nearer it, on the zero's side. The bench fails if the zero-charge point lies beyond the thresholds of trims 0 and 15, or if the threshold falls from one code to the next. The loop model takes the residual offset and the step at the corner (review F9). Both are read with the matched pump at out 1.25 V. With the pump 2% off, the landing error is bounded by half the local step in the same way. The local step can be well under the average (1.38 ps between trims 7 and 8 at tt, against 2.52 ps over the trim span, Section 3).

The thresholds are read by sweeps in which the skew rises by one step a cycle and trim is held. The threshold then depends on the cycle before it (failure 16), which the trim loop in lock does not reproduce, so the residual offset carries that uncertainty as well as the scatter of the zero-charge point (Section 6).

## 6. Bench run time

The pfd and refspur benches were each run on one core at ss before and after the changes below, on the working tree on top of commit 1bac7b4 (schematic). The pfd runs are `signoff sim` runs. The refspur run before the change started its three preparation runs side by side through loop.prepare, so it was run through a wrapper that ran them one at a time; the run after it is a `signoff sim` run. Each bench prints its own CPU time (cpu_s). The machine carried other runs, with a load average near 0.2 for the pfd run before, near 2 for the refspur run before and between 4 and 8 for the runs after, and the CPU time of a run grows with the load.

| Bench | Before (cpu_s at ss) | After (cpu_s at ss) | Figures at ss, before and after |
|---|---|---|---|
| pfd | 230.1 s | 190.9 s | trim_margin_ps 7.60 and 7.75 ps |
| refspur | 266.4 s | 190.6 s | spur_dbc -71.27 and -71.17 dBc |

The pfd bench no longer sweeps the four codes around the two mismatched zero-charge points, which gave trim_code_up, trim_code_dn, trim_error_up_ps and trim_error_dn_ps and 48 of its 142 cycles. The trim_reach row does not use them, and the residual offset of Section 5 now gives the landing error with its step. Its coarse sweeps at trims 0 and 15 cover only the side of zero on which each end code's threshold lies, over the same 35 ps as before. The sweep at trim 8 was widened from ±15 to ±18 ps, two cycles more, because the zero-charge point of the planted fault of Section 7 lies near 17 ps at ss and the fit needs a sign change of the charge inside the sweep. The time step, the tolerances and the fine sweeps are unchanged. With the trim-8 sweep still at ±15 ps every remaining figure at ss was identical to the run before (152.5 s). Widening it to ±18 ps moved pump_zero_ps from 5.18 to 5.42 ps, pump_zero_up_ps from -7.92 to -8.69 ps, pump_zero_dn_ps from 18.78 to 18.63 ps and trim_margin_ps from 7.60 to 7.75 ps at ss, while the thresholds stayed the same. The net charge of a cycle depends on the cycles before it through the slow replica and dump loops, and in the fine run before the change it scattered by 0.13 to 0.80 fC rms about a straight line in skew, 0.3 to 1.5 ps at the pump's 0.5 fC/ps, so these moves lie within the scatter of the zero-charge points. Two faster schemes were tried and dropped. A 200 ps maximum step instead of 20 ps cut the CPU time to 147.5 s but moved trim_high_ps from 26.38 to 27.88 ps, trim_low_ps from -21.38 to -22.12 ps and arbiter_point_ps from 4.88 to 4.63 ps (bench copy at ss, schematic). A bisection of the thresholds, one cycle a code in each of four runs, took 141.6 s but moved arbiter_point_ps to 3.47 ps and trim_high_ps to 25.31 ps (failure 16).

The refspur bench no longer runs the divider. The behavioural divided edge lies where the cycle count crosses f(vtune) times the divider delay, and the first edge is placed by time, so the delay moves the edges only by Kv times the change of vtune times the delay, well under 0.1 ps near lock. The bench therefore takes 0.5 ns in place of the measured 571 ps at ss. Its in-lock run is 30 reference cycles instead of 40, still judged over the last ten. The spur read over ten cycles from the waveform of the 40-cycle run at ss (the run before the change) is given below, by the cycle at which the window ends. A shorter run gives the same waveform up to its end, because its maximum step is the same 200 ps.

| Window ends at cycle | 20 | 25 | 28 | 30 | 32 | 35 | 39 |
|---|---|---|---|---|---|---|---|
| spur_dbc | -69.37 | -70.87 | -71.25 | -71.42 | -71.48 | -71.28 | -71.27 |

From cycle 28 on the figure stays within 0.25 dB, while the loop still pulls in by some ps (lock_error_ps). A run of 60 cycles at ss with the measured divider delay of 571 ps in place of 0.5 ns (a copy of the bench, schematic) read the spur over the window ending at each cycle as well. Its window at cycle 30 read -71.44 dBc, at cycle 40 -71.45 dBc and at cycle 59 -71.42 dBc, and every window from cycle 27 to 59 lay between -71.25 and -71.57 dBc, so doubling the run moves the figure by less than that scatter. The bench's own 30-cycle run at ss read -71.17 dBc. The QVCO files of the working tree were being changed at the time, and the two runs fitted different tuning curves (Kv 57.18 and 57.03 MHz/V), so the 0.27 dB between them bounds the effect of the divider delay together with that change. The bench's figures at the three corners are given below (`signoff sim`, working tree on top of commit 1bac7b4, schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| kv_mhz_per_v | 69.78 | 57.18 | 67.03 |
| lock_error_ps | -19.99 | -18.77 | -8.97 |
| spur_dbc | -74.24 | -71.17 | -73.79 |
| cpu_s (one core) | 183.3 | 190.6 | 208.5 |

## 7. Planted fault

The fault pump_up_source_width in tests/faults/ changes the main up source of the pump from 450u to 442u wide, a slip of the kind a retyped width makes. The up current then falls to about 98.2% of five replica units while the down sources still follow the replica, so every zero-charge point moves to later fb edges. signoff applies it to a copy of the project and reruns the trim_reach row at every corner, which costs three pfd runs. The patched copy was run by hand in a copy of the working tree (pfd bench, `signoff sim`, schematic), and the row's figure is given below.

| Corner | pump_zero_ps | pump_zero_dn_ps | trim_high_ps | trim_margin_ps | Row |
|---|---|---|---|---|---|
| tt | 12.31 | 25.28 | 20.62 | -4.65 | missed |
| ss | 17.06 | 32.22 | 26.38 | -5.84 | missed |
| ff | 9.50 | 20.03 | 16.38 | -3.66 | missed |

The runs at tt and ff used the bench with the trim-8 sweep at ±15 ps and without the short runs of Section 5, and the run at ss the bench as it stands. Without those short runs the bench stopped at ss with no figure (failure 18). On the product the same three corners give margins of 5.95, 7.75 and 4.03 ps (Section 3).

## 8. Design failures

The following failures were met on the way, each with its cause and fix.

1. A PFD of kit flip-flops gave a 550 ps reset pulse, because the kit flip-flop takes 277 ps from reset to Q at the typical corner. The flip-flops were replaced with a custom edge flip-flop that clears in three stages.
2. The arbiter showed about 1.5 ps of hysteresis. The kit NAND latch took longer to resolve small skews than the time left before reset, so the previous decision was held. The element was rebuilt with twice the kit device widths and its inputs are released together by the open signal.
3. The hold latch loaded the filter outputs differently in its two states and moved the next decision. Inverters now isolate the latch from the filter.
4. One dump node shared by both halves and held by nothing ran to a rail whenever one half was held on, and the replica loop pushed vbn to the supply. The dump node now has its own follower and the replica drives its own node.
5. The cascoded reference for vbp had a stable state with no current, because its cascode bias came from vbp itself. The cascode gates now come from their own diodes, fed from bias_cp and from the fixed pmos bias.
6. Level shifters with a cross-coupled or mirror load were too slow for a short pulse. A latch kicked by both edges of the pulse keeps its width, but the sg13_hv gates need about 70 ps a stage, so the reset pulse is about 0.6 ns.
7. Switches between the source and the cascode left the cascode source node floating while off, and its charge put the pump zero at -67 ps. The switches moved after the cascodes and steer to the held dump node.
8. Transmission gates with complementary lines from one latch node were both off near the crossing, so the cascode node swung by 0.8 V. The halves now steer with one device type each, whose lines follow different latch nodes.
9. Transient timing at a 20 ps maximum step wandered by 2 ps from cycle to cycle, which broke the arbiter sweep. The benches run with trtol=1.
10. The first slim pump had enable in series with each set kick. The stack halved the kick current, and the latch did not flip for 0.6 ns pulses. Enable now holds reset low and forces the out line off in its driver.
11. A single-stage dump follower needs tens of mV of error to carry 2% of the pump current, and every switch edge carried that error into out. A 2% mismatch moved the zero by about 46 ps instead of 12 ps. The follower now has a pmos second stage with a 50 uA sink, and the Miller capacitor sets its crossover near 5 MHz.
12. A trim bank of gate capacitors with their channel on the bit lines put the arbiter point at -3.9 ps at trim 8, because the kit buffer on each bit line carried the channel charge. Each unit is now a switch and a load, so no signal current flows in the bit lines.
13. The icp legs had narrower fingers than the bias_cp diode, and the pump current was 17% low at ss and 15% high at ff against an ideal bias. Every unit is now one finger of the diode. Their drain switches were also widened, because at the cold corner they left the legs too little voltage.
14. At ss the up half left saturation at the top of the window and the mismatch reached 2.03%. The up source and cascode were widened by half, which brought it to 1.45%.
15. The fine sweep window was narrower than the error of the coarse estimate, so the threshold at trim 15 fell outside it. The coarse step at trims 0 and 15 is now 5 ps and the fine window spans 7.5 ps.
16. A bisection of the arbiter thresholds, with trim changed every cycle and one cycle a code in each of four runs, read arbiter_point_ps 1.4 ps and trim_high_ps 1.1 ps below the sweeps at ss. The decision depends on the cycle before it, either through the trim change half a period ahead or through the previous decision, and the two were not separated. The bench keeps the sweeps, in which trim is held for a settling cycle and the skew then rises one step a cycle.
17. A 200 ps maximum time step in the pfd bench moved the thresholds at trims 0 and 15 by 0.7 and 1.5 ps at ss against the 20 ps step, so the 20 ps step stays.
18. With the planted fault at ss the zero-charge point lay at 17.06 ps, and both codes picked from the line through the coarse thresholds lay on one side of it, so the bench stopped without a figure. The product at ff stopped the same way, with the zero-charge point at 2.16 ps. Short runs now add the code that closes the gap (Section 5).
