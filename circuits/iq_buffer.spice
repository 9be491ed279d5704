* ------------------------------------------------------------------------------
* iq_buffer.spice         CML-to-CMOS I/Q buffers with swap and sense
* ------------------------------------------------------------------------------

* ==============================================================================
* Top level
* ==============================================================================

.subckt iq_buffer i_p i_n q_p q_n swap lo_ip lo_in lo_qp lo_qn sequence enable vdd_cmos vss

* paths
XI     i_p i_n lo_ip lo_in tied_high tied_low enable_b head vdd_cmos vss  iq_buffer_path
XQ     q_p q_n lo_qp lo_qn swap_b swap enable_b head vdd_cmos vss         iq_buffer_path

* enable
XE1    enable_b enable vss vss                sg13_lv_nmos  w=0.5u l=0.13u ng=1    as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; static
XE2    enable_b enable vdd_cmos vdd_cmos      sg13_lv_pmos  w=1u l=0.13u ng=1      as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; static
XE3    head enable_b vdd_cmos vdd_cmos        sg13_lv_pmos  w=32u l=0.13u ng=16    as=6.68p ad=6.08p ps=42.68u pd=38.08u    ; as wide as the four pmos it feeds
XW1    enable_b vss                           cparasitic    c=3f                                                            ; to both paths
XW2    head vss                               cparasitic    c=5f                                                            ; to both paths

* Every crossbar gate line is decoupled, and the tied I lines go through a
* resistor as the Q lines go through their drivers. A gate line that moves by
* 1 mV shifts the crossbar delay by about 0.3 degree at ss, so the I and Q
* lines must ripple and settle alike.
XS1    swap_b swap vss vss                    sg13_lv_nmos  w=1u l=0.13u ng=1      as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; about 2 kohm, like the I ties
XS2    swap_b swap vdd_cmos vdd_cmos          sg13_lv_pmos  w=2u l=0.13u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; about 2 kohm, like the I ties
XR1    vdd_cmos tied_high vss                 rppd          w=0.5u l=4u                                                     ; 2 kohm, near the swap driver
XR2    tied_low vss vss                       rppd          w=0.5u l=4u                                                     ; 2 kohm, near the swap driver
XD1    swap vss                               cap_cmim      w=12u l=12u                                                     ; 216 fF, 100 ohm at twice the carrier
XD2    swap_b vss                             cap_cmim      w=12u l=12u                                                     ; 216 fF, 100 ohm at twice the carrier
XD3    tied_high vss                          cap_cmim      w=12u l=12u                                                     ; 216 fF, 100 ohm at twice the carrier
XD4    tied_low vss                           cap_cmim      w=12u l=12u                                                     ; 216 fF, 100 ohm at twice the carrier
XW3    swap vss                               cparasitic    c=5f                                                            ; to both paths
XW4    swap_b vss                             cparasitic    c=5f                                                            ; to both paths
XW5    tied_high vss                          cparasitic    c=5f                                                            ; local
XW6    tied_low vss                           cparasitic    c=5f                                                            ; local

* ==============================================================================
* Sense of rotation
* ==============================================================================

* Every output carries the same tap and every tap the same gate load, so the
* outputs stay matched. The data goes through one stage (tap_qn) and the clocks
* through two, so the first latch closes one gate delay after its data has
* settled at every corner.
XT1    tap_ip lo_ip vss vss                   sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u pd=2.18u    ; small load on the output
XT2    tap_ip lo_ip vdd_cmos vdd_cmos         sg13_lv_pmos  w=1.5u l=0.13u ng=1    as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; 2x for equal edges
XT3    tap_in lo_in vss vss                   sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u pd=2.18u    ; small load on the output
XT4    tap_in lo_in vdd_cmos vdd_cmos         sg13_lv_pmos  w=1.5u l=0.13u ng=1    as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; 2x for equal edges
XT5    tap_qp lo_qp vss vss                   sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u pd=2.18u    ; small load on the output
XT6    tap_qp lo_qp vdd_cmos vdd_cmos         sg13_lv_pmos  w=1.5u l=0.13u ng=1    as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; 2x for equal edges
XT7    tap_qn lo_qn vss vss                   sg13_lv_nmos  w=0.75u l=0.13u ng=1   as=0.255p ad=0.255p ps=2.18u pd=2.18u    ; small load on the output
XT8    tap_qn lo_qn vdd_cmos vdd_cmos         sg13_lv_pmos  w=1.5u l=0.13u ng=1    as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; 2x for equal edges
XB1    clock tap_ip vss vss                   sg13_lv_nmos  w=1u l=0.13u ng=1      as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; same gate load as the latch data input
XB2    clock tap_ip vdd_cmos vdd_cmos         sg13_lv_pmos  w=2u l=0.13u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; 2x for equal edges
XB3    clock_b tap_in vss vss                 sg13_lv_nmos  w=1u l=0.13u ng=1      as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; same as clock
XB4    clock_b tap_in vdd_cmos vdd_cmos       sg13_lv_pmos  w=2u l=0.13u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; same as clock
XB5    dummy tap_qp vss vss                   sg13_lv_nmos  w=1u l=0.13u ng=1      as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; matches the latch load on tap_qn
XB6    dummy tap_qp vdd_cmos vdd_cmos         sg13_lv_pmos  w=2u l=0.13u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; matches the latch load on tap_qn
XW7    tap_ip vss                             cparasitic    c=2f                                                            ; local
XW8    tap_in vss                             cparasitic    c=2f                                                            ; local
XW9    tap_qp vss                             cparasitic    c=2f                                                            ; local
XW10   tap_qn vss                             cparasitic    c=2f                                                            ; local
XW11   clock vss                              cparasitic    c=2f                                                            ; local
XW12   clock_b vss                            cparasitic    c=2f                                                            ; local
XW13   dummy vss                              cparasitic    c=2f                                                            ; local

