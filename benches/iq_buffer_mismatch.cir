* iq_buffer_mismatch.cir: I/Q phase added by iq_buffer under mismatch
* ------------------------------------------------------------------------------
* iq_buffer_mismatch.cir   I/Q phase added by iq_buffer under mismatch
* ------------------------------------------------------------------------------

.param freq=3.85e9 amplitude=0.35 rise=0.5n stop=8n step=2p

* ==============================================================================
* One buffer on quadrature tank sources, outputs loaded as in synth
* ==============================================================================

* Q lags I by a quarter period at the pins. The amplitude grows with time
* constant rise, so both sides of a path start alike.
.subckt tank_buffer lo_ip lo_in lo_qp lo_qn sequence vdd_cmos load vss
Vip  s_ip e_ip sin(2.5 {amplitude} {freq} 0 0 0)
Vipe e_ip vss  sin(0 {-amplitude} {freq} 0 {1/rise} 0)
Vin  s_in e_in sin(2.5 {-amplitude} {freq} 0 0 0)
Vine e_in vss  sin(0 {amplitude} {freq} 0 {1/rise} 0)
Vqp  s_qp e_qp sin(2.5 {amplitude} {freq} {0.25/freq} 0 0)
Vqpe e_qp vss  sin(0 {-amplitude} {freq} {0.25/freq} {1/rise} 0)
Vqn  s_qn e_qn sin(2.5 {-amplitude} {freq} {0.25/freq} 0 0)
Vqne e_qn vss  sin(0 {amplitude} {freq} {0.25/freq} {1/rise} 0)
Rip  s_ip i_p  150
Rin  s_in i_n  150
Rqp  s_qp q_p  150
Rqn  s_qn q_n  150

Xbuffer i_p i_n q_p q_n vss lo_ip lo_in lo_qp lo_qn sequence vdd_cmos vdd_cmos vss iq_buffer

Xload1 next_ip lo_ip load vss sg13g2_inv_4
Xload2 next_in lo_in load vss sg13g2_inv_4
Xload3 next_qp lo_qp load vss sg13g2_inv_4
Xload4 next_qn lo_qn load vss sg13g2_inv_4
Xwire1 lo_ip vss cparasitic c=40f
Xwire2 lo_in vss cparasitic c=40f
Xwire3 lo_qp vss cparasitic c=40f
Xwire4 lo_qn vss cparasitic c=40f
.ends tank_buffer

* ==============================================================================
* Four buffers, each with its own mismatch draw
* ==============================================================================

* the loads have their own supply, so supply_current is the buffers' alone
Vsupply vdd_cmos 0 {vdd_cmos}
Vload   load     0 {vdd_cmos}
X1 ip1 in1 qp1 qn1 sequence1 vdd_cmos load 0 tank_buffer
X2 ip2 in2 qp2 qn2 sequence2 vdd_cmos load 0 tank_buffer
X3 ip3 in3 qp3 qn3 sequence3 vdd_cmos load 0 tank_buffer
X4 ip4 in4 qp4 qn4 sequence4 vdd_cmos load 0 tank_buffer

.option method=trap
.tran {step} {stop} 0 {step}
.meas tran supply_current avg i(Vsupply) from=5.5n to=8n
.control
set wr_singlescale
run
wrdata outputs.txt v(ip1) v(in1) v(qp1) v(qn1) v(ip2) v(in2) v(qp2) v(qn2) v(ip3) v(in3) v(qp3) v(qn3) v(ip4) v(in4) v(qp4) v(qn4)
.endc
.end
