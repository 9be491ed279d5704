* ------------------------------------------------------------------------------
* pfd.spice                tri-state PFD with arbiter and trim
* ------------------------------------------------------------------------------

* early is high when fb arrives before ref. The arbiter compares the rising
* edges of the two PFD flip-flops, so it judges the same edges the pump sees.

.subckt pfd ref fb enable trim0 trim1 trim2 trim3 up up_b dn dn_b early vdd_cmos vss

* ==============================================================================
* Phase-frequency detector
* ==============================================================================

* the flip-flop outputs drive the pump kicks directly
Xff_up   ref reset up up_qb vdd_cmos vss                pfd_edge
Xff_dn   fb  reset dn dn_qb vdd_cmos vss                pfd_edge

XMupb_p  up_b up   vdd_cmos vdd_cmos sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 40 um of hv kick gate, about 110 fF
XMupb_n  up_b up   vss      vss      sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; 40 um of hv kick gate, about 110 fF
XMdnb_p  dn_b dn   vdd_cmos vdd_cmos sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; same as up_b
XMdnb_n  dn_b dn   vss      vss      sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; same as up_b

* both up: two stacks in opposite order, so up and dn see the same gate
XMboth_pu both_b up   vdd_cmos vdd_cmos sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one input each
XMboth_pd both_b dn   vdd_cmos vdd_cmos sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one input each
XMboth_u1 both_b up   both_s1  vss      sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; up on top
XMboth_d1 both_s1 dn  vss      vss      sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; up on top
XMboth_d2 both_b dn   both_s2  vss      sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dn on top
XMboth_u2 both_s2 up  vss      vss      sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dn on top

* Two long-channel stages stretch the reset pulse to about 0.6 ns, because
* the pump's sg13_hv latch needs that long to flip both ways.
XMdly1_p both_m both_b vdd_cmos vdd_cmos sg13_lv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; slow stage
XMdly1_n both_m both_b vss      vss      sg13_lv_nmos w=0.42u l=0.5u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; slow stage
XMdly2_p both_d both_m vdd_cmos vdd_cmos sg13_lv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; slow stage
XMdly2_n both_d both_m vss      vss      sg13_lv_nmos w=0.42u l=0.5u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; slow stage

* reset while both are up or while disabled
XMrst_pb reset  both_d vdd_cmos vdd_cmos sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two flip-flops and open
XMrst_pe reset  enable vdd_cmos vdd_cmos sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two flip-flops and open
XMrst_nb reset  both_d rst_s    vss      sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; ends the pulse
XMrst_ne rst_s  enable vss      vss      sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; ends the pulse

* ==============================================================================
* Arbiter
* ==============================================================================

* ref side carries the trim bank, fb side the same 15 units with 8.5 of
* them on. The half unit centres the reach on the pump's zero-charge
* points over the window ends and the corners, with 2% mismatch either way.
* open holds both inputs asserted until the flip-flops have cleared and
* then releases them together, because a release with one input still
* asserted would hand a brief win to the losing side.
XMopen_p open   reset  vdd_cmos vdd_cmos sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u  ; four NAND inputs
XMopen_n open   reset  vss      vss      sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u ; four NAND inputs

XMref_ip ref_n  up_qb  vdd_cmos vdd_cmos sg13_lv_pmos w=4.48u l=0.13u ng=4 as=1.187p ad=0.8512p ps=8.84u pd=6u  ; drives the trim resistor
XMref_op ref_n  open   vdd_cmos vdd_cmos sg13_lv_pmos w=4.48u l=0.13u ng=4 as=1.187p ad=0.8512p ps=8.84u pd=6u  ; drives the trim resistor
XMref_in ref_n  up_qb  ref_r    vss      sg13_lv_nmos w=2.88u l=0.13u ng=4 as=0.7632p ad=0.5472p ps=6.44u pd=4.4u ; releases with open
XMref_on ref_r  open   vss      vss      sg13_lv_nmos w=2.88u l=0.13u ng=4 as=0.7632p ad=0.5472p ps=6.44u pd=4.4u ; releases with open
XMfb_ip  fb_n   dn_qb  vdd_cmos vdd_cmos sg13_lv_pmos w=4.48u l=0.13u ng=4 as=1.187p ad=0.8512p ps=8.84u pd=6u  ; mirror of ref side
XMfb_op  fb_n   open   vdd_cmos vdd_cmos sg13_lv_pmos w=4.48u l=0.13u ng=4 as=1.187p ad=0.8512p ps=8.84u pd=6u  ; mirror of ref side
XMfb_in  fb_n   dn_qb  fb_r     vss      sg13_lv_nmos w=2.88u l=0.13u ng=4 as=0.7632p ad=0.5472p ps=6.44u pd=4.4u ; mirror of ref side
XMfb_on  fb_r   open   vss      vss      sg13_lv_nmos w=2.88u l=0.13u ng=4 as=0.7632p ad=0.5472p ps=6.44u pd=4.4u ; mirror of ref side