* sample follows lo_qn while clock is low and holds from its rising edge
XL1    sample_up tap_qn vdd_cmos vdd_cmos     sg13_lv_pmos  w=2u l=0.13u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; 2x for equal edges
XL2    sample clock sample_up vdd_cmos        sg13_lv_pmos  w=2u l=0.13u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; 2x for equal edges
XL3    sample clock_b sample_down vss         sg13_lv_nmos  w=1u l=0.13u ng=1      as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; settles within a gate delay
XL4    sample_down tap_qn vss vss             sg13_lv_nmos  w=1u l=0.13u ng=1      as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; settles within a gate delay

* held, the complement of sample, passes while clock is high
XL5    held_up sample vdd_cmos vdd_cmos       sg13_lv_pmos  w=2u l=0.13u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; 2x for equal edges
XL6    held clock_b held_up vdd_cmos          sg13_lv_pmos  w=2u l=0.13u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; 2x for equal edges
XL7    held clock held_down vss               sg13_lv_nmos  w=1u l=0.13u ng=1      as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; as the first latch
XL8    held_down sample vss vss               sg13_lv_nmos  w=1u l=0.13u ng=1      as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; as the first latch
XW14   sample vss                             cparasitic    c=2f                                                            ; local
XW15   held vss                               cparasitic    c=2f                                                            ; local

* sequence, the complement of held, cleared when disabled
XN1    sequence_up held vdd_cmos vdd_cmos     sg13_lv_pmos  w=2u l=0.13u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; drives a logic input
XN2    sequence enable_b sequence_up vdd_cmos sg13_lv_pmos  w=2u l=0.13u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; drives a logic input
XN3    sequence held vss vss                  sg13_lv_nmos  w=1u l=0.13u ng=1      as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; drives a logic input
XN4    sequence enable_b vss vss              sg13_lv_nmos  w=1u l=0.13u ng=1      as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; clears sequence when disabled
XW16   sequence vss                           cparasitic    c=3f                                                            ; to the pin

.ends iq_buffer

* ==============================================================================
* One path: self-biased input, crossbar, output taper
* ==============================================================================

.subckt iq_buffer_path in_p in_n out_a out_b straight crossed enable_b head vdd_cmos vss

* input coupling and self-bias
XC1    in_p gate_p                            cap_cmim      w=8u l=8u                                                       ; 96 fF, 0.85 of the swing reaches the gate
XC2    in_n gate_n                            cap_cmim      w=8u l=8u                                                       ; 96 fF, 0.85 of the swing reaches the gate
XR1    gate_p first_p vss                     rppd          w=0.5u l=50u                                                    ; 26 kohm, settles within 10 ns
XR2    gate_n first_n vss                     rppd          w=0.5u l=50u                                                    ; 26 kohm, settles within 10 ns
XW1    in_p vss                               cparasitic    c=3f                                                            ; pin wire
XW2    in_n vss                               cparasitic    c=3f                                                            ; pin wire
XW3    gate_p vss                             cparasitic    c=3f                                                            ; bottom plate and wire
XW4    gate_n vss                             cparasitic    c=3f                                                            ; bottom plate and wire

