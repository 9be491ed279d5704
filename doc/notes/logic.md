# Modulator, co-simulation and loop equations

## 1. Modulator

The modulator (rtl/modulator.sv) is a 20-bit first-order accumulator clocked by the 125 MHz reference. Each rising edge adds the fraction to the accumulator. The carry raises the divider word to P = p_int + carry, and the accumulator after the add is the residue. The divider edge that ends that count comes early by residue / 2^20 oscillator periods, so the DTC code is the residue scaled by the gain register. A second register stage gives the multiplier a whole reference period, and the outputs are then copied on the falling edge, half a period from the divider and DTC edges. The divider reads P at the edge that opens a count, one edge before the DTC times the end of that count, so P leaves one reference period ahead of the code and residue of the same count.

The ports are listed below.

| Port | Width | Direction | Function |
|---|---|---|---|
| clk | 1 | in | reference, 125 MHz |
| reset | 1 | in | synchronous, active high |
| enable | 1 | in | low holds every register (standby) |
| p_int | 4 | in | integer part of P, 13 or 14 in use |
| frac | 20 | in | fraction of P, 119 Hz a step |
| gain | 12 | in | DTC gain, gain / 4 codes an oscillator period |
| p | 4 | out | divider word, p[0] to the CML cell |
| code | 10 | out | DTC code |
| residue | 20 | out | residue behind the code, for the LMS |

P of count k after reset leaves on the falling edge after rising edge k + 1, counted from the first rising edge with reset low, and the code and residue of count k leave on the falling edge after. In reset the outputs are P = p_int, code 0 and residue 0, so no output is unknown after one reset cycle. Note that p_int = 15 with a carry wraps P to 0, which the channel range never asks for.

## 2. Code scaling

The code is the top ten bits of the 32-bit product of residue and gain, as given in the following table.

| Quantity | Value |
|---|---|
| code | (residue x gain) >> 22 |
| codes per oscillator period | gain / 4 |
| full scale | 1023 at residue 2^20 - 1 and gain 4095 |
| gain resolution at 880 codes a period (gain 3520) | 0.028% |
| truncation | always down, a constant half-code delay that the loop absorbs |

## 3. Co-simulation

The modulator runs inside ngspice through d_cosim with Icarus (simulation "ivlng"). A bench-side wrapper (benches/modulator_cosim.sv) gives it one input vector {enable, reset, ref} and one output vector {p[3:0], code[9:0]}, and reads p_int, frac and gain as plusargs. A missing plusarg prints an error that fails the ngspice run. benches/logic.py writes the SPICE text. The reference enters through a kit sg13g2_buf_1, which stands for the clock-tree input, and an adc_bridge at vdd_cmos / 2. The outputs leave through dac_bridge (50 ps ramps) and one kit sg13g2_buf_2 a net on vdd_cmos. The adc_bridge delay is 1 ps and the d_cosim output delay 100 ps, a made-up clock-to-output time of the logic. The image is build/rtl/modulator_cosim.vvp, and the bench refuses an image older than its sources.

The image is built by the following command from the project root.

    iverilog -g2012 -Wall -s modulator_cosim -o build/rtl/modulator_cosim.vvp rtl/modulator.sv benches/modulator_cosim.sv

Icarus is used because the Verilator shim of ngspice passes no plusargs, so a Verilator build would have to fix the channel at compile time.

## 4. Behavioural oscillator and divider

The behavioural oscillator and divider of the settling run emit only the divided edge, so the time step follows the reference. A node counts oscillator cycles (1 V a cycle): a current f(vtune) C charges 1 pF, with f a polynomial fitted to the oscillator's bench. Once a reference period, in a window after the rising edge of the reference source and before its falling edge, a current of (16 + P) C / span is taken off, with P read from the four p nets at vdd_cmos / 2. The window thus reads the P left on the falling edge before, which is the P that the transistor divider reads at the edge opening the count. Windows start in the second reference cycle, after the logic's first falling edge has set P. The divided edge is the count crossing f(vtune) x delay, shaped by tanh into a 1.2 V edge and driven through a kit sg13g2_buf_2. The count starts so that the first divided edge lands at start_phase. The tuning pin is loaded by the pin_cap of the tuning response, or by 2.77 pF without one, the pin that the model bench reads at tt. These elements are ideal and stand in for the oscillator and divider in benches only.

The count current switches on and off exactly where two pulse sources start a ramp. ngspice meets a source's breakpoints exactly and takes a backward Euler step after each, which integrates a current that is constant over the step without error. The count of one window is then exact to 1e-6 cycles.

The parameters are listed below.

| Parameter | Default | Meaning |
|---|---|---|
| tuning | none | f(vtune) coefficients in Hz, constant term first |
| delay | none | oscillator edge that ends a count to the buffer input |
| start_phase | none | time of the first divided edge, before the first window |
| vtune_start | none | tuning voltage at time zero |
| window | 2.0 to 2.6 ns | count window after the rising reference edge |
| steepness | 30 a cycle | tanh slope, about 20 ps edges |
| vtune_load | 2.77 pF | the oscillator's tuning pin at tt, used when no tuning response is given |

P must be settled across the window. The window must end inside the high half of the reference, and the divided edge must come before it, so the loop can carry a phase error of up to about 2 ns late and 5.5 ns early.

## 5. Modulator bench