* The trim step is mostly this resistor's RC with one unit, which follows
* the corner far less than the NAND's drive. Set by the NAND alone, the
* step was 1.6 times larger at ss than at ff, so a reach wide enough at ff
* left too coarse a step at ss for the fractional spur.
XRref    ref_n  ref_t    vss      rppd w=1u l=11.2u  ; 3 kohm, most of the trim step
XRfb     fb_n   fb_t     vss      rppd w=1u l=11.2u  ; 3 kohm, mirror of ref side

* Trim bank: each unit is a small switch and a gate load behind it; the
* switch keeps the load's charge off the bit line, so the step does not
* depend on what drives trim.
XMsw0    ref_t  trim0    st0      vss      sg13_lv_nmos w=0.35u  l=0.13u      as=0.119p ad=0.119p ps=1.38u pd=1.38u ; one unit
XMld0    vss    st0      vss      vss      sg13_lv_nmos w=0.35u  l=0.2u       as=0.119p ad=0.119p ps=1.38u pd=1.38u ; one unit, with the series resistor about 2.8 ps at tt
XMsw1    ref_t  trim1    st1      vss      sg13_lv_nmos w=0.7u   l=0.13u ng=2 as=0.238p ad=0.133p ps=2.76u pd=1.46u ; two units
XMld1    vss    st1      vss      vss      sg13_lv_nmos w=0.7u   l=0.2u  ng=2 as=0.238p ad=0.133p ps=2.76u pd=1.46u ; two units
XMsw2    ref_t  trim2    st2      vss      sg13_lv_nmos w=1.4u   l=0.13u ng=4 as=0.371p ad=0.266p ps=4.22u pd=2.92u ; four units
XMld2    vss    st2      vss      vss      sg13_lv_nmos w=1.4u   l=0.2u  ng=4 as=0.371p ad=0.266p ps=4.22u pd=2.92u ; four units
XMsw3    ref_t  trim3    st3      vss      sg13_lv_nmos w=2.8u   l=0.13u ng=8 as=0.637p ad=0.532p ps=7.14u pd=5.84u ; eight units
XMld3    vss    st3      vss      vss      sg13_lv_nmos w=2.8u   l=0.2u  ng=8 as=0.637p ad=0.532p ps=7.14u pd=5.84u ; eight units
XMsw_on  fb_t   vdd_cmos st_on    vss      sg13_lv_nmos w=2.8u   l=0.13u ng=8 as=0.637p ad=0.532p ps=7.14u pd=5.84u ; eight units on
XMld_on  vss    st_on    vss      vss      sg13_lv_nmos w=2.8u   l=0.2u  ng=8 as=0.637p ad=0.532p ps=7.14u pd=5.84u ; eight units on
XMsw_h1  fb_t   vdd_cmos st_h1    vss      sg13_lv_nmos w=0.175u l=0.13u      as=0.0595p ad=0.0595p ps=1.03u pd=1.03u ; half a unit on
XMld_h1  vss    st_h1    vss      vss      sg13_lv_nmos w=0.175u l=0.2u       as=0.0595p ad=0.0595p ps=1.03u pd=1.03u ; half a unit on
XMsw_h0  fb_t   vss      st_h0    vss      sg13_lv_nmos w=0.175u l=0.13u      as=0.0595p ad=0.0595p ps=1.03u pd=1.03u ; half a unit off
XMld_h0  vss    st_h0    vss      vss      sg13_lv_nmos w=0.175u l=0.2u       as=0.0595p ad=0.0595p ps=1.03u pd=1.03u ; half a unit off
XMsw_off fb_t   vss      st_off   vss      sg13_lv_nmos w=2.1u   l=0.13u ng=6 as=0.504p ad=0.399p ps=5.68u pd=4.38u ; six units off
XMld_off vss    st_off   vss      vss      sg13_lv_nmos w=2.1u   l=0.2u  ng=6 as=0.504p ad=0.399p ps=5.68u pd=4.38u ; six units off

