# PFD, charge pump and loop filter design notes

## 1. Design

The PFD is a pair of edge flip-flops with a reset path, held reset while enable is low. Each flip-flop is a precharged stage that clears in three steps and holds x by charge between events. Lv leakage at the ss corner and 125 C is below 1 nA per um, which moves that node by millivolts in a reference period. qb has a weak keeper (0.3/1.0 um pmos gated by q), because qb shares its charge with the stack node once x precharges, and how much it keeps depends on whether clk fell inside reset (failure 25). The flip-flop outputs drive the pump kicks directly, and up_b and dn_b are one inverter later. The reset path starts with a NAND of two stacks in opposite order, so up and dn load it alike and the pulse does not depend on which edge came last. Two long-channel stages stretch the reset pulse to about 0.6 ns, because the pump's sg13_hv latch needs that long to flip both ways.

The arbiter is a cross-coupled NAND mutual-exclusion element with a metastability filter. Its inputs come from the flip-flops, so it judges the same edges the pump sees, and the open signal holds both inputs asserted until the flip-flops have cleared and then releases them together. Two inverters isolate the hold latch from the filter, and two pull-ups overpower a weak latch that drives early. The ref input carries a binary trim bank, one switch and one gate load per bit, each a single fingered device. The fb input carries the same 15 units with 8.5 of them on, through one eight-unit and one half-unit switch. The half unit centres the trim reach on the spread of the pump's zero-charge points over both window ends and the three corners with 2% mismatch either way (Section 4). The NAND that drives each side reaches its bank and the arbiter input through a 3 kohm rppd resistor, which sets most of the step, so a unit is about 2.8 ps at tt, 3.0 ps at ss and 2.6 ps at ff.

The charge pump has one cascoded source on each side. The up source's drain is steered by a pmos pair to out or to the dump node, and the down source's drain by an nmos pair, each on the side of the window where it has headroom to spare. A follower holds dump at out, so the drain nodes do not move when a half switches. Each half is driven by a latch to vdd, kicked by an hv nmos on each of its two inputs, and the lines to out follow the node that the kick pulls, so each pair of switches makes before it breaks. The nmos switches are sized for icp 4, the one code of the logic's table, and their lines turn off through a wide last stage, because a slow turn-off left part of the switch's channel charge on out at the bottom of the window (failure 19 in Section 8).

The up sources mirror a reference that carries a fifth of the pump current: four fixed units and one, two and four units under icp, each unit one finger of the bias_cp input diode. A one-unit replica steered to its own node sets the down sources through its own loop, so up and down match wherever out lies in the window. The dump follower has a second stage, because any up and down mismatch flows into dump while both halves are steered there (failure 11 in Section 8). The preset switch is one pmos whose gate is pulled to vdd by a small current and to vss by preset, and the two window comparators compare out with taps of an rppd ladder fed from a fixed current.

The loop filter holds the values of the architecture's loop section (15.1 kohm, 28.2 pF, 1.9 pF) as one group each. It was not changed.

## 2. Ports and devices

The ports are those of the architecture's block table. The MOS instance counts below are from the netlists, with kit cells counted by their own devices.

| Block | MOS instances | Previous design |
|---|---|---|
| pfd | 82 | 160 |
| chargepump | 117 | 353 |

The closed-loop deck keeps the pump's bias node names, so its starting guess for vbp, vcp and vbn still applies, and with preset high the pump's operating point converges at tt, ss and ff with that guess alone (an operating point outside the benches, schematic).

## 3. Results

The chargepump bench holds out at each level of the window for the currents, sweeps it slowly for the flags and settles the filter from 0.5 V with preset. The bias input is an ideal 50 uA, so the flag thresholds follow the rppd corner, which the bias block's own current cancels in the loop. The figures below come from `signoff sim` runs of the chargepump bench (run folders build/runs/cp_tt, cp_ss and cp_ff, one core) on the working tree of commit 5dae084, schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| mismatch_pct (worst over 0.5 to 2.0 V) | 0.44 | 1.98 | 0.12 |
| mismatch at 0.6 V and 1.9 V (%) | 0.18, 0.05 | 0.96, 0.38 | 0.06, 0.07 |
| icp_ua (icp 4) | 487.8 | 471.0 | 498.0 |
| icp_min_ua / icp_max_ua | 244.1 / 670.5 | 235.9 / 646.9 | 249.1 / 684.8 |
| icp_step_ua | 60.9 | 58.7 | 62.2 |
| leakage_na (enable low) | 2.05 | 1.95 | 1.14 |
| tune_low_v / tune_high_v | 0.603 / 1.912 | 0.647 / 2.052 | 0.554 / 1.758 |
| preset_settle_ns | 2711 | 2671 | 2611 |
| power_mw | 3.75 | 3.12 | 4.11 |
| cpu_s (one core) | 28.2 | 26.6 | 29.5 |