* first stage, parked low when disabled
XM1    first_p gate_p vss vss                 sg13_lv_nmos  w=4u l=0.13u ng=2      as=1.36p ad=0.76p ps=9.36u pd=4.76u      ; input load near 21 fF a pin
XM2    first_p gate_p head vdd_cmos           sg13_lv_pmos  w=8u l=0.13u ng=4      as=2.12p ad=1.52p ps=14.12u pd=9.52u     ; 2x, balanced edges
XM3    first_p enable_b vss vss               sg13_lv_nmos  w=0.3u l=0.13u ng=1    as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; parks the node when off
XM4    first_n gate_n vss vss                 sg13_lv_nmos  w=4u l=0.13u ng=2      as=1.36p ad=0.76p ps=9.36u pd=4.76u      ; input load near 21 fF a pin
XM5    first_n gate_n head vdd_cmos           sg13_lv_pmos  w=8u l=0.13u ng=4      as=2.12p ad=1.52p ps=14.12u pd=9.52u     ; 2x, balanced edges
XM6    first_n enable_b vss vss               sg13_lv_nmos  w=0.3u l=0.13u ng=1    as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; parks the node when off
XW5    first_p vss                            cparasitic    c=2f                                                            ; local
XW6    first_n vss                            cparasitic    c=2f                                                            ; local

* gain to the rails, then a stage strong enough for the crossbar
XM7    second_p first_p vss vss               sg13_lv_nmos  w=2u l=0.13u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; fanout 0.5 from the first stage
XM8    second_p first_p vdd_cmos vdd_cmos     sg13_lv_pmos  w=4u l=0.13u ng=2      as=1.36p ad=0.76p ps=9.36u pd=4.76u      ; 2x for equal edges
XM9    second_n first_n vss vss               sg13_lv_nmos  w=2u l=0.13u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; fanout 0.5 from the first stage
XM10   second_n first_n vdd_cmos vdd_cmos     sg13_lv_pmos  w=4u l=0.13u ng=2      as=1.36p ad=0.76p ps=9.36u pd=4.76u      ; 2x for equal edges
XM11   third_p second_p vss vss               sg13_lv_nmos  w=3u l=0.13u ng=2      as=1.02p ad=0.57p ps=7.36u pd=3.76u      ; fanout 1.5
XM12   third_p second_p vdd_cmos vdd_cmos     sg13_lv_pmos  w=6u l=0.13u ng=3      as=1.44p ad=1.44p ps=9.44u pd=9.44u      ; 2x for equal edges
XM13   third_n second_n vss vss               sg13_lv_nmos  w=3u l=0.13u ng=2      as=1.02p ad=0.57p ps=7.36u pd=3.76u      ; fanout 1.5
XM14   third_n second_n vdd_cmos vdd_cmos     sg13_lv_pmos  w=6u l=0.13u ng=3      as=1.44p ad=1.44p ps=9.44u pd=9.44u      ; 2x for equal edges
XM15   fourth_p third_p vss vss               sg13_lv_nmos  w=5u l=0.13u ng=3      as=1.2p ad=1.2p ps=8.107u pd=8.107u      ; drives the crossbar and fifth
XM16   fourth_p third_p vdd_cmos vdd_cmos     sg13_lv_pmos  w=10u l=0.13u ng=5     as=2.2p ad=2.2p ps=14.2u pd=14.2u        ; 2x for equal edges
XM17   fourth_n third_n vss vss               sg13_lv_nmos  w=5u l=0.13u ng=3      as=1.2p ad=1.2p ps=8.107u pd=8.107u      ; drives the crossbar and fifth
XM18   fourth_n third_n vdd_cmos vdd_cmos     sg13_lv_pmos  w=10u l=0.13u ng=5     as=2.2p ad=2.2p ps=14.2u pd=14.2u        ; 2x for equal edges
XW7    second_p vss                           cparasitic    c=2f                                                            ; local
XW8    second_n vss                           cparasitic    c=2f                                                            ; local
XW9    third_p vss                            cparasitic    c=2f                                                            ; local
XW10   third_n vss                            cparasitic    c=2f                                                            ; local
XW11   fourth_p vss                           cparasitic    c=2f                                                            ; local
XW12   fourth_n vss                           cparasitic    c=2f                                                            ; local

