* ------------------------------------------------------------------------------
* cml_div23.spice          CML 2/3 divider cell with level converters
* ------------------------------------------------------------------------------

* ==============================================================================
* Latches (transparent while ck is high)
* ==============================================================================

.subckt cml_div23_latch d d_b ck ck_b q q_b bias vdd vss
XQ1 q_b d track vss    npn13G2      Nx=1                                                     ; track pair, one emitter at 0.4 mA
XQ2 q d_b track vss    npn13G2      Nx=1
XQ3 q q_b hold vss     npn13G2      Nx=1                                                     ; hold pair, same size for equal swing
XQ4 q_b q hold vss     npn13G2      Nx=1
XQ5 track ck tail vss  npn13G2      Nx=1                                                     ; clock pair, fT near 300 GHz here
XQ6 hold ck_b tail vss npn13G2      Nx=1
XR1 vdd q vss          rppd         w=500n l=1.28u                                           ; 800 ohm, 0.32 V at 0.4 mA
XR2 vdd q_b vss        rppd         w=500n l=1.28u
XM1 tail bias vss vss  sg13_lv_nmos w=16u l=500n ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; four 100 uA units
Xw1 q vss              cparasitic   c=4f                                                     ; about 40 um of wire
Xw2 q_b vss            cparasitic   c=4f
.ends cml_div23_latch

.subckt cml_div23_nor2 a b ck ck_b q q_b reference bias vdd vss
XQ1 q a track vss           npn13G2      Nx=1                                                     ; any input high pulls q low
XQ2 q b track vss           npn13G2      Nx=1
XQ3 q_b reference track vss npn13G2      Nx=1                                                     ; threshold at mid swing
XQ4 q q_b hold vss          npn13G2      Nx=1                                                     ; hold pair, one emitter each
XQ5 q_b q hold vss          npn13G2      Nx=1
XQ6 track ck tail vss       npn13G2      Nx=1                                                     ; clock pair, fT near 300 GHz here
XQ7 hold ck_b tail vss      npn13G2      Nx=1
XR1 vdd q vss               rppd         w=500n l=1.28u                                           ; 800 ohm, 0.32 V at 0.4 mA
XR2 vdd q_b vss             rppd         w=500n l=1.28u
XM1 tail bias vss vss       sg13_lv_nmos w=16u l=500n ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; four 100 uA units
Xw1 q vss                   cparasitic   c=4f                                                     ; about 40 um of wire
Xw2 q_b vss                 cparasitic   c=4f
.ends cml_div23_nor2

* ==============================================================================
* Cell
* ==============================================================================

.subckt cml_div23 clk_p clk_n p mod_in out mod_out enable bias_cml vdd vdd_cmos vss

* ------------------------------------------------------------------------------
* Bias and enable
* ------------------------------------------------------------------------------

* enable
XMenn disable enable vss vss           sg13_lv_nmos w=500n l=130n ng=1 as=170f ad=170f ps=1.68u pd=1.68u  ; static, minimum
XMenp disable enable vdd_cmos vdd_cmos sg13_lv_pmos w=1u l=130n ng=1   as=340f ad=340f ps=2.68u pd=2.68u

* tail mirror, off while disabled
XMbias  bias_cml bias_cml vss vss           sg13_lv_nmos w=4u l=500n ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one unit, takes the 100 uA feed
XMpassn bias_cml enable tail_bias vss       sg13_lv_nmos w=1u l=130n ng=1 as=340f ad=340f ps=2.68u pd=2.68u    ; static switch
XMpassp bias_cml disable tail_bias vdd_cmos sg13_lv_pmos w=2u l=130n ng=1 as=680f ad=680f ps=4.68u pd=4.68u
XMoff   tail_bias disable vss vss           sg13_lv_nmos w=1u l=130n ng=1 as=340f ad=340f ps=2.68u pd=2.68u    ; grounds every tail gate
XCbias  bias_cml vss                        cap_cmim     w=15u l=15u                                           ; 330 fF holds the line when tails connect

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------