* mutual-exclusion element
XMref_pa ref_g ref_t vdd_cmos vdd_cmos sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; input side
XMref_pb ref_g fb_g  vdd_cmos vdd_cmos sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; regeneration
XMref_nb ref_g fb_g  ref_s    vss      sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; regeneration next to the output
XMref_na ref_s ref_t vss      vss      sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; input side
XMfb_pa  fb_g  fb_t  vdd_cmos vdd_cmos sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; mirror of ref side
XMfb_pb  fb_g  ref_g vdd_cmos vdd_cmos sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; mirror of ref side
XMfb_nb  fb_g  ref_g fb_s     vss      sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror of ref side
XMfb_na  fb_s  fb_t  vss      vss      sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror of ref side

* metastability filter, a side passes only once the element has split
XMref_p  ref_won ref_g fb_g  vdd_cmos sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  ; drives one inverter
XMref_n  ref_won ref_g vss   vss      sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; holds low while metastable
XMfb_p   fb_won  fb_g  ref_g vdd_cmos sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  ; mirror of ref side
XMfb_n   fb_won  fb_g  vss   vss      sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; mirror of ref side

* The inverters keep the latch from loading the filter differently in its
* two states, which moved the next decision.
XMrefw_p ref_won_b ref_won vdd_cmos vdd_cmos sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; isolation
XMrefw_n ref_won_b ref_won vss      vss      sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; isolation
XMfbw_p  fb_won_b  fb_won  vdd_cmos vdd_cmos sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; isolation
XMfbw_n  fb_won_b  fb_won  vss      vss      sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; isolation

* decision held until the next one; the pull-ups overpower the weak latch
XMset_e  early  fb_won_b  vdd_cmos vdd_cmos sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; sets early
XMset_l  late   ref_won_b vdd_cmos vdd_cmos sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; clears early
XMhold_e early  late      vdd_cmos vdd_cmos sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; drives the logic
XMkeep_e early  late      vss      vss      sg13_lv_nmos w=0.42u l=0.5u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u   ; weak, drives the logic
XMhold_l late   early     vdd_cmos vdd_cmos sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; weak
XMkeep_l late   early     vss      vss      sg13_lv_nmos w=0.42u l=0.5u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u   ; weak

* ==============================================================================
* Wire loads
* ==============================================================================

Xw_up     up     vss cparasitic c=10f  ; 60 um to the pump
Xw_up_b   up_b   vss cparasitic c=10f  ; 60 um to the pump
Xw_dn     dn     vss cparasitic c=10f  ; 60 um to the pump
Xw_dn_b   dn_b   vss cparasitic c=10f  ; 60 um to the pump
Xw_reset  reset  vss cparasitic c=3f   ; 20 um to both flip-flops
Xw_ref_t  ref_t  vss cparasitic c=2f   ; trim bank
Xw_fb_t   fb_t   vss cparasitic c=2f   ; trim bank
Xw_ref_g  ref_g  vss cparasitic c=1f   ; short cross-coupling
Xw_fb_g   fb_g   vss cparasitic c=1f   ; short cross-coupling
Xw_early  early  vss cparasitic c=10f  ; 60 um to the logic

.ends pfd

* ==============================================================================
* Edge flip-flop: set on the rising clock, cleared by reset
* ==============================================================================

* x holds by charge between events. Leakage at the ss corner and 125 C is
* below 1 nA per um, which moves it by millivolts in a period. qb has a weak
* keeper, because once x precharges qb shares its charge with stack, and
* without it qb sat 0.23 V lower when clk fell during reset than after it.
* The fb side, whose pulses end inside reset, then fired 16 to 26 ps sooner
* than the ref side.

.subckt pfd_edge clk reset q qb vdd vss
XMpre_r  mid   reset vdd   vdd sg13_lv_pmos w=1.0u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; precharge, blocked in reset
XMpre_c  x     clk   mid   vdd sg13_lv_pmos w=1.0u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; precharge while clk is low
XMclear  x     reset vss   vss sg13_lv_nmos w=1.0u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; clears x
XMset_p  qb    x     vdd   vdd sg13_lv_pmos w=2.0u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; clears qb once x falls
XMset_n1 qb    x     stack vss sg13_lv_nmos w=3.0u l=0.13u      as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; edge path, one stage to qb
XMset_n2 stack clk   vss   vss sg13_lv_nmos w=3.0u l=0.13u      as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; edge path, one stage to qb
XMout_p  q     qb    vdd   vdd sg13_lv_pmos w=8.0u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; hv kick gate and the up_b inverter, about 130 fF
XMkeep   qb    q     vdd   vdd sg13_lv_pmos w=0.3u l=1.0u       as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; restores qb after the charge it shares with stack
XMout_n  q     qb    vss   vss sg13_lv_nmos w=4.0u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; hv kick gate and the up_b inverter, about 130 fF
.ends pfd_edge
