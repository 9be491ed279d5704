# iq_buffer design notes

## 1. Design

Each path (I and Q) couples its two tank pins through 96 fF cap_cmim capacitors into a pair of inverters held at their switching point by 26 kohm rppd feedback. Two stages bring the pair to the rails, and a larger third stage drives a crossbar of four transmission gates. Three stages at a fanout of about two follow, and the last drives the kit sg13g2_inv_4 and 40 fF of wire. The first stage after the crossbar is the lighter one, so the crossbar sees a small load. The path has seven inverting stages, so the straight setting of the crossbar takes the n side and lo_ip follows i_p.

The crossbar sits where both sides swing rail to rail, because a transmission gate passing a mid-rail signal has too little gate drive at ss. The Q crossbar is set by swap and its complement, and the I crossbar holds the straight setting through two tied lines, so I and Q pass through the same gates. Every gate line carries 216 fF of decoupling, and the tied I lines are fed through 2 kohm, so the I and Q lines ripple and settle alike. This matters because a line that moves by 1 mV shifts the crossbar delay by about 0.3 degree at ss.

The sense of rotation is read from the outputs. Every output carries the same small tap inverter, and every tap drives the same gate load, so the four outputs stay matched. Two clocked-inverter latches sample the tap of lo_qn. The first follows it while lo_ip is low and holds from the rising edge of lo_ip, and the second passes the held value while lo_ip is high. The clocks come from lo_ip and lo_in through two stages and the data through one, so the first latch closes one gate delay after its data has settled, and that delay follows the corner. The second latch is refreshed with the same value every cycle, so it needs no keeper. sequence is 1 when lo_qp was low at the rising edge of lo_ip, which is Q lagging I by 90 degrees. With swap high the Q outputs are exchanged, so the sense read after the swap is reversed too.

Enable low turns off the pmos supply switch shared by the four first stages and pulls their outputs low. Every later node then parks at a fixed level, the four outputs sit low and sequence is forced low. The block holds no kit standard cell, and swap and enable each drive one inverter.

## 2. Ports and devices

The ports are those of the architecture's block table, listed below.

| Port | Direction | Function |
|---|---|---|
| i_p, i_n, q_p, q_n | in | QVCO tank nodes, AC-coupled |
| lo_ip, lo_in, lo_qp, lo_qn | out | CMOS LO outputs, each for an sg13g2_inv_4 and 40 fF |
| swap | in | high exchanges lo_qp and lo_qn |
| sequence | out | 1 when Q lags I by 90 degrees at the outputs |
| enable | in | low parks the block |
| vdd_cmos, vss | supply | 1.2 V |

The MOS instance counts below are from the netlist.

| Part | MOS instances |
|---|---|
| Two paths, 38 each | 76 |
| Taps, clock buffers and dummy | 14 |
| Two latches and the sequence gate | 12 |
| Enable inverter, supply switch, swap inverter | 5 |
| Total (previous design 247, 44 of them in kit cells) | 107 |

## 3. Results

The iq_buffer bench drives four buffers at once, with Q a quarter period late or early and swap low or high. Each tank pin is a sine on 2.5 V through 150 ohm. The runs cover 3.70 and 3.85 GHz with 0.3 and 0.8 V peak a side, and every figure is the worst over those four runs. The amplitude grows with a 0.5 ns time constant, so the two sides of a path start alike, and the last seven whole cycles of an 8 ns run are measured at 200 steps a cycle. The input admittance is taken at 3.85 GHz, and the disabled run lasts 5 ns with 0.8 V at the pins and is averaged over its second half. The figures below are from the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| added_phase_error_deg | 0.033 | 0.050 | 0.016 |
| duty_error_pct | 1.54 | 1.17 | 1.00 |
| sequence_lag / sequence_lead | 1 / 0 | 1 / 0 | 1 / 0 |
| swap_ok | 1 | 1 | 1 |
| input_ff | 22.6 | 20.6 | 25.7 |
| input_kohm | 3.78 | 4.85 | 3.27 |
| power_mw | 7.98 | 6.74 | 9.07 |
| off_current_ua | 0.29 | 0.43 | 0.24 |
| off_level_v | 2e-5 | 3e-5 | 2e-5 |
| CPU time, cpu_s (one core) | 240 s | 247 s | 272 s |