The `modulator` bench runs the co-simulated modulator at N = 30.3 (3.7875 GHz, frac 314573) with a made-up gain of 3520 into the behavioural divider. vtune is held at 1.25 V, where a made-up linear tuning of 40 MHz/V gives exactly N x 125 MHz. The reference comes from a kit buffer, and each p, code and divided net is loaded by a kit sg13g2_inv_1 and 10 fF of wire. The modulator is held in reset for three cycles and then runs 64 counts. The bench requires P and the code to be at the rails and steady across every window, P to take only 14 and 15, and every P and code to equal the closed form of the accumulator. It then adds residue x T_osc to each divided edge and prints the worst deviation from the mean. It runs with reltol = 1e-4, because the default tolerance leaves 2 ps of step-placement noise on the buffered edge.

The figures below come from kit cells on the schematic and the behavioural divider, one run at each corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| alignment_error_ps | 0.040 | 0.270 | 0.057 |
| p_mean (64 counts, 19 carries) | 14.297 | 14.297 | 14.297 |
| settle_ps, falling edge to last p or code crossing | 328 | 393 | 278 |
| cpu_s | 88.8 | 72.1 | 66.6 |

The error at ss is a single edge in 64 and is step-placement noise of the simulation. No row of the specification holds these figures, so the bench fails only on a wrong sequence or a failed measurement.

## 6. Loop equations

model/loop.py designs the second-order passive filter from the crossover, the phase margin, Icp, Kv and N. It finds the crossover, phase margin, closed-loop -3 dB frequency and peaking numerically from the open-loop gain. The plan's loop gives the following values.

| Quantity | Value |
|---|---|
| eta = T2 / T1 at 62 degrees | 16.09 |
| C1 + C2 | 30.1 pF |
| C1, C2 | 28.2 pF, 1.87 pF |
| R | 15.07 kohm |
| crossover, phase margin (numeric) | 1.500 MHz, 62.0 degrees |
| closed-loop -3 dB | 2.30 MHz (1.534 x crossover) |
| peaking | 1.56 dB |
| crossover at 2 x Icp, at Icp / 2 | 2.75 MHz, 0.82 MHz |

