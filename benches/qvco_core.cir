* qvco_core.cir: drawn QVCO core with its coils and loads, one band and start sense
* ------------------------------------------------------------------------------
* qvco_core.cir            drawn QVCO core with its coils and loads
* ------------------------------------------------------------------------------

.include corner.spice
.include case.spice

* ==============================================================================
* Supplies and bias feeds
* ==============================================================================

Vdd         vdd           0  {vdd}
Vcmos       vdd_cmos      0  {vdd_cmos}

* bias_var is a voltage over a kit rppd, as the bias block gives it, so the
* varactor string follows the rppd corner as it does in the synthesizer.
Vgap        gap           0  1.06
XRgap       gap gap_sense 0  rppd         w=0.5u l=104.6u
Vgap_sense  gap_sense     0  0

Itail       tail_ref      0  200u
XMtail_ref  tail_ref tail_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMtail_out  bias_tail tail_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Fvar        var_ref       0  Vgap_sense 1
XMvar_ref   var_ref var_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMvar_out   bias_var var_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Ibuf        buf_ref       0  100u
XMbuf_ref   buf_ref buf_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbuf_out   bias_buf buf_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Icml        cml_ref       0  100u
XMcml_ref   cml_ref cml_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMcml_out   bias_cml cml_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ==============================================================================
* Controls through kit buffers
* ==============================================================================

Vband0      set_band0     0  {vdd_cmos*bit0}
Vband1      set_band1     0  {vdd_cmos*bit1}
Vband2      set_band2     0  {vdd_cmos*bit2}
Vband3      set_band3     0  {vdd_cmos*bit3}
Vband4      set_band4     0  {vdd_cmos*bit4}
Xband0      band0 set_band0 vdd_cmos 0 sg13g2_buf_2
Xband1      band1 set_band1 vdd_cmos 0 sg13g2_buf_2
Xband2      band2 set_band2 vdd_cmos 0 sg13g2_buf_2
Xband3      band3 set_band3 vdd_cmos 0 sg13g2_buf_2
Xband4      band4 set_band4 vdd_cmos 0 sg13g2_buf_2
Venable     set_enable    0  {vdd_cmos}
Xenable     enable set_enable vdd_cmos 0 sg13g2_buf_2
Xswap       swap vdd_cmos 0 sg13g2_tielo

* vtune through 10 ohm onto 2 pF, about the loop filter's C2
* The three levels give the probes' plateaus. A case holds all three equal.
Vtune       set_vtune     0  pwl(0 {vtune1} {step2} {vtune1} {step2+slew} {vtune2}
+                                {step3} {vtune2} {step3+slew} {vtune3})
Rtune       set_vtune vtune  10
Ctune       vtune         0  2p

* ==============================================================================
* Oscillator and its loads
* ==============================================================================

Xqvco       tank_ip tank_in tank_qp tank_qn vtune band0 band1 band2 band3 band4 enable
+           bias_tail bias_var bias_buf vdd vdd_cmos 0 qvco

* first divider cell on the I tank, dividing by two
Xdiv        tank_ip tank_in div_p div_mod div_out div_mod_out enable bias_cml vdd vdd_cmos 0 cml_div23
Xdiv_p      div_p vdd_cmos 0 sg13g2_tielo
Xdiv_mod    div_mod vdd_cmos 0 sg13g2_tielo
Xw_div      div_out 0 cparasitic c=10f

* I/Q buffers, each output loaded as in the synthesizer
Xbuffer     tank_ip tank_in tank_qp tank_qn swap lo_ip lo_in lo_qp lo_qn sequence enable vdd_cmos 0 iq_buffer
Xload_ip    next_ip lo_ip vdd_cmos 0 sg13g2_inv_4
Xload_in    next_in lo_in vdd_cmos 0 sg13g2_inv_4
Xload_qp    next_qp lo_qp vdd_cmos 0 sg13g2_inv_4
Xload_qn    next_qn lo_qn vdd_cmos 0 sg13g2_inv_4
Xw_lo_ip    lo_ip 0 cparasitic c=40f
Xw_lo_in    lo_in 0 cparasitic c=40f
Xw_lo_qp    lo_qp 0 cparasitic c=40f
Xw_lo_qn    lo_qn 0 cparasitic c=40f

* tank wiring to the divider and buffers
Xw_tank_ip  tank_ip 0 cparasitic c=15f
Xw_tank_in  tank_in 0 cparasitic c=15f
Xw_tank_qp  tank_qp 0 cparasitic c=15f
Xw_tank_qn  tank_qn 0 cparasitic c=15f

* ==============================================================================
* Start kicks
* ==============================================================================

* Every tank node carries one kick device, so the loads stay alike. sense
* +1 pulls tank_ip first, -1 tank_in, and core Q follows a quarter period later.
XMkick_ip   tank_ip kick_ip 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkick_in   tank_in kick_in 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkick_qp   tank_qp kick_q  0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkick_qn   tank_qn 0       0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vkick_ip    kick_ip       0  pwl(0 0 50p 0 60p {vdd*(1+sense)/2} 90p {vdd*(1+sense)/2} 100p 0)
Vkick_in    kick_in       0  pwl(0 0 50p 0 60p {vdd*(1-sense)/2} 90p {vdd*(1-sense)/2} 100p 0)
Vkick_q     kick_q        0  pwl(0 0 {50p+quarter} 0 {60p+quarter} {vdd} {90p+quarter} {vdd} {100p+quarter} 0)

* ==============================================================================
* Analysis
* ==============================================================================

.option method=trap
.option klu
.nodeset v(xqvco.xcore.tail_i)=1.0 v(xqvco.xcore.tail_q)=1.0
.save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(sequence)
.tran {step} 20n 0 {step}

.end
