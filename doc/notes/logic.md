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

The behavioural oscillator and divider of the settling run emit only the divided edge, so the time step follows the reference. A node counts oscillator cycles (1 V a cycle): a current f(vtune) C charges 1 pF, with f a polynomial fitted to the oscillator's bench. Once a reference period, in a window after the rising edge of the reference source and before its falling edge, a current of (16 + P) C / span is taken off, with P read from the four p nets at vdd_cmos / 2. The window thus reads the P left on the falling edge before, which is the P that the transistor divider reads at the edge opening the count. Windows start in the second reference cycle, after the logic's first falling edge has set P. The divided edge is the count crossing f(vtune) x delay, shaped by tanh into a 1.2 V edge and driven through a kit sg13g2_buf_2. The count starts so that the first divided edge lands at start_phase. The tuning pin is loaded by 100 fF by default. These elements are ideal and stand in for the oscillator and divider in benches only.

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
| vtune_load | 100 fF | estimate of the oscillator's tuning pin |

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

## 7. Rules for the control logic not built yet

The sequencer, band search, LMS and lock detection are not built yet. Two rules
for them come from cases worked through the plan, and the logic bench must
hold a case for each.

1. The sequencer restarts from the band search after a changed channel word,
   and after loss of lock. A word written during standby takes effect at wake,
   which then restarts from the band search rather than from the held band. A
   step from N = 29.6 to N = 30.8 in lock must end locked at 3850 MHz.
2. Lock detection raises a calibration failure when the arbiter trim sits at
   code 0 or 15 with early unbalanced over its window. Trim starts at code 8,
   which sits on the pump's own zero because the fb side of the arbiter
   carries a fixed bank, so trim reaches both signs of the lock offset that a
   pump mismatch within 2% gives.

## 8. Design failures

- The reset check of the testbench failed with known outputs. Icarus 13 reads $isunknown of a concatenation as unknown, so each output is now tested on its own.
- The first count window came from an adc_bridge on the reference and a dac_bridge. The dac_bridge did not always meet its own end-of-ramp breakpoint, so a window's area was off by up to 0.13%, and the aligned edges drifted by 190 ps over 64 counts. The window now comes from pulse sources of the reference's own timing.
- A pulse-source window with 50 ps ramps still lost up to 2e-3 cycles a window, because ngspice takes a backward Euler step after every breakpoint and its error on a ramp depends on the step before. With 10 fs ramps the end-of-ramp breakpoint was sometimes dropped, which left 2.5e-4 cycles. The count current now switches where two pulse sources start a ramp, which is exact to 1e-6 cycles.
- With the default reltol of 1e-3 the aligned edges showed a deviation of 2 ps that repeated with the residue. It was step placement on the buffered divided edge, and reltol = 1e-4 brings it to 0.04 ps at tt.