* coupled and attenuated
XCinp    clk_p base_p             cap_cmim     w=4.5u l=4.5u                                       ; 31 fF coupling, about 17 fF at the pin
XCinn    clk_n base_n             cap_cmim     w=4.5u l=4.5u
XCshp    base_p vss               cap_cmim     w=4.5u l=4.5u                                       ; halves the tank swing at the base
XCshn    base_n vss               cap_cmim     w=4.5u l=4.5u
XRbp     vbase base_p vss         rppd         w=500n l=38.65u                                     ; 20 kohm, corner near 150 MHz
XRbn     vbase base_n vss         rppd         w=500n l=38.65u
XMoffset base_n tail_bias vss vss sg13_lv_nmos w=300n l=8u ng=1 as=102f ad=102f ps=1.28u pd=1.28u  ; 0.5 uA, 10 mV offset
Xwinp    clk_p vss                cparasitic   c=2f                                                ; pin to coupling cap
Xwinn    clk_n vss                cparasitic   c=2f

* buffer base level, one Vbe plus 0.35 V
XRtop     vdd vbase vss                      rppd         w=500n l=26u                                          ; about 100 uA
XRlift    vbase base_diode vss               rppd         w=500n l=4.59u                                        ; keeps the tail above 0.3 V
XQdiode   base_diode base_diode base_off vss npn13G2      Nx=1                                                  ; tracks the buffer Vbe
XMbaseoff base_off enable vss vss            sg13_hv_nmos w=4u l=450n ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; thick oxide, sees vdd when open
XCbase    vbase vss                          cap_cmim     w=10u l=10u                                           ; 150 fF

* clock buffer
XQbufp  clock_n base_p buffer_tail vss npn13G2      Nx=1                                                 ; one emitter, input near 10 fF
XQbufn  clock_p base_n buffer_tail vss npn13G2      Nx=1
XRbufp  clock_mid clock_p vss          rppd         w=500n l=1.28u                                       ; 0.4 V clock swing
XRbufn  clock_mid clock_n vss          rppd         w=500n l=1.28u
XRshift vdd clock_mid vss              rppd         w=1u l=6.69u                                         ; clock high 0.9 V below vdd
XCshift vdd clock_mid                  cap_cmim     w=10u l=10u                                          ; 150 fF
XMbuf   buffer_tail tail_bias vss vss  sg13_lv_nmos w=20u l=500n ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u  ; five units, 0.5 mA
Xwckp   clock_p vss                    cparasitic   c=8f                                                 ; runs to four latches
Xwckn   clock_n vss                    cparasitic   c=8f

* ------------------------------------------------------------------------------
* Latches
* ------------------------------------------------------------------------------

* threshold of the single-ended inputs
XRref  vdd reference vss                     rppd         w=500n l=2.84u                                          ; twice a load at a quarter current
XMrefc reference vdd_cmos reference_sink vss sg13_hv_nmos w=8u l=450n ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; thick oxide takes the 2 V drop
XMref  reference_sink tail_bias vss vss      sg13_lv_nmos w=4u l=500n ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; one unit
XCref  vdd reference                         cap_cmim     w=8u l=8u                                               ; 100 fF

* The end-of-cycle latch shuts on the edge that starts each output cycle, and out
* follows the master, half a period ahead of q. mod_in from the first CMOS cell
* therefore has about 2.5 input periods to arrive. A swallow holds q high for one
* more period, which keeps the master free of glitches.

* prescaler and end-of-cycle latches
Xmaster  q_b swallow clock_n clock_p master_b master reference tail_bias vdd vss cml_div23_nor2     ; master = NOT q OR swallow
Xslave   master master_b clock_p clock_n q q_b tail_bias vdd vss                 cml_div23_latch    ; q follows the master
Xend     mod_in_b q clock_n clock_p mod mod_b reference tail_bias vdd vss        cml_div23_nor2     ; mod = mod_in AND NOT q
Xswallow p_b mod_b clock_p clock_n swallow swallow_b reference tail_bias vdd vss cml_div23_nor2     ; swallow = p AND mod

