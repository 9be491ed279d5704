# Divider design notes

## 1. Design

The divider is a chain of four 2/3 cells in the modular arrangement, so it divides by N = 16 + P with P = 8 p3 + 4 p2 + 2 p1 + p0. The first cell (cml_div23) runs from the 3.7 to 3.85 GHz tank and is npn13G2 current-mode logic on vdd. The other three (cmos_div23) are static CMOS latches on vdd_cmos. The last cell's mod_in is tied high by a kit tie cell. Only p0 and p1 change in use; p2 and p3 are held high for P = 13 to 15.

Each cell captures its mod_in on the clock edge that starts one of its output cycles, and then swallows one input period by holding its output high for one more period. A cell passes the captured modulus on as a window exactly one of its input periods long. Every half-period path inside a cell is then a single gate or latch, which is what lets the CMOS cells run at 1.93 GHz at the slow corner.

The cml_div23 clock input is AC-coupled through 31 fF with a 31 fF shunt to ground, so the tank swing is halved at the buffer bases and the tank DC level does not matter. A one-emitter buffer pair drives the clock pairs of the four latches. The input capacitance is 19.3 fF per pin (an AC analysis outside the benches, 3.35 to 4.2 GHz, tt, schematic). A 0.5 uA sink on one base gives a 10 mV offset, so that the cell has a defined state and a DC operating point when the clock stops.

The mod feedback from the first CMOS cell crosses two converters, which takes 300 to 450 ps. The CML cell therefore does not sample mod_in within one input period. out is taken from the CML master, half an input period ahead of q, and the end-of-cycle latch shuts on the edge that starts the next output cycle. mod_in then has about 2.5 input periods to arrive, and it must not arrive sooner than half a period after the launching edge. The bench prints both margins.

The CML-to-CMOS converter for out is an AC-coupled CMOS inverter chain. Its input is biased from the average of its own output through two RC poles, which holds the clk1 duty cycle near 51% at every corner and keeps the ripple after a swallow small. mod_in and p enter the CML cell through npn pairs whose bases take CMOS levels directly. The CML cell has no previous cell to feed, so its mod_out is held low by a kit tie cell.

div is the first CMOS cell's mod_out through a kit buffer. Its rising edge follows one clk1 edge, which the CML master sets from a single input edge, and it stays high for one clk1 period (two or three input periods), which leaves the DTC room for slow edges.

While enable is low the tail mirror gates are grounded, the CML current and the converter currents are cut, out is held low, and every CMOS cell clears q and its window with its clock held low. After enable rises, the first div edge follows after about 15 ns at tt and 20 ns at ss, because the CML tails and the converter bias settle first. The first count after a release is not part of the bench's judgement.

## 2. Cells

The cells and the power they draw are listed below (divider bench, tt, schematic).

| Cell | Supply | Contents | Power |
|---|---|---|---|
| cml_div23 | vdd, vdd_cmos | input coupling, clock buffer, four CML latches (0.4 mA each), mod_in and p converters, out converter | 7.1 mW on vdd |
| cmos_div23, three | vdd_cmos | four static latches with keepers, clear devices, output inverters | 0.6 mW with the converters and div buffer |

## 3. Results

The divider bench feeds a 3.85 GHz differential sine of 0.35 V peak on vdd through 150 ohm a side. P steps through 13, 13, 14, 13, 15, 14, 14, 15, 15, which holds every ordered pair once, half an output period after each div edge, and div drives a kit inverter and 10 fF. The figures below are from the schematic; 18 counts are judged after two counts of warm-up.

| Figure | tt | ss | ff |
|---|---|---|---|
| count_error | 0 | 0 | 0 |
| mod_setup_slack_ps | 302 | 179 | 395 |
| mod_hold_slack_ps | 252 | 395 | 153 |
| delay_ps | 548 | 701 | 434 |
| delay_spread_ps | 0.59 | 1.76 | 0.97 |
| power_mw | 7.66 | 6.81 | 8.59 |
| CPU time (one core) | 7.1 min | 6.5 min | 7.8 min |

delay_ps runs from the rising input crossing that ends a count to the div rising edge. The same deck was also run outside sign-off at 4.2 GHz at tt (count_error 0, setup 248 ps, hold 263 ps) and at the fast, cold, low-supply crossing (ff models, -40 C, 2.375 V and 1.14 V) at 3.85 GHz (count_error 0, setup 334 ps, hold 207 ps), each over 9 counts. No frequency sweep was run, and ss was not run at 4.2 GHz.

## 4. Limitations

A deck that starts with enable high finds no operating point, because the AC-coupled out converter then rests at its trip point and half-opens every CMOS latch. Decks must start with enable low and release it, as the divider bench does. cml_div23 alone converges with enable high.

The first output cycles after a release depend on the settling of the CML tails and of the out converter bias, about 15 to 20 ns.

The divider fails at the slow, cold, low-supply crossing (ss models, -40 C, 2.375 V and 1.14 V; decks run outside sign-off on the schematic, driven by the QVCO's tank and by a sine source): the out converter of cml_div23 does not follow there, so div does not toggle and the loop cannot lock.

## 5. Design failures

The reference sink of the single-ended CML inputs was first an lv nmos with 2.3 V on its drain. It drew 40% more than its mirror and was overstressed. An hv nmos cascode now takes the drop.

The first CML cell found no DC operating point with mod_in and p high, because the AC-coupled clock is balanced at DC and the latch loops have no settled state. A 10 mV offset on one buffer base fixed it.

In the first CMOS cell design the end-of-cycle latch combined mod_in with q, which changed in the same clock phase, and the first cell lost its swallow at tt. The latch was changed to take only held states.

The first measurement at tt put mod_in at the CML latch 490 ps after q, later than the mid-period sample of the first CML design (390 ps). The count was right only because the window landed one cycle late. The converter (190 ps) and the first CMOS cell (300 ps to mod_in) were too slow for a sample within 1.5 input periods at ss. The CML cell now takes out from the master and samples at the start of the next output cycle, which gives about 2.5 periods.

With the mid-period structure the first CMOS cell swallowed twice at ss when P was 14 or 15, because its half-period swallow path did not settle. The CMOS cell was rebuilt to capture at the cycle start and to swallow by holding q high, so every half-period path is one gate.

A five-transistor differential receiver took 190 ps from q to out at tt. It was replaced by an AC-coupled inverter chain.

The inverter chain biased at its own trip point gave clk1 a 70/30 duty cycle at ss. Biasing it from the average of its output fixed the duty cycle, but with one RC pole the ripple after each swallow shortened the next clk1 pulse to 170 ps, and the first CMOS cell miscounted at ss. A second RC pole removed the ripple. A replica trip-point bias was also tried and gave a 30/70 duty cycle at tt, because the later stages switch at other levels.

A DC-coupled converter for the CML cell's mod_out (followers, a resistor shift and thick-gate nmos) took about 250 ps and only fed a port with no load in the divider. It was removed and mod_out is tied low.
