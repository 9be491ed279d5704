# PFD, charge pump and loop filter design notes

## 1. Design

The PFD is a pair of edge flip-flops with a reset path, held reset while enable is low. Each flip-flop is a precharged stage that clears in three steps and holds x and qb by charge between events. Lv leakage at the ss corner and 125 C is below 1 nA per um, which moves those nodes by millivolts in a reference period, so the flip-flop has no keepers. The flip-flop outputs drive the pump kicks directly, and up_b and dn_b are one inverter later. The reset path starts with a NAND of two stacks in opposite order, so up and dn load it alike and the pulse does not depend on which edge came last. Two long-channel stages stretch the reset pulse to about 0.6 ns, because the pump's sg13_hv latch needs that long to flip both ways.

The arbiter is a cross-coupled NAND mutual-exclusion element with a metastability filter. Its inputs come from the flip-flops, so it judges the same edges the pump sees, and the open signal holds both inputs asserted until the flip-flops have cleared and then releases them together. Two inverters isolate the hold latch from the filter, and two pull-ups overpower a weak latch that drives early. The ref input carries a binary trim bank, one switch and one gate load per bit, each a single fingered device. The fb input carries the same bank tied at code 7. The pump's own zero-charge point lies about one step late at every corner, so the start code 8 lands on it and the trim reach is centred there.

The charge pump has one cascoded source on each side. The up source's drain is steered by a pmos pair to out or to the dump node, and the down source's drain by an nmos pair, each on the side of the window where it has headroom to spare. A follower holds dump at out, so the drain nodes do not move when a half switches. Each half is driven by a latch to vdd, kicked by an hv nmos on each of its two inputs, and the lines to out follow the node that the kick pulls, so each pair of switches makes before it breaks.

The up sources mirror a reference that carries a fifth of the pump current: four fixed units and one, two and four units under icp, each unit one finger of the bias_cp input diode. A one-unit replica steered to its own node sets the down sources through its own loop, so up and down match wherever out lies in the window. The dump follower has a second stage, because any up and down mismatch flows into dump while both halves are steered there (failure 11 in Section 5). The preset switch is one pmos whose gate is pulled to vdd by a small current and to vss by preset, and the two window comparators compare out with taps of an rppd ladder fed from a fixed current.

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

The pfd bench drives the PFD through kit buffers into the pump at icp 4 with out held at 1.25 V. It sweeps the fb-to-ref skew coarsely at trims 8, 0 and 15 and then finely (0.25 ps at trim 8, 0.75 ps elsewhere) around each threshold. It reads the pump's zero-charge point from the net charge of each cycle. It repeats the charge sweep with a 2% scaled copy of one pump half beside the pump, built from kit devices on the pump's own bias and switch lines, so that its current reaches out exactly while that half is on. The bench then sweeps the two codes around each zero. The figures below are from the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| arbiter_point_ps (trim 8) | 3.38 | 4.88 | 2.38 |
| pump_zero_ps | 3.24 | 5.18 | 2.19 |
| trim_low_ps / trim_high_ps | -17.12 / 20.62 | -21.38 / 26.38 | -13.62 / 16.38 |
| trim_span_ps | 37.8 | 47.8 | 30.0 |
| mismatch_up_pct / mismatch_dn_pct (applied) | 2.01 / 2.15 | 2.01 / 2.05 | 2.01 / 2.29 |
| pump_zero_up_ps / trim_code_up / trim_error_up_ps | -8.46 / 3 / 0.33 | -7.92 / 4 / 0.79 | -6.09 / 3 / -0.04 |
| pump_zero_dn_ps / trim_code_dn / trim_error_dn_ps | 14.66 / 12 / -1.00 | 18.78 / 13 / 1.03 | 12.35 / 13 / 0.21 |
| trim_margin_ps | 5.96 | 7.60 | 4.03 |
| CPU time (one core) | 4.9 min | 4.7 min | 4.7 min |

Near lock the up and dn pulses are about 630 ps wide and the reset pulse about 575 ps (tt, a short PFD and pump run outside the benches, schematic). With the previous blocks the pfd bench took 9.3 min and the chargepump bench 1.7 min at tt.

## 4. Trim reach and pump mismatch

With up 2% stronger than down, charge balance moves the lock point by the mismatch times the time both halves are on, which is 11 to 14 ps at the 0.6 ns reset pulse. The trim must reach that point at both signs. A trim step of about 1 ps gave a reach of -8.6 to +7.0 ps at tt, so it did not. The reset pulse cannot be shortened, because the sg13_hv latch does not switch cleanly for pulses shorter than about 0.6 ns at ss (pulse runs of the pump alone outside the benches), so the trim step was raised instead. Each trim unit now has about 2.5 ps at tt, 3.2 ps at ss and 2.0 ps at ff. The step and the shift both follow gate delay, so the ratio between them holds across the corners. With the fb bank at code 7 the reach is centred on the pump's own zero, and both mismatch signs land two or more codes inside the ends at every corner (Section 3). The price is resolution: the arbiter threshold lands within half a step of the zero, about 1.3 ps at tt, where 1 ps steps gave 0.5 ps.

The zero-charge point also moves with the output level, because the switch charge that reaches out depends on it. With the pump matched it lies at -3.5, +3.2 and +6.1 ps for out at 0.7, 1.25 and 1.8 V. At the window ends with the worse mismatch sign it lies at -16.2 ps (up 2% strong, 0.7 V) and +17.9 ps (down 2% strong, 1.8 V), inside the reach by 0.9 and 2.7 ps. These are tt figures from short PFD and pump runs outside the benches, on the schematic. The window ends were not run at ss and ff, so the reach there is still open.

## 5. Design failures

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
