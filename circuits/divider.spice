* ------------------------------------------------------------------------------
* divider.spice            divide-by-29-to-31 chain of four 2/3 cells
* ------------------------------------------------------------------------------

* ==============================================================================
* Divider
* ==============================================================================

.subckt divider clk_p clk_n p0 p1 p2 p3 div enable bias_cml vdd vdd_cmos vss

* cells, fastest first
X0    clk_p clk_n p0 mod1 clk1 mod0 enable bias_cml vdd vdd_cmos vss cml_div23
X1    clk1 p1 mod2 clk2 mod1 enable vdd_cmos vss                      cmos_div23
X2    clk2 p2 mod3 clk3 mod2 enable vdd_cmos vss                      cmos_div23
X3    clk3 p3 high clk4 mod3 enable vdd_cmos vss                      cmos_div23
Xhigh high vdd_cmos vss                                               sg13g2_tiehi

* div is the first CMOS cell's mod_out. Its rising edge follows a single clk1
* edge, which the CML master sets from one input edge, and it stays high for one
* clk1 period (two or three input periods), long enough for the DTC's slow edges.
Xdiv  div mod1 vdd_cmos vss                                           sg13g2_buf_2

* wires between cells, 40 um next to the CML cell, 20 um elsewhere
Xw1   clk1 vss cparasitic c=4f
Xw2   mod1 vss cparasitic c=4f
Xw3   clk2 vss cparasitic c=2f
Xw4   mod2 vss cparasitic c=2f
Xw5   clk3 vss cparasitic c=2f
Xw6   mod3 vss cparasitic c=2f
Xw7   div  vss cparasitic c=2f

.ends divider
