* ------------------------------------------------------------------------------
* cmos_div23.spice         static CMOS 2/3 divider cell
* ------------------------------------------------------------------------------

* ==============================================================================
* Cell
* ==============================================================================

.subckt cmos_div23 clk p mod_in out mod_out enable vdd_cmos vss

* mod_in is captured on the clk edge that starts an output cycle and passed on
* as a window one clk period long. A swallow holds q high for one more period.
* While disabled the clock stays low, and q and the window are cleared.

* clock and enable
XMckn clk_b clk vss vss                sg13_lv_nmos w=1u l=130n ng=1   as=340f ad=340f ps=2.68u pd=2.68u  ; drives half the clock gates, about 10 fF
XMckp clk_b clk vdd_cmos vdd_cmos      sg13_lv_pmos w=2u l=130n ng=1   as=680f ad=680f ps=4.68u pd=4.68u
XMenn disable enable vss vss           sg13_lv_nmos w=600n l=130n ng=1 as=204f ad=204f ps=1.88u pd=1.88u  ; static, minimum
XMenp disable enable vdd_cmos vdd_cmos sg13_lv_pmos w=1.2u l=130n ng=1 as=408f ad=408f ps=3.08u pd=3.08u

* master (NOT q OR swallow), open while clk is low
XMmn1  master q master_n1 vss                 sg13_lv_nmos w=1.5u l=130n ng=1 as=510f ad=510f ps=3.68u pd=3.68u  ; 1.5 um stack, a quarter period at ss
XMmn2  master_n1 swallow_b master_n2 vss      sg13_lv_nmos w=1.5u l=130n ng=1 as=510f ad=510f ps=3.68u pd=3.68u
XMmn3  master_n2 clk_b vss vss                sg13_lv_nmos w=1.5u l=130n ng=1 as=510f ad=510f ps=3.68u pd=3.68u
XMmp1  master q master_p vdd_cmos             sg13_lv_pmos w=2u l=130n ng=1   as=680f ad=680f ps=4.68u pd=4.68u
XMmp2  master swallow_b master_p vdd_cmos     sg13_lv_pmos w=2u l=130n ng=1   as=680f ad=680f ps=4.68u pd=4.68u
XMmp3  master_p clk vdd_cmos vdd_cmos         sg13_lv_pmos w=2u l=130n ng=1   as=680f ad=680f ps=4.68u pd=4.68u
XMmkn  master_b master vss vss                sg13_lv_nmos w=600n l=130n ng=1 as=204f ad=204f ps=1.88u pd=1.88u
XMmkp  master_b master vdd_cmos vdd_cmos      sg13_lv_pmos w=1.2u l=130n ng=1 as=408f ad=408f ps=3.08u pd=3.08u
XMmhn1 master master_b master_keep_n vss      sg13_lv_nmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u  ; 0.3 um, loses to the driver and the clear
XMmhn2 master_keep_n clk vss vss              sg13_lv_nmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u
XMmhp1 master master_b master_keep_p vdd_cmos sg13_lv_pmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u
XMmhp2 master_keep_p clk_b vdd_cmos vdd_cmos  sg13_lv_pmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u

* slave, open while clk is high
XMsn1  q_b master slave_n vss             sg13_lv_nmos w=1.5u l=130n ng=1 as=510f ad=510f ps=3.68u pd=3.68u  ; q_b falls on the direct clock
XMsn2  slave_n clk vss vss                sg13_lv_nmos w=1.5u l=130n ng=1 as=510f ad=510f ps=3.68u pd=3.68u
XMsp1  q_b master slave_p vdd_cmos        sg13_lv_pmos w=2u l=130n ng=1   as=680f ad=680f ps=4.68u pd=4.68u
XMsp2  slave_p clk_b vdd_cmos vdd_cmos    sg13_lv_pmos w=2u l=130n ng=1   as=680f ad=680f ps=4.68u pd=4.68u
XMskn  q q_b vss vss                      sg13_lv_nmos w=600n l=130n ng=1 as=204f ad=204f ps=1.88u pd=1.88u  ; minimum, feeds the keeper and the NAND
XMskp  q q_b vdd_cmos vdd_cmos            sg13_lv_pmos w=1.2u l=130n ng=1 as=408f ad=408f ps=3.08u pd=3.08u
XMshn1 q_b q slave_keep_n vss             sg13_lv_nmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u  ; 0.3 um, loses to the driver and the clear
XMshn2 slave_keep_n clk_b vss vss         sg13_lv_nmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u
XMshp1 q_b q slave_keep_p vdd_cmos        sg13_lv_pmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u
XMshp2 slave_keep_p clk vdd_cmos vdd_cmos sg13_lv_pmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u
XMsr   q_b enable vdd_cmos vdd_cmos       sg13_lv_pmos w=600n l=130n ng=1 as=204f ad=204f ps=1.88u pd=1.88u  ; clears q while disabled, beats the keeper