The worst mismatch at ss lies at 0.5 V, the bottom of the pump's range and below the window, where the narrower down switches of Section 4 leave the down half less headroom. The same bench with the previous pump netlist (22 um down switches, 6 um last driver stage) on the same tree read 1.45% at ss, at 2.0 V, with 0.01% at 0.5 V, and the same preset_settle_ns of 2711 at tt and 2671 at ss, 0.07 mW less power at tt and otherwise the same figures. The mismatch at each level was read from the bench's own plateau files.

With enable low and up held high the pump sources 0.2 nA at ss (an operating point outside the benches, schematic), so the pulse inputs cannot reach out while the pump is disabled.

The pfd bench drives the PFD through kit buffers into the pump at icp 4, the one code of the logic's table for every band, with out held at a fixed level through 20 ohm. Its first run sweeps the fb-to-ref skew coarsely at trims 0 and 15 (5 ps steps over the 40 and 35 ps on the side of zero where each end code's threshold lies), with out at 1.25 V, because the arbiter does not see the pump's level. The second run sweeps both codes finely, 0.75 ps steps over 3.75 ps either side of each coarse threshold. Four runs then read the pump's zero-charge point from the net charge of each cycle at trim 8, with a 2% scaled copy of one pump half beside the pump and out held at 0.6 V or 1.9 V, the two ends of the window that the window rule allows. The copy is built from kit devices on the pump's own bias and switch lines, so that its current reaches out exactly while that half is on. Each of these runs sweeps five skews 6 ps apart about a zero expected from the tt runs, and a sweep whose charge does not change sign is followed by one a sweep span further on (Section 6). Two operating points give the copy's current against its pump half at each end. The figures are defined below.

| Figure | Definition |
|---|---|
| trim_low_ps, trim_high_ps | fb lag at which early is high in half the cycles, at trims 0 and 15 |
| pump_zero_SIGN_END_ps | zero-charge point with the up or dn half 2% strong and out at the low (0.6 V) or high (1.9 V) end, in ps of fb lag |
| mismatch_SIGN_END_pct | current of the copy against its half at that end |
| trim_margin_low_ps | earliest of the four zero-charge points less trim_low_ps |
| trim_margin_high_ps | trim_high_ps less the latest of the four |
| trim_margin_ps | the smaller of the two, held by the row trim_reach |

The figures below come from `signoff sim` runs of the pfd bench at each corner (one core, one run at a time, load average 5 to 6 from other runs) on the working tree on top of commit 719458a with the PFD netlist of Section 4, schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim_low_ps / trim_high_ps | -22.12 / 19.38 | -24.38 / 20.62 | -21.38 / 17.88 |
| trim_span_ps | 41.50 | 45.00 | 39.25 |
| pump_zero_up_low_ps / pump_zero_dn_low_ps | -17.80 / 6.60 | -21.56 / 7.05 | -17.00 / 2.52 |
| pump_zero_up_high_ps / pump_zero_dn_high_ps | -6.36 / 16.67 | -15.98 / 11.10 | -3.86 / 13.86 |
| mismatch_up_pct / mismatch_dn_pct at 0.6 V | 2.01 / 2.13 | 2.01 / 2.04 | 2.01 / 2.28 |
| mismatch_up_pct / mismatch_dn_pct at 1.9 V | 2.01 / 2.15 | 2.01 / 2.05 | 2.01 / 2.29 |
| trim_margin_low_ps / trim_margin_high_ps | 4.33 / 2.71 | 2.82 / 9.53 | 4.37 / 4.02 |
| trim_margin_ps | 2.71 | 2.82 | 4.02 |
| cpu_s (one core) | 148.4 | 118.2 | 131.8 |

With the keeper on qb (failure 25) and the DTC's new output stage the pfd bench read trim_margin_ps 2.798, 3.288 and 4.088 at tt, ss and ff, trim_low_ps -22.88, -24.88 and -21.38 and trim_high_ps 19.38, 21.38 and 17.88, with every zero-charge point within 0.5 ps of the table above (`signoff sim`, working tree on top of commit 1331336, schematic, 119, 110 and 130 CPU-s).