At tt each pin loads the tank with 22.6 fF and 3.78 kohm, where the previous design gave 21.8 fF and 4.0 kohm in the same admittance run, and the QVCO bands were sized with the latter. The power stays inside the 9.6 mW of the architecture's budget at tt. The previous bench, at one frequency and with 14 ns runs, took 479 s of CPU time at tt. The closed-loop run evaluates 107 MOS instances for this block where it evaluated 247.

The sampler's timing margin was checked in a scratch run at 3.85 GHz and 0.3 V with Q placed between 45 and 135 degrees from I. sequence read correctly over that whole range at ss and ff, and from 45 to 120 degrees at tt, so at 90 degrees the sampler has at least 22 ps to spare at tt (schematic).

The iq_buffer bench runs without mismatch. The iq_buffer_mismatch bench (benches/iq_buffer_mismatch.cir, with benches/iq_buffer_mismatch.py reading its outputs) holds four buffers on the same tank sources, 3.85 GHz and 0.35 V a side through 150 ohm, each buffer with its own draw of the kit's mismatch, and each output loaded by an sg13g2_inv_4 and 40 fF. The error is the deviation from 90 degrees of the lag of lo_qp - lo_qn behind lo_ip - lo_in, read at rising and at falling zero crossings over the last 2.5 ns of an 8 ns run at 2 ps steps. The bench holds no row and CI does not run it. The figures below come from `signoff sim signoff/dryquadsynth.toml iq_buffer_mismatch --corner C --samples 8` (schematic, 32 buffers a corner, working tree on top of commit b66d376), about 60 CPU-s a sample at ss.

| Figure | tt | ss | ff |
|---|---|---|---|
| Standard deviation at rising crossings (deg) | 2.44 | 5.01 | 1.94 |
| Standard deviation at falling crossings (deg) | 2.94 | 5.90 | 2.24 |
| Standard deviation of the mean of both (deg) | 2.24 | 2.23 | 1.82 |
| Worst buffer, either direction (deg) | 5.75 | 11.91 | 4.83 |
| Power a buffer, loads on their own supply (mW) | 7.92 | 6.59 | 9.06 |

The buffer misses the specification's I/Q phase error of 3 degrees at every corner on its own. The I and Q paths each hold seven inverting stages and a crossbar of near-minimum devices, and the kit's mismatch moves each device's current by 1 to 2%. Part of that comes from a length deviation of 2 nm drawn once for each instance, whatever its width, which moves a pmos of 0.13 um by 1.9% in current at ss and an nmos by 0.2%. The two paths therefore differ in delay and in duty cycle. At ss the stages run near their speed limit, the edges reach 15 to 25 mV/ps, and a trip-point difference between stages turns into a large duty error. The qvco bench reads the same fault at the LO outputs (README, Section 2).

## 4. Design failures

The following failures were met in the order given. Each was seen in simulation of the schematic in a scratch folder unless the bench is named. Entries 1 to 12 belong to the previous design, which had a NAND swap mux, keepers on every pair and a sense amplifier.