* ------------------------------------------------------------------------------
* Level converters
* ------------------------------------------------------------------------------

* mod_in to CML
XMmin mod_in_n mod_in vss vss           sg13_lv_nmos w=1u l=130n ng=1 as=340f ad=340f ps=2.68u pd=2.68u     ; complement for the pair
XMmip mod_in_n mod_in vdd_cmos vdd_cmos sg13_lv_pmos w=2u l=130n ng=1 as=680f ad=680f ps=4.68u pd=4.68u
XQmi1 mod_in_b mod_in mod_in_tail vss   npn13G2      Nx=1                                                   ; CMOS levels on the bases, emitters near 0.35 V
XQmi2 vdd mod_in_n mod_in_tail vss      npn13G2      Nx=1
XRmi  vdd mod_in_b vss                  rppd         w=500n l=2.84u                                         ; 0.32 V at 0.2 mA
XMmit mod_in_tail tail_bias vss vss     sg13_lv_nmos w=8u l=500n ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; two units, 0.2 mA
Xwmi  mod_in_b vss                      cparasitic   c=3f

* p to CML
XMpn p_n p vss vss            sg13_lv_nmos w=500n l=130n ng=1 as=170f ad=170f ps=1.68u pd=1.68u    ; complement, static input
XMpp p_n p vdd_cmos vdd_cmos  sg13_lv_pmos w=1u l=130n ng=1   as=340f ad=340f ps=2.68u pd=2.68u
XQp1 p_b p p_tail vss         npn13G2      Nx=1                                                    ; same as mod_in at half current
XQp2 vdd p_n p_tail vss       npn13G2      Nx=1
XRp  vdd p_b vss              rppd         w=500n l=5.96u                                          ; 0.32 V at 0.1 mA, static input
XMpt p_tail tail_bias vss vss sg13_lv_nmos w=4u l=500n ng=1   as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one unit

* out, AC-coupled inverter biased from its own output average
XCo  master_b out_gate                cap_cmim     w=8u l=8u                                               ; 100 fF against about 10 fF of gate
XRo1 out out_average vss              rppd         w=500n l=97.04u                                         ; two RC poles keep the ripple off the gate
XCoa out_average vss                  cap_cmim     w=6u l=6u                                               ; 55 fF, 3 ns with 50 kohm
XRo2 out_average out_gate vss         rppd         w=500n l=97.04u                                         ; 6 ns with the coupling cap
XMo1 out_a out_gate out_foot vss      sg13_lv_nmos w=3u l=130n ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; gain near 6 at the trip point
XMo2 out_a out_gate vdd_cmos vdd_cmos sg13_lv_pmos w=6u l=130n ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMo3 out_foot enable vss vss          sg13_lv_nmos w=8u l=130n ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; no crowbar current while disabled
XMo4 out_b out_a out_stack vss        sg13_lv_nmos w=4u l=130n ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; NAND holds out low while disabled
XMo5 out_stack enable vss vss         sg13_lv_nmos w=4u l=130n ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo6 out_b out_a vdd_cmos vdd_cmos    sg13_lv_pmos w=4u l=130n ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo7 out_b enable vdd_cmos vdd_cmos   sg13_lv_pmos w=1u l=130n ng=1 as=340f ad=340f ps=2.68u pd=2.68u
XMo8 out out_b vss vss                sg13_lv_nmos w=4u l=130n ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; drives 30 fF of next-cell clock
XMo9 out out_b vdd_cmos vdd_cmos      sg13_lv_pmos w=8u l=130n ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* no previous cell to feed
Xmod_out mod_out vdd_cmos vss sg13g2_tielo

.ends cml_div23
