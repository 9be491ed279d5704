* ------------------------------------------------------------------------------
* model_qvco.inc           QVCO with its real loads for the model decks
* ------------------------------------------------------------------------------

* Needs .param b0 .. b4 (band bits), vtune, tune_step and tune_at, the
* corner's vdd and vdd_cmos, and the coil and qvco levels included before it.
* The fixture matches the QVCO benches: hv pmos bias mirrors, the first
* divider cell on I, the I/Q buffers with kit inverters and 40 fF on every
* output.

* ==============================================================================
* Supplies and bias feeds
* ==============================================================================

Vdd      vdd      0        {vdd}
Vcmos    vdd_cmos 0        {vdd_cmos}

Itail    tail_ref 0        200u
XMtr     tail_ref tail_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMto     bias_tail tail_ref vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* bias_var as the bias block gives it, a voltage over an rppd, 20 uA at tt
Vgap     gap      0        1.06
XRgap    gap      gap_sense 0 rppd w=0.5u l=104.6u
Vgap_s   gap_sense 0       0
Fvar     var_ref  0        Vgap_s 1
XMvr     var_ref  var_ref  vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMvo     bias_var var_ref  vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Ibuf     buf_ref  0        100u
XMbr     buf_ref  buf_ref  vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbo     bias_buf buf_ref  vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Icml     cml_ref  0        100u
XMcr     cml_ref  cml_ref  vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMco     bias_cml cml_ref  vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ==============================================================================
* Controls through kit buffers
* ==============================================================================

Vband0   set0     0        {vdd_cmos*b0}
Vband1   set1     0        {vdd_cmos*b1}
Vband2   set2     0        {vdd_cmos*b2}
Vband3   set3     0        {vdd_cmos*b3}
Vband4   set4     0        {vdd_cmos*b4}
Xband0   band0    set0     vdd_cmos 0 sg13g2_buf_2
Xband1   band1    set1     vdd_cmos 0 sg13g2_buf_2
Xband2   band2    set2     vdd_cmos 0 sg13g2_buf_2
Xband3   band3    set3     vdd_cmos 0 sg13g2_buf_2
Xband4   band4    set4     vdd_cmos 0 sg13g2_buf_2
Venable  set_on   0        {vdd_cmos}
Xenable  enable   set_on   vdd_cmos 0 sg13g2_buf_2
Xswap    swap     vdd_cmos 0 sg13g2_tielo

* vtune through 10 ohm onto 2 pF, about the loop filter's C2, stepping by
* tune_step over 50 ps at tune_at
Vtune    set_tune 0        pwl(0 {vtune} {tune_at} {vtune} {tune_at+50p} {vtune+tune_step})
Rtune    set_tune vtune    10
Ctune    vtune    0        2p

* ==============================================================================
* Oscillator and loads
* ==============================================================================

Xqvco    tank_ip tank_in tank_qp tank_qn vtune band0 band1 band2 band3 band4 enable
+        bias_tail bias_var bias_buf vdd vdd_cmos 0 qvco

Xdiv     tank_ip tank_in div_p div_mod div_out div_mod_out enable bias_cml vdd vdd_cmos 0 cml_div23
Xdiv_p   div_p    vdd_cmos 0 sg13g2_tielo
Xdiv_mod div_mod  vdd_cmos 0 sg13g2_tielo
Xw_div   div_out  0        cparasitic c=10f

Xbuffer  tank_ip tank_in tank_qp tank_qn swap lo_ip lo_in lo_qp lo_qn sequence enable vdd_cmos 0 iq_buffer
Xl_ip    n_ip     lo_ip    vdd_cmos 0 sg13g2_inv_4
Xl_in    n_in     lo_in    vdd_cmos 0 sg13g2_inv_4
Xl_qp    n_qp     lo_qp    vdd_cmos 0 sg13g2_inv_4
Xl_qn    n_qn     lo_qn    vdd_cmos 0 sg13g2_inv_4
Xw_lip   lo_ip    0        cparasitic c=40f
Xw_lin   lo_in    0        cparasitic c=40f
Xw_lqp   lo_qp    0        cparasitic c=40f
Xw_lqn   lo_qn    0        cparasitic c=40f

Xw_tip   tank_ip  0        cparasitic c=15f
Xw_tin   tank_in  0        cparasitic c=15f
Xw_tqp   tank_qp  0        cparasitic c=15f
Xw_tqn   tank_qn  0        cparasitic c=15f

.nodeset v(xqvco.xcore.tail_i)=1.0 v(xqvco.xcore.tail_q)=1.0