Near lock the up and dn pulses are about 630 ps wide and the reset pulse about 575 ps (tt, a short PFD and pump run outside the benches, schematic, previous pump). With the previous blocks the pfd bench took 9.3 min and the chargepump bench 1.7 min at tt.

## 4. Trim reach and pump mismatch

With one half 2% stronger, charge balance moves the lock point by the mismatch times the time both halves are on, 10 to 14 ps at the 0.5 to 0.7 ns reset pulse. The reset pulse cannot be shortened, because the sg13_hv latch does not switch cleanly for pulses shorter than about 0.6 ns at ss (pulse runs of the pump alone outside the benches), so the trim step was raised instead, from about 1 ps, which gave a reach of -8.6 to +7.0 ps at tt. The price is resolution, because the arbiter threshold lands up to half a step from the zero.

The zero-charge point also moves with the output level, because part of the switches' channel charge reaches out and the channel charge follows the gate overdrive. The nmos down switches carry most at the bottom of the window and the pmos up switches at the top. The trim must reach the zero with 2% either way at both window ends and every corner (review J3). The previous pump and trim missed it at tt and ff, as the runs below show (pfd bench as it stands, previous pump and PFD netlists, working tree on top of commit 6a4595c, schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| trim_low_ps / trim_high_ps | -17.12 / 20.62 | -21.38 / 26.38 | -13.62 / 16.38 |
| pump_zero_up_low_ps / pump_zero_dn_low_ps | -20.82 / 4.51 | -14.57 / 15.77 | -27.68 / -8.29 |
| pump_zero_up_high_ps / pump_zero_dn_high_ps | -2.58 / 19.86 | -11.47 / 13.95 | -1.78 / 16.22 |
| trim_margin_ps | -3.70 | 6.81 | -14.06 |
| cpu_s (one core) | 120.9 | 108.7 | 141.6 |

Short runs of the same deck with the pump matched (five skews about a guess, outside the benches, schematic) then located the cause. At ff with out at 0.6 V the matched zero lay at -22.7 ps, against about +2 ps at 1.25 V. Halving the down switches moved it to -7.5 ps, halving the up switches to -26.3 ps, and a last nmos stage of 12 or 24 um in place of 6 um in the down switch drivers, a faster turn-off, to -15.3 and -11.7 ps. The down switches were narrowed to 16 um, which is sized for icp 4 and keeps the down half's headroom at ss (11 um put the matched zero at 0.6 V at ss to -10.2 ps and 8 um beyond -17 ps), and the last driver stage was widened to 24 um. The matched zero-charge points of that pump, from the same short runs, are listed below. They span -8.8 to +4.0 ps, against about -22.7 to +8.6 ps before.

| Out level (V) | tt | ss | ff |
|---|---|---|---|
| 0.6 | -6.2 | -7.9 | -8.8 |
| 1.25 | -3.1 | -1.7 | -2.7 |
| 1.9 | 3.9 | -2.6 | 4.0 |

The short runs scatter by about 1.5 ps with the skews they sweep, because the first cycles of a sweep depend on the cycle before (Section 6). With 2% either way the zeros then spread over about 31 ps at ff, where the trim spanned 30 ps. The step had to grow at ff without growing at ss, where half the local step sets the fractional spur (Section 5). A step set by the NAND's drive alone was 1.6 times larger at ss than at ff. Longer unit loads (0.34 um in place of 0.2 um) gave 2.50 ps of margin at ff but a local step of 3.8 ps at ss, and the model's spur bench then read -35.53 dBc at ss against -39.03 dBc with the previous PFD (failure 24). Each side's NAND now drives its bank and arbiter input through a 3 kohm rppd resistor, and the units are half as wide with 0.2 um loads, so the resistor's RC sets most of the step and the step is 1.15 times larger at ss than at ff. The fb bank has 8.5 units on, which moved the reach earlier by 1.5 units to sit on the zeros' spread. The reach then holds all four zero-charge points at every corner, by 2.71 ps at tt, 2.82 ps at ss and 4.02 ps at ff (Section 3). The intermediate designs read as follows (pfd bench, same tree and pump, schematic).