* Crossbar of transmission gates on full-swing nodes. The output count is odd, so
* the straight setting takes the n side. The I path holds the straight setting.
XG1    select_a straight fourth_n vss         sg13_lv_nmos  w=3u l=0.13u ng=2      as=1.02p ad=0.57p ps=7.36u pd=3.76u      ; straight, 0.6 of the fifth stage
XG2    select_a crossed fourth_n vdd_cmos     sg13_lv_pmos  w=6u l=0.13u ng=3      as=1.44p ad=1.44p ps=9.44u pd=9.44u      ; straight, 2x for equal edges
XG3    select_b straight fourth_p vss         sg13_lv_nmos  w=3u l=0.13u ng=2      as=1.02p ad=0.57p ps=7.36u pd=3.76u      ; straight, 0.6 of the fifth stage
XG4    select_b crossed fourth_p vdd_cmos     sg13_lv_pmos  w=6u l=0.13u ng=3      as=1.44p ad=1.44p ps=9.44u pd=9.44u      ; straight, 2x for equal edges
XG5    select_a crossed fourth_p vss          sg13_lv_nmos  w=3u l=0.13u ng=2      as=1.02p ad=0.57p ps=7.36u pd=3.76u      ; crossed, 0.6 of the fifth stage
XG6    select_a straight fourth_p vdd_cmos    sg13_lv_pmos  w=6u l=0.13u ng=3      as=1.44p ad=1.44p ps=9.44u pd=9.44u      ; crossed, 2x for equal edges
XG7    select_b crossed fourth_n vss          sg13_lv_nmos  w=3u l=0.13u ng=2      as=1.02p ad=0.57p ps=7.36u pd=3.76u      ; crossed, 0.6 of the fifth stage
XG8    select_b straight fourth_n vdd_cmos    sg13_lv_pmos  w=6u l=0.13u ng=3      as=1.44p ad=1.44p ps=9.44u pd=9.44u      ; crossed, 2x for equal edges
XW13   select_a vss                           cparasitic    c=2f                                                            ; local
XW14   select_b vss                           cparasitic    c=2f                                                            ; local

* output taper, fanout 2 to the inv_4 and 40 fF
XM19   fifth_a select_a vss vss               sg13_lv_nmos  w=3u l=0.13u ng=2      as=1.02p ad=0.57p ps=7.36u pd=3.76u      ; light load on the crossbar
XM20   fifth_a select_a vdd_cmos vdd_cmos     sg13_lv_pmos  w=6u l=0.13u ng=3      as=1.44p ad=1.44p ps=9.44u pd=9.44u      ; 2x for equal edges
XM21   fifth_b select_b vss vss               sg13_lv_nmos  w=3u l=0.13u ng=2      as=1.02p ad=0.57p ps=7.36u pd=3.76u      ; light load on the crossbar
XM22   fifth_b select_b vdd_cmos vdd_cmos     sg13_lv_pmos  w=6u l=0.13u ng=3      as=1.44p ad=1.44p ps=9.44u pd=9.44u      ; 2x for equal edges
XW15   fifth_a vss                            cparasitic    c=3f                                                            ; local
XW16   fifth_b vss                            cparasitic    c=3f                                                            ; local
XM23   sixth_a fifth_a vss vss                sg13_lv_nmos  w=6u l=0.13u ng=3      as=1.44p ad=1.44p ps=9.44u pd=9.44u      ; fanout 2
XM24   sixth_a fifth_a vdd_cmos vdd_cmos      sg13_lv_pmos  w=12u l=0.13u ng=6     as=2.88p ad=2.28p ps=18.88u pd=14.28u    ; 2x for equal edges
XM25   sixth_b fifth_b vss vss                sg13_lv_nmos  w=6u l=0.13u ng=3      as=1.44p ad=1.44p ps=9.44u pd=9.44u      ; fanout 2
XM26   sixth_b fifth_b vdd_cmos vdd_cmos      sg13_lv_pmos  w=12u l=0.13u ng=6     as=2.88p ad=2.28p ps=18.88u pd=14.28u    ; 2x for equal edges
XW17   sixth_a vss                            cparasitic    c=3f                                                            ; local
XW18   sixth_b vss                            cparasitic    c=3f                                                            ; local
XM27   out_a sixth_a vss vss                  sg13_lv_nmos  w=9.6u l=0.13u ng=5    as=2.112p ad=2.112p ps=13.72u pd=13.72u  ; drives inv_4 and 40 fF
XM28   out_a sixth_a vdd_cmos vdd_cmos        sg13_lv_pmos  w=19.2u l=0.13u ng=10  as=4.224p ad=3.648p ps=27.44u pd=23u     ; 2x for equal edges
XM29   out_b sixth_b vss vss                  sg13_lv_nmos  w=9.6u l=0.13u ng=5    as=2.112p ad=2.112p ps=13.72u pd=13.72u  ; drives inv_4 and 40 fF
XM30   out_b sixth_b vdd_cmos vdd_cmos        sg13_lv_pmos  w=19.2u l=0.13u ng=10  as=4.224p ad=3.648p ps=27.44u pd=23u     ; 2x for equal edges
XW19   out_a vss                              cparasitic    c=5f                                                            ; to the output pin
XW20   out_b vss                              cparasitic    c=5f                                                            ; to the output pin

.ends iq_buffer_path