* end of cycle (mod_in AND NOT q), open while clk is low
XMcn1  capture_b mod_in capture_n1 vss           sg13_lv_nmos w=1.5u l=130n ng=1 as=510f ad=510f ps=3.68u pd=3.68u  ; 1.5 um stack, inputs settle a period early
XMcn2  capture_n1 q_b capture_n2 vss             sg13_lv_nmos w=1.5u l=130n ng=1 as=510f ad=510f ps=3.68u pd=3.68u
XMcn3  capture_n2 clk_b vss vss                  sg13_lv_nmos w=1.5u l=130n ng=1 as=510f ad=510f ps=3.68u pd=3.68u
XMcp1  capture_b mod_in capture_p vdd_cmos       sg13_lv_pmos w=2u l=130n ng=1   as=680f ad=680f ps=4.68u pd=4.68u
XMcp2  capture_b q_b capture_p vdd_cmos          sg13_lv_pmos w=2u l=130n ng=1   as=680f ad=680f ps=4.68u pd=4.68u
XMcp3  capture_p clk vdd_cmos vdd_cmos           sg13_lv_pmos w=2u l=130n ng=1   as=680f ad=680f ps=4.68u pd=4.68u
XMck2n capture capture_b vss vss                 sg13_lv_nmos w=600n l=130n ng=1 as=204f ad=204f ps=1.88u pd=1.88u
XMck2p capture capture_b vdd_cmos vdd_cmos       sg13_lv_pmos w=1.2u l=130n ng=1 as=408f ad=408f ps=3.08u pd=3.08u
XMchn1 capture_b capture capture_keep_n vss      sg13_lv_nmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u  ; 0.3 um, loses to the driver and the clear
XMchn2 capture_keep_n clk vss vss                sg13_lv_nmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u
XMchp1 capture_b capture capture_keep_p vdd_cmos sg13_lv_pmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u
XMchp2 capture_keep_p clk_b vdd_cmos vdd_cmos    sg13_lv_pmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u

* window, open while clk is high
XMwn1  window_b capture window_n vss          sg13_lv_nmos w=1.5u l=130n ng=1 as=510f ad=510f ps=3.68u pd=3.68u  ; window_b falls on the direct clock
XMwn2  window_n clk vss vss                   sg13_lv_nmos w=1.5u l=130n ng=1 as=510f ad=510f ps=3.68u pd=3.68u
XMwp1  window_b capture window_p vdd_cmos     sg13_lv_pmos w=2u l=130n ng=1   as=680f ad=680f ps=4.68u pd=4.68u
XMwp2  window_p clk_b vdd_cmos vdd_cmos       sg13_lv_pmos w=2u l=130n ng=1   as=680f ad=680f ps=4.68u pd=4.68u
XMwkn  window window_b vss vss                sg13_lv_nmos w=600n l=130n ng=1 as=204f ad=204f ps=1.88u pd=1.88u
XMwkp  window window_b vdd_cmos vdd_cmos      sg13_lv_pmos w=1.2u l=130n ng=1 as=408f ad=408f ps=3.08u pd=3.08u
XMwhn1 window_b window window_keep_n vss      sg13_lv_nmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u  ; 0.3 um, loses to the driver and the clear
XMwhn2 window_keep_n clk_b vss vss            sg13_lv_nmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u
XMwhp1 window_b window window_keep_p vdd_cmos sg13_lv_pmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u
XMwhp2 window_keep_p clk vdd_cmos vdd_cmos    sg13_lv_pmos w=300n l=130n ng=1 as=102f ad=102f ps=1.28u pd=1.28u
XMwr   window_b enable vdd_cmos vdd_cmos      sg13_lv_pmos w=600n l=130n ng=1 as=204f ad=204f ps=1.88u pd=1.88u  ; clears the window while disabled

* swallow (p AND window)
XMpn1 swallow_b p swallow_n vss          sg13_lv_nmos w=1u l=130n ng=1 as=340f ad=340f ps=2.68u pd=2.68u  ; static NAND, a whole period to settle
XMpn2 swallow_n window vss vss           sg13_lv_nmos w=1u l=130n ng=1 as=340f ad=340f ps=2.68u pd=2.68u
XMpp1 swallow_b p vdd_cmos vdd_cmos      sg13_lv_pmos w=1u l=130n ng=1 as=340f ad=340f ps=2.68u pd=2.68u
XMpp2 swallow_b window vdd_cmos vdd_cmos sg13_lv_pmos w=1u l=130n ng=1 as=340f ad=340f ps=2.68u pd=2.68u

* outputs
XMon  out q_b vss vss                    sg13_lv_nmos w=1u l=130n ng=1   as=340f ad=340f ps=2.68u pd=2.68u    ; drives the next cell clock, about 25 fF
XMop  out q_b vdd_cmos vdd_cmos          sg13_lv_pmos w=2u l=130n ng=1   as=680f ad=680f ps=4.68u pd=4.68u
XMmon mod_out window_b vss vss           sg13_lv_nmos w=1.5u l=130n ng=1 as=510f ad=510f ps=3.68u pd=3.68u    ; drives the previous cell, div buffer and wire
XMmop mod_out window_b vdd_cmos vdd_cmos sg13_lv_pmos w=3u l=130n ng=1   as=1.02p ad=1.02p ps=6.68u pd=6.68u

* wires, about 20 um each
Xw1 clk vss      cparasitic c=2f
Xw2 q_b vss      cparasitic c=1f
Xw3 window_b vss cparasitic c=1f

.ends cmos_div23