| PFD trim | trim_margin_ps tt / ss / ff | unit at ss / ff (ps) |
|---|---|---|
| previous (0.2 um loads, fb at 7 units) | with the previous pump -3.70 / 6.81 / -14.06 | 3.18 / 2.00 |
| 0.26 um loads, fb at 8.5 units | not run / not run / 0.53 | not run / 2.20 |
| 0.34 um loads, fb at 8.5 units | 3.95 / 11.47 / 2.50 | 3.95 / 2.47 |
| 1 kohm resistor, 0.34 um loads | not run / 18.63 / 9.04 | 4.92 / 3.33 |
| 4 kohm resistor, half-width units, 0.2 um loads | not run / 7.81 / 8.30 | 3.67 / 3.18 |
| 3 kohm resistor, half-width units, 0.2 um loads (in use) | 2.71 / 2.82 / 4.02 | 3.00 / 2.62 |

Section 3 reads the zeros at the window ends only. At 1.25 V the matched zeros lie between those at the ends at every corner (table above).

## 5. Residual arbiter offset

In lock the loop holds fb where the pump's net charge is zero, and the trim loop steps trim until early is high in half the cycles. In a noiseless loop it then toggles between the two codes whose thresholds lie either side of that point, and it is taken to settle on the nearer one, so the arbiter lands up to half the local step from the zero. The pfd bench no longer reads that landing. The model bench reads the local step and the residual offset at the corner from its own sweeps of the same deck, and its fractional spur takes the worst of that offset and half the local step (loop model design notes, Section 3). The short spur bench of the model (model_spur, row frac_spur_design) was run on the PFD and pump of Section 4, and its figures are given below (`signoff sim`, one core, working tree on top of commit 719458a, schematic). The previous PFD and pump on the same tree read trim_step_ps 2.55, residual_offset_ps -0.16 and -39.03 dBc at ss.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim_step_ps (local) | 2.30 | 2.80 | 2.05 |
| residual_offset_ps | -0.65 | 0.15 | 0.66 |
| frac_spur_dbc | -39.63 | -38.12 | -39.46 |
| cpu_s (one core) | 182.8 | 131.0 | 152.5 |

The model bench itself (row frac_spur) was not run on this netlist.

The thresholds are read by sweeps in which the skew rises by one step a cycle and trim is held. The threshold then depends on the cycle before it (failure 16).

## 6. Bench run time

The pfd bench's target is 2 CPU-minutes a corner. The bench before the window ends took 185.6 s at tt on the working tree on top of commit 6c5825d (`signoff sim`, one core, load average about 3). It spent 33 of its 108 reference cycles on the trim-8 sweep and about 26 on the fine sweeps of the codes around the zero, which gave the residual offset that the model bench now reads itself. The bench as it stands runs 19 cycles in its coarse run, 25 in its fine run and 7 in each of its four zero runs, 72 in all. It took 117.8, 109.6 and 125.5 s at tt, ss and ff with the 0.34 um trim loads (load average about 3), and 148.4, 118.2 and 131.8 s with the PFD in use (Section 3, load average 5 to 6). A zero run that moves on costs about 13 s more.

A sweep moves on by its own span, so its first skew is the last of the sweep before. The first cycle after a settling cycle reads a little off, so a zero on that shared skew can show in neither sweep alone. When the second sweep points back, the two sweeps are fitted together (failure 23).

The refspur bench was run on one core at ss before and after the change below, on the working tree on top of commit 1bac7b4 (schematic). The run before the change started its three preparation runs side by side through loop.prepare, so it was run through a wrapper that ran them one at a time, and took 266.4 s. The run after it is a `signoff sim` run and took 190.6 s, with the machine at a load average between 4 and 8. spur_dbc read -71.27 and -71.17 dBc.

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

The fault pump_up_source_width in tests/faults/ changes the main up source of the pump from 450u to 442u wide, a slip of the kind a retyped width makes. The up current then falls to about 98.2% of five replica units while the down sources still follow the replica, so every zero-charge point moves to later fb edges. signoff applies it to a copy of the project and reruns the trim_reach row at every corner, which costs three pfd runs. The patch applies to the pump of Section 4 unchanged (`patch -p1 --dry-run`). The patched copy was run in a copy of the working tree of commit 5dae084 (pfd bench, `signoff sim`, one corner at a time, schematic), and its figures are given below. The product's figures are those of Section 3.

| Figure | tt | ss | ff |
|---|---|---|---|
| pump_zero_up_low_ps / pump_zero_dn_low_ps | -5.57 / 16.89 | -9.11 / 19.98 | -8.14 / 11.40 |
| pump_zero_up_high_ps / pump_zero_dn_high_ps | 2.95 / 26.08 | -5.55 / 25.37 | 2.38 / 20.71 |
| trim_high_ps | 20.62 | 26.38 | 16.38 |
| trim_margin_ps (product) | -5.45 (3.95) | 1.01 (11.47) | -4.33 (2.50) |
| trim_reach | missed | met | missed |
| cpu_s (one core) | 166.4 | 127.0 | 156.8 |