tests/test_loop.py holds the known answers (eta = 3 + 2 sqrt(2) at 45 degrees, the plan's values, the -3 dB point at 1.53 times the crossover, a hand-worked filter impedance), and refuses zero, negative, infinite, NaN and non-numeric inputs. tests/test_modulator.py runs tests/modulator_tb.sv in Icarus, which checks 11692 outputs against the closed form of the accumulator, the reset values, the hold on enable and that every output changes on a falling edge.

## 7. Control logic

synth_ctrl (rtl/synth_ctrl.sv) holds the control logic, one module a file, all clocked by the 125 MHz reference. Reset is synchronous and active high, except in the two small blocks clocked by the divided edge, which clear asynchronously from a registered copy of reset because the divider may be stopped. Every output is a register, or a register of the modulator adjusted by a register (p during the first count after a release). The modules are listed below.

| Module | Function |
|---|---|
| registers | host registers, channel word check, sticky status |
| sequencer | start-up, search, release, tracking, window rule, standby and wake |
| band_search | binary search and neighbour comparison on divided-edge counts |
| edge_counter | 12-bit counter of divided edges, handshake to the reference domain |
| arbiter_trim | trim loop that balances early |
| dtc_lms | sign-sign LMS on the DTC gain over balanced windows |
| lock_detect | lock, loss of lock, the window flags and the one-edge flag of each cycle |
| synchronizer | two-stage synchroniser of sense, tune_low and tune_high |
| modulator | first-order modulator and DTC code (Section 1) |

The RTL is lint-clean under `verilator --lint-only -Wall`, compiles in Icarus with -g2012 -Wall, and synthesises in yosys (read_slang, synth) with no latch. `make rtl` runs all three checks and builds the co-simulation library.

### 7.1 Ports

The ports of synth_ctrl are listed below. Registers change on the rising edge of clk, and p, code and loop_enable on the falling edge.

| Port | Width | Direction | Function | Block |
|---|---|---|---|---|
| clk | 1 | in | reference, 125 MHz | reference buffer |
| reset | 1 | in | synchronous, active high | power-on |
| write | 1 | in | register write strobe, one cycle | host |
| address | 3 | in | register address | host |
| write_data | 24 | in | register data | host |
| read_data | 24 | out | register at address | host |
| divided | 1 | in | feedback edge after the DTC, rising edges counted | divider, dtc |
| early | 1 | in | 1 when the feedback edge came first, taken on the falling edge | pfd |
| sense | 1 | in | sequence of the buffer, 1 when Q lags I | iq_buffer |
| tune_low, tune_high | 1 each | in | vtune below 0.6 V, above 1.9 V | chargepump |
| band | 5 | out | bank code, 0 the highest frequency | qvco_core |
| qvco_enable | 1 | out | QVCO and buffers on | qvco_core, iq_buffer |
| swap | 1 | out | exchange lo_qp and lo_qn | iq_buffer |
| preset | 1 | out | vtune tied to vpreset | chargepump |
| loop_enable | 1 | out | PFD out of reset and pump enabled | pfd, chargepump |
| icp | 3 | out | pump current, code 4 is 500 uA | chargepump |
| trim | 4 | out | arbiter trim, 8 after reset | pfd |
| divider_enable | 1 | out | dividers and DTC running, rises on a rising edge | divider, dtc |
| p | 4 | out | divider word, N = 16 + p | divider |
| code | 10 | out | DTC code | dtc |
| lock | 1 | out | lock declared | status |
| calibration_fail | 1 | out | calibration failed, sticky | status |
| lock_lost | 1 | out | loss of lock seen outside standby, sticky | status |
| word_refused | 1 | out | channel word refused, sticky | status |

### 7.2 Registers

The registers are listed below. The channel word is P in units of 2^-20, so N = 16 + word / 2^20. A word outside 29.6 to 30.8 (14260634 to 15518924) is refused, the old word is kept and word_refused is raised until a valid word is written or the bit is cleared.

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | CHANNEL | 23:0 | 14994637 (N = 30.3) | channel word, a valid write restarts from the band search |
| 1 | CONTROL | 0 | 0 | standby |
| | | 1 | 0 | trim loop left toggling between its two nearest codes while the LMS runs |
| | | 2 | 0 | icp from the by-band table |
| | | 5:3 | 4 | icp when the table is off |
| | | 9:6 | 4 | release_cycles, oscillator periods taken off the first count after a release, for the release latency, the count held at 16 cycles at the least |
| | | 10 | 1 | LMS enabled |
| | | 11 | 0 | early_lag, early paired with the residue one count further back |
| 2 | ICP_TABLE | 23:0 | 0x924924 | eight 3-bit icp codes, entry k for bands 4k to 4k + 3 |
| 3 | GAIN | 11:0 | 2048 | DTC gain, gain / 4 codes a period; a write loads the LMS |
| 4 | TRIM | 3:0 | 8 | arbiter trim; a write loads the trim loop |
| 5 | STATUS | 0 | | lock, read only |
| | | 1 | | calibration_fail, a write of one clears it and its causes |
| | | 2 | | lock_lost, a write of one clears it |
| | | 3 | | word_refused, a write of one clears it |
| | | 4 | | swap, read only |
| | | 8:5 | | sequencer state, read only |
| | | 13:9 | | band, read only |
| | | 16:14 | | failure causes: trim, LMS gain, band search |

The pump current is one code for every part and every corner, code 4 (500 uA), for every band. The logic gives icp as icp_table[3 k +: 3] for band 4k to 4k + 3 when CONTROL bit 2 is set and as CONTROL bits 5:3 otherwise. The reset values make both sources give code 4, as listed below, so the register layout needs no change and the code does not depend on how icp is chosen. The model reads these reset values from rtl/registers.sv and judges every lock point with the code they give.

| Reset value | Source in rtl/registers.sv | icp it gives |
|---|---|---|
| CONTROL bit 2 = 0 (icp_by_band) | control reset {1'b0, 1'b1, 4'd4, 3'd4, 1'b0, 1'b0, 1'b0} | CONTROL bits 5:3 |
| CONTROL bits 5:3 = 4 (icp_fixed) | same | 4 for every band |
| ICP_TABLE = 0x924924 | icp_table reset {8{3'd4}} | 4 for every band with bit 2 set |

### 7.3 Sequences

The sequencer steps are given below in reference cycles.

| State | Outputs | Leaves |
|---|---|---|
| BIAS | all off | after 250 cycles (2 us) |
| START | QVCO on, preset on at a cold start | after 32 cycles |
| SENSE | swap toggled when sense is low | next cycle, to PRESET, or at a wake with nothing pending to FAILED after a failed calibration and to ALIGN otherwise |
| PRESET | preset, divider and modulator running | after 64 cycles, starting the search |
| SEARCH | band from the search | at its end, to ALIGN, to FAILED on an end code out of range, to PRESET on a word written meanwhile |
| SETTLE | preset, band stepped by the window rule, loop off, trim loop and LMS stopped and restarted | after 64 cycles |
| ALIGN | divider stopped two cycles, p shortened for the next count | to RELEASE |
| RELEASE | divider_enable rises on a rising edge | next cycle, with loop_enable requested and preset released |
| TRACK | loop closed; trim loop from cycle 512; LMS once trim has settled | to LOCKED on lock from its second cycle, to PRESET on a new word, a loss or 8192 cycles without lock |
| LOCKED | as TRACK, counting on from the cycles of TRACK | to SETTLE on the window rule, to PRESET on a new word or a loss |
| STANDBY | QVCO, divider, pump and preset off; band, trim, gain, modulator and lock held | to START at wake |
| FAILED | preset on, loop off, lock cleared, trim and LMS frozen, divider running | to PRESET on a new word; standby and wake return to it |

A channel word written during standby is held pending, and the wake then passes through PRESET and the search. A wake with nothing pending goes from SENSE straight to ALIGN, so vtune keeps its held value, and lock is cleared only at the TRACK that follows. The window rule acts only while lock is declared, and lock is declared again only after the wake (review G3). TRACK ignores lock in its first cycle, because lock there is still the one from before the restart. The trim loop starts at cycle 512 counted from the start of TRACK also when lock comes first, which after a wake it does within about 300 cycles. A loss of lock or an acquisition that runs past 8192 cycles raises lock_lost.

Every entry to FAILED, from the search or from TRACK and LOCKED, clears lock through the lock detector's restart, drops loop_enable and sets preset, so the part never reports lock and a calibration failure at once (review H5). A failed flag keeps the state across standby. The wake reads the sense again and then returns to FAILED with the loop off and the causes unchanged, until a new channel word restarts the sequence from the search (review H6). A band step by the window rule clears trim_run and restarts the trim loop and the LMS windows, as a channel change does, and TRACK starts the trim loop again at cycle 512 (review H4). The trim code itself is kept.

The first count after a release is p - release_cycles, less one more period when the residue that the modulator shows at the release is at least one half (residue bit 19). That residue belongs to the count before the held P, and the held P and its code span N plus that residue in oscillator periods. Without the extra period the first feedback edge would move with the residue held at standby by up to one period. With it the edge stays within half a period of the rounding of release_cycles to the release latency.

A shortening that reaches past the held P, the extra period included, holds p at 0 for the first count, which then runs 16 cycles. P wrapped below zero would give a count of up to 31 cycles.

A single first count spans 16 to 16 + P oscillator periods, so it aligns the first feedback edge only when the release latency, taken modulo one reference period (N periods), lies between 0 and P periods, to within half a period. At N = 30.3 (P = 14) the latencies of 14.5 to 29.8 periods modulo N are out of reach, whatever the width of release_cycles and whichever reference edge releases the divider. The standby bench at 125 C measures 31.5, 46.0 and 22.5 periods at tt, ss and ff (1.2, 15.7 and 22.5 modulo N), so only tt aligns (standby notes, Section 3). Every latency is reached when the counts that end before the PFD is enabled share the shortening and the PFD and pump may be enabled one cycle later. A sum of j counts of 16 to 16 + P periods each then has to equal K N less the latency, with K = 2, or 3 for the later enable, and j up to 3. The counts between the release and the aligned one must each read a P that is settled when the divider reads it. The behavioural divider reads P at the edge that opens a count, and the first one at the release, while the plant of control_tb.sv reads the first P once its latency has passed, so the two disagree for latencies past half a reference period. The divider's transistor bench holds P constant, so when the divider reads P during its first count is not known. The spread is therefore not built. It needs that time from the divider's transistor bench, and two more register fields (the shortening of the further counts and the later enable), which the co-simulation wrapper would also have to pass to the standby bench.

### 7.4 Calibration loops

Band search counts divided edges over 2048 reference cycles per band. The count runs in edge_counter, clocked by the divided edge. run is raised in the reference domain for 2048 cycles, and the counter starts and stops two divided edges after each change of run, so the window is 2048 cycles within one edge. Its busy flag returns through a synchroniser, and the count is taken when busy has fallen. A divider that never answers within 64 cycles gives a count of zero. A count above 2048 keeps the bit under trial, because a higher code lowers the frequency. After five trials the two neighbours c and c + 1 are counted again (30 and 31 at the top), and the one nearer 2048 is kept, so both end codes are counted. The search fails when it ends at code 0 with a count more than 16 under 2048, or at code 31 with a count more than 16 over it (16 counts are 29 MHz at N = 30).

early is taken on the falling edge after the rising edge that it judged. The residue taken on the same edge is still the one of the count whose feedback edge was judged, because the modulator moves it on that edge too. An arbiter whose decision comes a cycle later is paired one residue further back when CONTROL bit 11 is set. The trim loop counts early over 64-cycle windows. Over 40 highs steps trim down, under 24 steps it up, and in between the loop has settled. Two reversals of direction also count as settled, because a quiet loop gives early all high or all low. An end code that wants to step further is a calibration failure. A window is dropped, with no step and no failure, when any of its cycles saw other than exactly one divided edge or had a window flag set, because early means nothing while the loop still pulls in or holds vtune at a window end. With CONTROL bit 1 set the loop goes on stepping after it has settled, so trim toggles between its two nearest codes (review F9).

The LMS counts, over 64-cycle windows, the residues above one half and the agreements of early with that bit. A window is balanced when 16 to 48 residues are above one half, and only a balanced window moves the gain, by one step in the sign of the agreements less the disagreements. An integer channel, or a fraction a few steps from one, never balances, so the gain holds there (review R9). A balanced window that would move the gain past 0 or 4095 is a calibration failure.

Lock is declared after 256 cycles in a row that each saw exactly one divided edge (sampled on the falling edge), with neither window flag set and the trim loop settled. Once locked, a window of 1024 cycles that does not hold exactly 1024 edges clears lock and raises lock_lost. In LOCKED, tune_low held 64 cycles steps the band up by one and tune_high down by one, and the loop is reacquired from the preset.

### 7.5 Co-simulation

benches/synth_ctrl_cosim.sv gives synth_ctrl one input and one output vector for d_cosim with Verilator, because vlnggen orders ports by width. Each vector must be 32 bits or less, because the ngspice shim builds its bit masks from a 32-bit integer. The vectors are listed below, most significant bit first.

| Vector | Bits |
|---|---|
| drive[20:0] | release[3:0], band[4:0], scenario[3:0], standby, reset, tune_high, tune_low, sense, early, divided, ref |
| word[31:0] | band[4:0], qvco_enable, swap, preset, loop_enable, icp[2:0], trim[3:0], divider_enable, p[3:0], code[9:0], lock |

The shim passes no plusargs, so a host inside the wrapper writes the registers after reset. The scenario bits select the channel script below, standby is copied to the control register when it changes, and the initial gain is the parameter GAIN (2464). The wrapper prints the status of the logic whenever it changes, as a line that starts with synth_ctrl. It also prints each count of the band search, band and count, as a line that starts with synth_ctrl_search.

| Scenario | Channel |
|---|---|
| 0 | N = 30.3 |
| 1 | N = 29.6 |
| 2 | N = 30.8 |
| 3 | N = 30.0 |
| 4 | N = 30.0 plus 3 steps |
| 5 | N = 29.6, then 30.8 written 4096 cycles after the first lock |
| 6 | N = 30.3, then 31.0 written at cycle 1000 and refused |
| 7 | N = 30.3, then 29.6 written during the first standby |
| 8 | N = 30.3, trim left toggling |
| 9 | N = 30.3 from reset, no channel write, started on drive band with release_cycles from drive release |

Scenario 9 serves the standby bench. In the first cycle after reset the wrapper writes the band into the sequencer's held band and sets its searched and waking flags by hierarchical reference, so the start after BIAS goes from SENSE to ALIGN as a wake does and the band search is not run. The other scenarios tie the release and band bits to zero.

`make rtl` builds build/rtl/synth_ctrl_cosim.so with vlnggen and --build-jobs 1.

## 8. Design failures

- The reset check of the testbench failed with known outputs. Icarus 13 reads $isunknown of a concatenation as unknown, so each output is now tested on its own.
- The first count window came from an adc_bridge on the reference and a dac_bridge. The dac_bridge did not always meet its own end-of-ramp breakpoint, so a window's area was off by up to 0.13%, and the aligned edges drifted by 190 ps over 64 counts. The window now comes from pulse sources of the reference's own timing.
- A pulse-source window with 50 ps ramps still lost up to 2e-3 cycles a window, because ngspice takes a backward Euler step after every breakpoint and its error on a ramp depends on the step before. With 10 fs ramps the end-of-ramp breakpoint was sometimes dropped, which left 2.5e-4 cycles. The count current now switches where two pulse sources start a ramp, which is exact to 1e-6 cycles.
- With the default reltol of 1e-3 the aligned edges showed a deviation of 2 ps that repeated with the residue. It was step placement on the buffered divided edge, and reltol = 1e-4 brings it to 0.04 ps at tt.
- With early one cycle late (early_late case) the LMS paired each early with the residue of the next count, and at N = 29.6 the gain walked the wrong way, from 2452 to 2323 in about 10000 cycles where one period is 2521, as the design review's R9 predicts. CONTROL bit 11 now pairs early one residue further back, and the case sets it.
- `sequence` is a SystemVerilog keyword, so the input of synth_ctrl that takes the buffer's sequence net is named sense.
- Verilator flagged reset as used both synchronously and asynchronously, because the divided-edge counters cleared from it directly. They now clear from a registered copy of reset.
- loop_enable first rose on the rising reference edge one cycle after the release. The PFD then missed that reference edge but caught the first feedback edge just after it, and started a whole period out (a swing of 4 V on the plant's tuning in the standby case of control_tb.sv). loop_enable now changes on the falling edge, half a period from both edges.
- The plant of control_tb.sv ran at a 1 ps resolution, which quantised the phase error and left a limit cycle of 50 ppm in lock. It now runs at 1 fs.
- In Icarus a continuous assignment that calls a function of plant variables is not evaluated again when they change, so the plant's window flags never rose. They are now set by a task wherever vtune moves.
- vlnggen names the library after the first .v source and the sources are .sv, so the library came out as .so. The Makefile renames it.
- A deck with both a .tran line and a .control block with run ran the transient twice in batch mode. The control_model.cir deck has no .control block.
- The cold start at 3.7875 GHz on the model locked on band 14 but read 170 ppm low, and 183 ppm low at N = 30.0 with the DTC code at 0. The model's divider added too few cycles a count. Each count took its 16 + P cycles as a current pulse of two 50 ps ramps, and ngspice integrates the first step after each ramp corner by backward Euler, which lost about 0.003 cycles a count at reltol 1e-5 (0.0003 at 1e-6). A closed loop on the model without the logic at N = 30.0 read -110 ppm at reltol 1e-5 and -9 ppm at 1e-6. The cycles now pass through a bucket that a conductance tops up to exactly 16 + P and another drains back to its idle level, so the count gets exactly the charge that leaves the bucket. The same loop then read +0.3 ppm, with under 1e-6 cycles a count unaccounted. The bucket costs about 20% more time points a reference period.
- The bucket first idled at 0 V, and its drain took about 75 time points a period, because the charge tolerance of a nearly empty capacitor is tight. It idles at 30 V, and the drain takes a few.
- After a wake TRACK went to LOCKED in its first cycle on the lock left from before the standby, because the restart from RELEASE clears lock one cycle later. LOCKED then also never raised the trim loop, which starts at cycle 512 of TRACK, so the trim loop and the LMS stayed off after every wake and an acquisition that failed after a wake had no time limit. The standby cases of control_tb.sv now check both, and they failed (listed misses) until TRACK ignored lock in its first cycle and LOCKED went on counting the cycles of TRACK to start the trim loop.
- The standby deck had both a .tran line and a .control block with run, so its transient ran twice. It now starts the transient in the control block.
- A band step by the window rule left trim_run set, so the trim loop and the LMS ran through the preset and the pull-in (review H4). On the RTL of commit 6c5825d the band_step_trim_15 and band_step_trim_0 cases each gave four listed misses: trim_run high during SETTLE, ALIGN and RELEASE, a trim failure at the end code during the pull-in, no lock again and a status bit. The band step now clears trim_run and restarts the trim loop and the LMS windows, and TRACK starts the trim loop at cycle 512.
- With the trim loop restarted at a band step, loss_of_lock failed with five listed misses. The oscillator moved by 200 MHz, the window rule stepped the band by one, and the plant's integrator sat at its 0 V rail while the proportional path held the phase about 3 ns off with no cycle slip. The restarted trim loop read early high in every window and walked to code 0, so the part went to FAILED with a trim cause instead of timing out the acquisition and searching again. Dropping only the windows with a cycle slip left the case failing, because the plant slipped no cycle. The trim loop now also drops every window in which tune_low or tune_high was set.
- FAILED entered from TRACK or LOCKED kept lock and loop_enable (review H5). On the RTL of commit 6c5825d the lms_rail case gave three listed misses: lock still high after the LMS failure, the loop still on with preset off, and lock still high 4000 cycles later. Every entry to FAILED now restarts the lock detector, drops loop_enable and sets preset.
- A wake after a failed calibration passed SENSE with searched set and enabled the loop on the failed band (review H6). On the RTL of commit 6c5825d failed_standby gave two listed misses: the loop was enabled after the wake, and the trim walked to code 0 and added the trim cause. A failed flag now returns the wake to FAILED until a new channel word.
- Only the cold start of wrong_sense set the wrong sense, so a sequencer that skipped the sense read at a wake passed every case (review H7). A copy of the RTL with the swap gated off at a wake (outside the project) gave the two listed misses of standby_other_sense and met every other check, so the case now holds that read.
- With the reference from a d_source of exact edges, the cold start on the model chose band 13 for 3.7875 GHz where band 14 is nearer. The wrapper's print of each search count showed 2037 and 2041 for band 14 and 2052 and 2050 for band 13, while the model's divided net held 2044 and 2059 edges over the same windows, so the logic's edge counter missed 3 to 9 edges a window. The same deck with the reference from a 1 ps pulse source through an adc_bridge counted 2044 and 2059 exactly, and chose band 14. The cause inside d_cosim was not traced. The logic bench keeps the pulse source. The standby bench keeps the d_source, because it runs no band search and in lock the divided edge sits near the rising reference edge, where no edge was missed (no loss of lock was raised in any standby run), and because the pulse source's breakpoints cost it about 25 CPU-seconds a run.
- The first feedback edge after a wake landed 352 ps late on the model at every corner, and 355 ps in the standby test of the behavioural model, against one oscillator period (264 ps). There were two causes. The bench rounded release_cycles from a first count at N, which gave 5 where the release latency is 5.7 periods (6.1 with the logic's 100 ps clock-to-output time). And the held P and its code span N plus the residue of the count before, so with a fixed release_cycles the edge moved with the residue held at standby by up to one period. With release_cycles at 6 and the old logic, standby times stepped over six reference cycles (the behavioural test's tuning, 2 us of standby, working tree on top of commit 1b96bc6) put the edge between 66 and 256 ps. The logic now takes one more period off the first count when the residue shown at the release is at least one half, and the bench sets release_cycles to the latency of the logic, divider and DTC at code 0, rounded to whole periods. The same six runs then read -100 to 140 ps. In control_tb.sv the standby cases now check the first feedback edge against the plant's latency. With the old logic the edge came 238 ps late in the standby case and 160 ps late in the two window cases (three listed misses), and with the new logic 26 and 104 ps early.

- At ss the standby bench asked for release_cycles 16 and the register held 15. With a held P of 14 and the residue's extra period, p - 15 - 1 wrapped to 14, so the first count ran 30 cycles instead of 16 and the first feedback edge came 3.6 ns before a reference edge (standby bench at ss, working tree on top of commit 2d99a17). p is now held at 0 when the shortening reaches past it, and the standby_release_past_p case of control_tb.sv checks the 16-cycle first count with release_cycles at 15. With the old logic that case read the first feedback edge 1526.5 ps after the reference edge against 2487.5 ps before it expected, a first count of 31 cycles (one listed miss, logic bench on the RTL and benches of commit c3f9774 with the old line of p), and with the new logic -2433.9 ps, inside the DTC code's period (0 misses in 168 checks, 145.4 CPU-seconds, commit c3f9774). The standby bench at ss now reads the first feedback edge 603 ps late and relock 2.058 us, against 2.842 us before (standby notes, Section 4).

## 9. Logic bench

The `logic` bench (benches/control.py, no process corner) runs three parts and prints logic.reset_unknowns, logic.checks and logic.failures. A failed check is printed as a listed miss and counts in failures.

1. The reset test (tests/synth_ctrl_reset_tb.sv) holds reset for four cycles with every input known, then samples every output at each of the eight addresses at the end of reset and in each of the 32 cycles after it. reset_unknowns is the number of outputs that were ever unknown (x or z).
2. The case testbench (benches/control_tb.sv) runs the RTL in Icarus around a discrete-time plant inside the testbench: an oscillator linear in band and vtune (28 to 31 MHz a band), a tri-state PFD, a pump into a proportional and integral path that corrects about 0.075 of the phase error a cycle, a DTC of 0.43 ps a code, and the arbiter with a trim step of 2.5 ps. The plant stands in for the analog blocks in this testbench only. Frequencies are taken as cycles over time across the last 256 counts.
3. The model case runs benches/control_model.cir in ngspice: the logic through d_cosim and Verilator (build/rtl/synth_ctrl_cosim.so) closes its loops around the behavioural synthesizer (model/synth_model.cir). The bench cannot measure the blocks within its CPU share, so the model's values are typed into benches/control.py with the tt runs they came from (schematic). One cold start at 3.7875 GHz runs to 150 us, because a run on the model costs about 0.8 CPU-seconds a simulated microsecond and a cold start alone takes about 127 us of band search and acquisition. The other cases run in part 2 only.

The cases of part 2 are listed below.

| Case | Set-up | Checked |
|---|---|---|
| registers | reset values | channel, control, icp table, trim and gain read back; icp 4 for every band forced into the sequencer, with the table off and on; a written table read by entry k for bands 4k to 4k + 3 |
| refused | words of 31.0, 29.5 and one step under 29.6, then 30.8 | refused with the old word kept and the bit raised; cleared by a write of one; 30.8 taken |
| cold_3700, cold_3787, cold_3850 | N = 29.6, 30.3, 30.8 from reset | lock, band nearest the target, vtune inside 0.6 to 1.9 V, within 10 ppm, gain within 1% of one period, no status, sense right |
| integer_30, near_integer | N = 30.0 and 30.0 plus 3 steps | lock, gain unchanged over 8000 cycles after lock |
| mismatch_plus, mismatch_minus | N = 29.6, pump zero 10 ps late or early | lock, trim moved toward the offset, gain within 1% |
| early_late | N = 29.6, early one cycle late, CONTROL bit 11 set | lock, gain within 1% |
| channel_change | 29.6 in lock, then 30.8 | lock cleared, relock on the band nearest 3.85 GHz within 10 ppm, no loss raised |
| loss_of_lock | 30.3 in lock, oscillator 200 MHz higher | lock_lost raised and kept, relock on the band nearest the new target |
| standby | 100 us of standby | band, trim, gain held, everything off; band kept through the wake, within 10 ppm 4 us after wake, first feedback edge within half a period of the plant's latency, LOCKED entered only on a lock declared after the wake, trim loop running again 600 cycles later, no status |
| standby_channel | 29.6 written during standby | search at wake, lock on the band nearest 3.70 GHz |
| standby_window | Kv 20 MHz/V, lock at 0.61 V, 30 mV droop, first feedback edge one period early | as standby |
| standby_window_held | as standby_window with tune_low held 200 cycles after wake | as standby, the band kept although tune_low was held past 64 cycles |
| standby_other_sense | as standby, the QVCO restarts in the other sense at wake | as standby, swap changed by the sense read at the wake and the sense right |
| standby_release_past_p | as standby, release_cycles 15 written at the wake | as standby, the first count held at 16 cycles (first feedback edge no earlier than the plant's latency, 16.5 periods and the DTC offset, and less than one period later) |
| window_step | tune_low forced 80 cycles in lock | band up by one, lock cleared and declared again |
| band_step_trim_15, band_step_trim_0 | N = 30.3, pump zero 17 ps late or 19 ps early, so trim settles at 15 or 0; tune_low forced 80 cycles in lock | trim settled at the end code before the step, band up by one, trim_run low from the step until cycle 512 of TRACK, lock again, trim loop running, no status |
| lms_rail | N = 29.6, DTC of 0.26 ps a code (one period needs gain 4158), gain loaded at 4060 | lock, then calibration failure with cause 010 and gain 4095, lock cleared, loop off and preset on, lock still clear 4000 cycles later in FAILED, no loss of lock |
| wrong_sense | first start in the wrong sense | swap set, sense right, lock |
| below_every_band, above_every_band | oscillator faster, slower than the target in every band | no lock, calibration failure from the band search at code 31, 0 |
| failed_standby | below_every_band, then 1000 cycles of standby and a wake | FAILED held over 15000 cycles after the wake, loop_enable and lock never high, preset on, causes still 001, band kept |
| trim_end | arbiter offset of 60 ps | no lock, trim at an end code, calibration failure from the trim |

The model case checks lock, the band nearest the target, the frequency within 10 ppm over the last microsecond, vtune inside the window and no status bit.

### 9.1 Results

The figures below come from `signoff sim signoff/dryquadsynth.toml logic` (run folder build/runs/logic, one core) on the working tree on top of commit 6c5825d. Parts 1 and 2 are RTL in Icarus, part 3 is the RTL in Verilator around the behavioural model with typed-in tt values (schematic).

| Figure | Value |
|---|---|
| logic.reset_unknowns | 0 |
| logic.checks | 159 |
| logic.failures | 0 |
| cpu_s, whole bench | 160.6 |
| cpu_s, ngspice run of the model case | 145.8 |
| user and system time of the signoff sim command | 153.9 and 8.1 s |

The same bench on commit 6a4595c, the logic merged with main (run folder build/runs/logic_merge), read the same 0 unknowns, 159 checks and 0 failures in 166.9 CPU-seconds.

Every case of part 2 met its checks. Their lock figures are listed below.

| Case | Band | vtune (V) | Error (ppm) | Gain | Trim |
|---|---|---|---|---|---|
| cold_3700 | 16 | 1.183 | 0.02 | 2521 | 8 |
| cold_3787 | 13 | 1.092 | -0.02 | 2464 | 8 |
| cold_3850 | 11 | 1.100 | -0.04 | 2424 | 8 |
| integer_30 | 15 | 1.500 | 0.01 | 2452, held | 7 |
| near_integer | 15 | 1.500 | 0.09 | 2452, held | 8 |
| mismatch_plus | 16 | 1.183 | 0.01 | 2521 | 12 |
| mismatch_minus | 16 | 1.183 | 0.00 | 2521 | 4 |
| early_late | 16 | 1.183 | 0.02 | 2521 | 8 |
| channel_change | 11 | 1.100 | -0.08 | 2423 | 8 |
| band_step_trim_15, after the step | 14 | 1.608 | -0.01 | 2461 | 14 |
| band_step_trim_0, after the step | 14 | 1.608 | -0.02 | 2453 | 1 |

In both band step cases the trim had settled at its end code (15 and 0) before the step, stayed stopped from the step to cycle 512 of TRACK, and settled one code inside after it. In lms_rail the gain reached 4095 after lock, the part entered FAILED with cause 010, and lock, loop_enable and lock_lost were low 4000 cycles later. In failed_standby the part returned to FAILED at the wake on band 31 with cause 001. In standby_other_sense swap was set by the sense read at the wake and the plant locked again 294 cycles after it.

One period is 2521 gain steps at 3.70 GHz, 2464 at 3.7875 GHz and 2424 at 3.85 GHz, and the initial gain is 2452. After 100 us of standby the plant locked again 294 cycles (2.35 us) after wake, and 344 cycles with the lock point at 0.61 V, a 30 mV droop and the first feedback edge one period early. The first feedback edge after the wake came 26 ps before the plant's expected latency in the standby case and 104 ps before it in the two window cases, against a limit of half a period (132 ps). tune_low was then held for 86 cycles after wake, and for 200 in the held variant, and the band did not move in either.

On the model the logic counted 2044 edges on band 14 and 2059 on band 13 in its neighbour comparison, kept band 14 (the nearest at 1.25 V) and declared lock at cycle 15738 (126 us) with no status bit, trim 7 and gain 2454. The mean of the model's frequency output over the last microsecond reads 3787.500 MHz (0.00 ppm at the printed resolution of 0.13 ppm), with vtune at 1.362 V as the typed-in tuning gives. The earlier reading of 170 ppm low was the model's divider (Section 8).

Not run on the model: every case other than the cold start at 3.7875 GHz, because each needs its own band search of about 120 us, about 100 CPU-seconds on the model, against the bench's share of 3 CPU-minutes. They run in part 2 only.

## 10. Standby bench with the logic

The standby bench (bench standby, row relock at 125 C) runs the logic through d_cosim and Verilator around the behavioural synthesizer in both of its wake runs (benches/standby_wake.cir). It fits the tuning of the band nearest 3.7875 GHz and measures the standby leakage on transistors as before (behavioural model notes, Section 4). The reference is a d_source of exact edges written by the bench (Section 8). The logic starts in scenario 9 on that band, with release_cycles set to the release latency of the logic (its 100 ps clock-to-output time in d_cosim), the divider and the DTC at code 0, rounded to whole oscillator periods at the target (6 at N = 30.3), and locks through the wake path from the preset. Standby is asked for at 12 us, at least 1 us after the first lock, and held for 100 us. The bench fails when lock was not declared 1 us before standby, when the band moves, when lock is not declared again after the wake, or when any of calibration_fail, lock_lost or word_refused was raised during the run.

The G3 case puts the lock point at 0.61 V, sets the leakage for a 30 mV droop and takes one more oscillator period off the first count than the release that best aligns the normal case's first edge, so its first feedback edge comes early. relock_us runs from the wake request to the end of the first 250 ns window of feedback edges after which the frequency stays within 10 ppm for at least 1 us, and is the worse of the two cases.

The figures below come from `signoff sim signoff/dryquadsynth.toml standby --corner ss` (then tt and ff) on the working tree on top of commit 1b96bc6. The band, lock voltage and leakage come from transistor runs on the schematic, the rest from the model with the logic's RTL.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock voltage (V) | 13, 1.123 | 7, 1.347 | 19, 1.339 |
| first lock (us) | 9.04 | 9.55 | 9.55 |
| first feedback edge after wake (ps) | 87.5 | 87.5 | 87.5 |
| up pulses in standby | 0 | 0 | 0 |
| droop over the standby (mV) | 0.18 | 0.33 | 0.18 |
| lock declared again after wake (us) | 2.36 | 2.36 | 2.36 |
| relock (us) | 1.570 | 1.570 | 1.570 |
| G3 first feedback edge (ps) | -173.2 | -172.9 | -174.4 |
| G3 droop (mV) | 30.8 | 30.8 | 30.8 |
| G3 longest tune_low after wake (cycles) | 67.3 | 64.3 | 82.3 |
| G3 lock declared again after wake (us) | 2.63 | 2.61 | 2.77 |
| G3 relock (us) | 1.922 | 1.922 | 1.946 |
| calibration_fail, lock_lost, word_refused in either case | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| relock_us (the worse) | 1.922 | 1.922 | 1.946 |
| model CPU, normal and G3 (s) | 24.8, 30.2 | 25.3, 25.3 | 31.2, 27.5 |
| bench CPU (s) | 128.2 | 110.8 | 156.0 |

The tt and ff runs shared the machine with other runs (load average up to 8.6), so their CPU times compare poorly with ss. In the G3 case tune_low stayed high for more than the window rule's 64 cycles after the wake at every corner (by a fraction of a cycle at ss), the band did not move and no status bit was raised, so the rule was held through the wake on the RTL.

The first feedback edge lands 87.5 ps late in the normal case at every corner, within one oscillator period (264 ps). The release latency is 6.06 periods and release_cycles is 6. At the bench's standby time the held residue is below one half, so the logic takes no extra period there and the 87.5 ps follow from release_cycles alone. The runs over six standby times in Section 8 show the effect of the residue. The G3 case takes release_cycles 7, one period more, so its edge comes 173 to 174 ps early.

Scenario 9 skips the band search by writing into the sequencer, so the standby bench shows neither the search nor a cold start. A cold start with the search costs about 100 CPU-seconds a run on the model, which two runs a corner cannot afford within the bench's 3 CPU-minutes. The logic bench runs one cold start on the model.