1. A single-ended chain with a transmission-gate mux and NAND gating passed at tt but stopped toggling at ss, 3.85 GHz, 0.3 V. The stages ran at fanouts of 2 to 3, and an inverter chain at ss only carries 3.85 GHz at a fanout near 1.5. The chain was rebuilt with a fanout of 1.5 after the first rail-to-rail stage.
2. Wide single-finger PMOS devices (up to 24 um) made rising edges about three times slower at ss than the same width in 2 um fingers. Every device now uses fingers of 2 um or less.
3. Duty errors grew from stage to stage along the DC-coupled chain at ss (45% at the third stage became 77% at the eighth). Cross-coupled keepers on the pairs and the fanout of 1.5 hold the duty error near 2% at ss.
4. A transmission-gate crossbar between the coupling capacitors and the first inverters left 0.2 V peak to peak at the gate, because the switches sit at mid-rail. The mux was moved to the rail-to-rail part of the chain.
5. A mux of supply-switched inverters could not pull its output above 0.94 V at ss, because the inner node of the idle inverter loaded the output once a cycle. It was replaced by two NAND levels.
6. The second NAND level switched its lower stacked device when swap was high, which gave 11.6 degrees of I/Q error at ss. That NAND now holds both stack orders in parallel.
7. A common-mode bias loop from the third stage back to the input gates oscillated at about 250 MHz at ss, and a loop from the seventh stage did not converge at the DC operating point. Both were dropped for the local rppd feedback.
8. The keepers of the taper were gated on the wrong side for the level each pair holds while disabled, which would have drawn current with enable low. Each keeper is now cut on the side that would fight.
9. The kit flip-flop sg13g2_dfrbpq_1 samples correctly with a static data input at ss but not with a 3.85 GHz data input, and its aperture sits 40 to 100 ps before the clock pin. A sense amplifier with a NAND latch replaced it.
10. The first sense amplifier (bench at tt) read 1 for both senses, because its decision had not settled when Q moved a quarter period after the clock. Two light inverters now delay the data behind the clock, and the precharge devices were halved to lighten the clock.
11. Sampling lo_qp at the rising edge of lo_ip gives 0 when Q lags, while the port is defined as 1 when Q lags. The sampler therefore latches the complement of lo_qp.
12. The bench at ss read 0.63 degree of added error at 0.8 V with swap high. The two sides of a path had not yet agreed after the uneven start of the sources, and with 52 kohm bias resistors that difference decayed with a time constant of about 5 ns. The resistors were halved to 26 kohm, which brings the error to 0.06 degree at 12 ns and 0.03 degree at 14 ns in a 20 ns run at ss. The price is the input resistance, 4.0 kohm instead of 4.9 kohm at tt. The bench now runs 14 ns.
13. The NAND mux and its mirrored stacks needed 28 devices a path, and the keepers 24 more, so merging fingers alone could not bring the block near 120 devices. The mux was replaced by a transmission-gate crossbar on full-swing nodes (entry 4 still holds), eight devices a path.
14. With the Q crossbar lines driven by a 1 um inverter, the lines rippled by 45 mV peak to peak and the Q path lagged by 4.6 degrees at ss. Decoupling the Q lines brought that to 0.2 degree, and decoupling the tied I lines the same way removed the rest.
15. With 600 fF on the lines and 2.6 kohm ties on the I side, the I lines were still 2.5 mV off at 6 ns and the error was 0.9 degree. Each line now has 216 fF and the ties are 2 kohm, and the bench reads at most 0.05 degree at 8 ns.
16. With the crossbar between a 3 um and a 4.4 um (nmos) stage, its output swung only 0.15 to 0.94 V at ss, and the duty cycle at 0.8 V reached 58%. Keepers on the crossbar output and the stage after it pulled it only to 53% and spoiled the 0.3 V case (44%). A 5 um stage now drives the crossbar and a 3 um stage follows it, which gives 49 to 51% at ss with no keeper. That adds a stage, so the first stage is switched in its pmos source and parked low, which keeps the outputs low when disabled.
17. A six-stage chain with the larger stage ahead of the crossbar ran at 26% duty at ss and 0.3 V, and five-stage chains stopped toggling there.
18. The sense amplifier never resolved at ss once its data came through an rppd delay, because the delay left its inputs between 0.3 and 0.9 V. On its own, with inputs 1 V apart and a 30 ps clock edge, it still needed about 125 ps at ss, longer than the quarter period that the data holds. It was replaced by two clocked-inverter latches, which only need the data settled one gate delay before the clock, and the clocks were given one stage more than the data.
19. A NOR tap on lo_in that also drove the latch clock loaded that output unlike the others and gave 0.9 degree between lo_in and lo_qn at ss. Every tap now drives the same gate load, and the tap on lo_qp drives a dummy stage.
20. With the growing sources the disabled run read 2.8 uA at tt after 2 ns, because the inputs were still charging. With the inputs still, the block draws 0.013 uA at tt. The disabled run now lasts 5 ns and is averaged over its second half.
21. The qvco bench read the I/Q phase between the tank nodes, so the iq_error row never saw the buffers, and the iq_buffer bench ran without mismatch. Read at the LO outputs over ten samples, both channel ends and both crossing directions, the qvco bench gives 5.74, 15.77 and 4.62 degrees at tt, ss and ff, where the tanks of the same runs give at most 1.02, 2.02 and 1.02 (QVCO notes, Section 4). The qvco bench now reads iq_error_deg at the LO outputs and prints the tank figure as tank_iq_error_deg, and the iq_buffer_mismatch bench of Section 3 reads the buffer alone. Runs of that bench with mismatch in one group of devices at a time (ss, 32 buffers, the standard deviation at rising and falling crossings) give 1.66 and 2.03 degrees for the first stage, 3.50 and 3.97 for the three stages after it, 0.76 and 0.64 for the crossbar and 1.77 and 2.08 for the three output stages. The kit's threshold and mobility terms alone give 4.90 and 4.34 degrees, its length and width terms alone 3.66 and 3.29. The attempts below were scratch netlists run through that bench's deck with the same seeds, and none was kept, so the netlist is still the design of Section 1.
22. Attempt 1 coupled every stage after the first through cap_cmim of about five times its gate capacitance and biased it at its own switching point through 26 kohm, so that no stage sees the trip point of the one before. The duty error fell and the delay error grew with the coupling loads. At ss the deviations were 3.89 and 3.22 degrees (mean of both 2.85, worst 9.05), at tt 2.93 and 2.96 (worst 7.25). Cross-coupled inverter pairs on the stages (0.15 and 0.25 of the stage width) made the ss figures worse (9.48 and 16.4 degrees at rising crossings), and pairs of 0.3 and 0.5 stopped the chain at ss. Every pmos at 0.2 um and 1.6 times the width, for a smaller length term, stopped the DC-coupled chain at ss and gave 7.65 degrees with the coupling of attempt 1.
23. Attempt 2 replaced the first four stages by three CML stages on vdd_cmos, whose delay is set by rppd loads and not by the transistors: the tank through 96 fF onto a 20 um nmos pair, a 12 um gain stage and a swap stage of two 12 um pairs with switched tails, all with 200 ohm loads. A self-biased converter (8 and 16 um) and a self-biased driver (12 and 24 um), each coupled through cap_cmim, drove the outputs. With rppd tails of about 100 ohm the deviations were 1.30 and 1.03 degrees at tt (worst 2.84) and 2.32 and 2.22 at ss (worst 5.68). With tails of about 50 ohm they were 2.14 and 2.00 at ss (worst 5.37), at 15.1 mW a buffer against 6.6. With mismatch in the CML devices alone the ss figures were 2.10 and 2.17 degrees, and in the converter and driver alone 0.83 and 0.83, so the offsets of the CML pairs on slow edges then set the duty error.
24. Attempt 3 added a duty feedback to attempt 2. The gate bias of each input device came through 10 kohm from the opposite output and through 21 kohm from vdd_cmos, with 216 fF on each summing node, so a longer high time on one output lowers its own input. At ss the deviations read 0.87 and 0.88 degrees (worst 2.37) at 8 ns but 1.16 and 1.25 (worst 3.32) once settled at 16 ns, and the outputs swung only 0.40 to 1.01 V at ss, short of the rails that the inv_4 loads need. A further DC-coupled inverter stage to restore the swing left the stage after the self-biased converter off its trip point and stopped the chain at ss. The row therefore stays open, listed in signoff/pending with the figures of failure 21.