The row misses at tt and ff, so the fault fails the check. At ss the reach is wider than the fault's shift, so the row still holds there. The three runs cost 450 CPU-seconds, because several zero runs move on once.

Those runs used the PFD with 0.34 um trim loads. With the PFD in use (Section 4) the patched copy was run at tt only (working tree on top of commit 719458a, load average 5 to 6). It read trim_high_ps 19.38, pump_zero_dn_high_ps 26.02 and trim_margin_ps -6.65 ps, so the row misses, in 211.3 CPU-seconds. It was not run at ss and ff with this PFD.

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
18. With the planted fault at ss the zero-charge point lay at 17.06 ps, and both codes picked from the line through the coarse thresholds lay on one side of it, so the bench stopped without a figure. The product at ff stopped the same way, with the zero-charge point at 2.16 ps. Short runs then added the code that closed the gap. The bench no longer reads the codes around the zero (Section 5).
19. At the window ends (review J3) the zero-charge point with up 2% strong and out at 0.6 V lay at -20.82 ps at tt and -27.68 ps at ff, beyond the trim's low end by 3.70 and 14.06 ps (Section 4). The nmos down switches, sized for icp 7 and turned off through a 6 um last driver stage, left part of their channel charge on out at the bottom of the window, most at the cold corner. The down switches are now 16 um and the last stage of their drivers 24 um, which brought the matched zero at 0.6 V at ff from -22.7 to -8.8 ps.
20. Narrower down switches alone moved the problem to ss. At 11 um the matched zero at 0.6 V lay at -10.2 ps at ss, and at 8 um beyond -17 ps, because the down half lost headroom at the hot corner. 16 um with the faster turn-off kept it at -7.9 ps.
21. A dummy nmos on out, driven by the dump switch's line, moved the matched zero at 0.6 V by about +9 ps at every corner. That is an offset the trim's centre can take anyway, not a cut in the spread, so it was dropped.
22. After the pump change the zeros with 2% either way still spread over about 31 ps at ff, where the trim spanned 30 ps. With the fb bank at 8.5 units on, a load 0.26 um long in place of 0.2 um raised the step by 10% and left 0.53 ps at ff. A load 0.34 um long (23% more step) gave 2.50 ps at ff, and was then replaced (failure 24).
23. With the planted fault at tt the zero with down 2% strong at 0.6 V lay on the skew shared by two sweeps. Its charge read -0.9 fC as the last cycle of one sweep and +0.3 fC as the first of the next, so the bench moved back and forth and stopped with no figure. Two sweeps that point at each other are now fitted together (Section 6).
24. The 0.34 um loads raised the local trim step at ss to 3.8 ps, and the model's spur bench read -35.53 dBc at ss, over the specification's -36 dBc, where the previous PFD read -39.03 dBc. The step followed the NAND's drive, 1.6 times larger at ss than at ff, so no one load size gave both the reach at ff and the step at ss. A 3 kohm rppd resistor between each NAND and its bank now sets most of the step, with half-width units and 0.2 um loads. The step is 2.6 ps at ff and 3.0 ps at ss, the reach holds at every corner, and the spur bench reads -38.12 dBc at ss.
25. In the loop bench's ten cycles on transistors the pump's net charge was zero with fb about 20 ps behind ref at ff, while the settling run, whose behavioural divided edge stays high for about 2 ns, locked with fb 11 ps ahead. The real divider's pulse, and so fb's, ends within 0.8 ns, inside the PFD's reset pulse. The flip-flop then precharged x only after reset ended, and qb, floating once x was high, shared its charge with the stack node and sat at 1.01 V at ff against 1.24 V when clk fell after reset. The fb flip-flop fired 16 to 26 ps sooner than the ref flip-flop, whose clock always falls 4 ns after its edge (PFD, pump, bias and DTC in short runs with fb pulses of 0.4 to 3.9 ns, outside the benches, schematic). A 0.3/1.0 um pmos keeper on qb, gated by q, restores qb before every edge. The two sides then differ by at most 1.5 ps at tt, 5.1 ps at ss and 3.2 ps at ff over that range of pulse widths, and each fires about 9 ps later than before.
