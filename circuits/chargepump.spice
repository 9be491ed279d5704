* ------------------------------------------------------------------------------
* chargepump.spice         cascoded steering pump with replica loop
* ------------------------------------------------------------------------------

* Each half is one cascoded source whose drain is steered either to out or
* to the dump node, which a follower holds at out, so the drain node does
* not move when a half switches. The up half steers with pmos and the down
* half with nmos, each on the side of the window where it has headroom to
* spare. icp sets the reference that the up sources mirror, and a one-unit
* replica with its own loop sets the down sources, so up and down match
* wherever out lies in the window.

.subckt chargepump up up_b dn dn_b out enable preset vpreset icp0 icp1 icp2
+ tune_low tune_high bias_cp vdd vdd_cmos vss

* ==============================================================================
* Switch drive
* ==============================================================================

XMen_p   enable_b enable vdd_cmos vdd_cmos sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static
XMen_n   enable_b enable vss      vss      sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static

Xup      up up_b enable_b up_set up_reset vdd vss chargepump_latch
Xdn      dn dn_b enable_b dn_set dn_reset vdd vss chargepump_latch

* Lines to out follow set, which falls first at the start and rises last at
* the end, and lines to dump follow reset, so each pair makes before it
* breaks. Both halves see the same first two stages.
Xup_out  up_set   up_out_p  enable_b vdd vss chargepump_even
Xup_dump up_reset up_dump_p vss      vdd vss chargepump_even
Xdn_out  dn_set   dn_out_n  enable_b vdd vss chargepump_odd
Xdn_dump dn_reset dn_dump_n vss      vdd vss chargepump_odd

* ==============================================================================
* Reference
* ==============================================================================

* The up reference carries a fifth of the pump current, four fixed units
* and one, two and four under icp, each unit one finger of the input
* diode so the ratio holds at every corner. The icp switches sit in the
* leg drains, so with the bit at vdd_cmos they also act as cascodes, and
* the fixed leg has a switch tied on to match. The legs need about 0.35 V,
* so the switches are wide enough to leave that at 1.14 V.
XMb_in   bias_cp bias_cp vss   vss sg13_hv_nmos w=9.6u l=1.0u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u  ; 50 uA in, four units
XMb_fix  leg_f   bias_cp vss   vss sg13_hv_nmos w=9.6u l=1.0u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u  ; four units
XMb_1    leg_1   bias_cp vss   vss sg13_hv_nmos w=2.4u l=1.0u      as=0.816p ad=0.816p ps=5.48u pd=5.48u    ; one unit, 12.5 uA
XMb_2    leg_2   bias_cp vss   vss sg13_hv_nmos w=4.8u l=1.0u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u   ; two units
XMb_4    leg_4   bias_cp vss   vss sg13_hv_nmos w=9.6u l=1.0u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u  ; four units
XMs_fix  vbp     vdd_cmos leg_f vss sg13_hv_nmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   ; tied on
XMs_1    vbp     icp0    leg_1 vss sg13_hv_nmos w=8u   l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; same density as the fixed leg
XMs_2    vbp     icp1    leg_2 vss sg13_hv_nmos w=16u  l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; same density as the fixed leg
XMs_4    vbp     icp2    leg_4 vss sg13_hv_nmos w=32u  l=0.45u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   ; same density as the fixed leg

* reference source and cascode, one unit each, diode taken below the cascode
XMr_src  r_s     vbp     vdd   vdd sg13_hv_pmos w=90u  l=1.0u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.28u   ; a fifth of the up source
XMr_cas  vbp     vcp     r_s   vdd sg13_hv_pmos w=45u  l=0.5u ng=6 as=10.8p ad=8.55p ps=62.88u pd=47.28u     ; a fifth of the up cascode

* fixed pmos bias for the amplifiers, comparators and ladder
XMb_q    vbq     bias_cp vss   vss sg13_hv_nmos w=4.8u l=1.0u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u   ; 25 uA
XMq      vbq     vbq     vdd   vdd sg13_hv_pmos w=16u  l=1.0u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u    ; 1.56 uA/um, the density the amplifiers assume

* cascode gates
XMb_cp   vcp     bias_cp vss   vss sg13_hv_nmos w=2.4u l=1.0u      as=0.816p ad=0.816p ps=5.48u pd=5.48u    ; 12.5 uA
XMcpb    vcp     vcp     vdd   vdd sg13_hv_pmos w=0.8u l=0.5u      as=0.272p ad=0.272p ps=2.28u pd=2.28u    ; puts the up sources near 0.25 V
XMb_cn   vcn     vbq     vdd   vdd sg13_hv_pmos w=8u   l=1.0u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u     ; 12.5 uA
XMcnb    vcn     vcn     vss   vss sg13_hv_nmos w=0.6u l=1.0u      as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; puts the down sources near 0.25 V
XCcp     vcp     vdd     cap_cmim w=26u l=26u                                                                ; 1 pF against cascode kickback
XCcn     vcn     vss     cap_cmim w=26u l=26u                                                                ; 1 pF against cascode kickback

* ==============================================================================
* Pump
* ==============================================================================

* Every device of the pump is five replica units. The switches are sized
* for icp 7, so the drop there stays near 0.2 V.
XMup_src s_up  vbp       vdd   vdd sg13_hv_pmos w=450u l=1.0u  ng=30 as=90p ad=85.5p ps=492u pd=461.4u      ; 500 uA at 0.2 V of saturation voltage
XMup_cas c_up  vcp       s_up  vdd sg13_hv_pmos w=225u l=0.5u  ng=30 as=45p ad=42.75p ps=252u pd=236.4u     ; holds the source off out
XMup_on  c_up  up_out_p  out   vdd sg13_hv_pmos w=44u  l=0.45u ng=20 as=9.02p ad=8.36p ps=56.6u pd=51.6u    ; 0.15 V at the top of the window
XMup_du  c_up  up_dump_p dump  vdd sg13_hv_pmos w=44u  l=0.45u ng=20 as=9.02p ad=8.36p ps=56.6u pd=51.6u    ; same as to out
XMdn_on  c_dn  dn_out_n  out   vss sg13_hv_nmos w=16u  l=0.45u ng=20 as=3.28p ad=3.04p ps=25.8u pd=23.6u    ; 0.1 V at the bottom of the window at icp 4, less channel charge
XMdn_du  c_dn  dn_dump_n dump  vss sg13_hv_nmos w=16u  l=0.45u ng=20 as=3.28p ad=3.04p ps=25.8u pd=23.6u    ; same as to out
XMdn_cas c_dn  vcn       s_dn  vss sg13_hv_nmos w=45u  l=0.5u  ng=15 as=9p ad=9p ps=54u pd=54u              ; holds the source off out
XMdn_src s_dn  vbn       vss   vss sg13_hv_nmos w=90u  l=1.0u  ng=30 as=18p ad=17.1p ps=108u pd=101.4u      ; 500 uA near 0.2 V of headroom

* replica: one unit with both halves steered to its own node at all times
XMr_us   rs_up vbp       vdd   vdd sg13_hv_pmos w=90u  l=1.0u  ng=6  as=21.6p ad=17.1p ps=122.9u pd=92.28u   ; one unit
XMr_uc   rc_up vcp       rs_up vdd sg13_hv_pmos w=45u  l=0.5u  ng=6  as=10.8p ad=8.55p ps=62.88u pd=47.28u   ; one unit
XMr_uon  rc_up vss       replica vdd sg13_hv_pmos w=8.8u l=0.45u ng=4 as=2.332p ad=1.672p ps=15.32u pd=10.32u ; one unit, held on
XMr_don  rc_dn vdd       replica vss sg13_hv_nmos w=4.4u l=0.45u ng=4 as=1.166p ad=0.836p ps=8.72u pd=5.92u  ; one unit, held on
XMr_dc   rc_dn vcn       rs_dn vss sg13_hv_nmos w=9u   l=0.5u  ng=3  as=2.16p ad=2.16p ps=13.44u pd=13.44u   ; one unit
XMr_ds   rs_dn vbn       vss   vss sg13_hv_nmos w=18u  l=1.0u  ng=6  as=4.32p ad=3.42p ps=26.88u pd=20.28u   ; one unit

* ==============================================================================
* Replica loop and dump follower
* ==============================================================================

* replica above out means too little down current, so vbn rises
Xloop    replica out vbn bias_cp vbq vcp vcn vdd vss chargepump_amp
XRz      vbn vbn_z vss rppd w=2u l=20.5u   ; 2.7 kohm, zero at a third of the crossover
XCc      vbn_z vss cap_cmim w=82u l=82u    ; 10 pF, loop integrator
XCrep    replica vss cap_cmim w=26u l=26u  ; 1 pF, second integrator

* Any up and down mismatch flows into dump while both halves are steered
* there, so the follower has a second stage: a single stage would need
* tens of mV of error to carry 2% of the pump current, and every switch
* edge would carry that error into out.
Xfollow  out dump bias_cp vbq vcp vcn vdd vss chargepump_follow
XCdump   dump vss cap_cmim w=52u l=52u     ; 4 pF, holds dump through an edge

* ==============================================================================
* Preset switch
* ==============================================================================

* The gate is pulled to vdd by a small current and to vss by preset, which
* avoids a level shifter; the source of the pass device is whichever of out
* and vpreset is higher, so it conducts across the window.
XMpre    out   pre_g   vpreset vdd sg13_hv_pmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; about 1.3 kohm at mid-window, small against the filter
XMpre_pu pre_g vbq     vdd     vdd sg13_hv_pmos w=1u  l=1.0u      as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 1.5 uA, only while preset is high
XMpre_pd pre_g preset  vss     vss sg13_hv_nmos w=2u  l=0.45u     as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; wins easily at 1.14 V

* ==============================================================================
* Window comparators
* ==============================================================================

* thresholds are a fixed current over rppd, so they follow the bias
* reference rather than the supply
XMlad    vhigh vbq vdd vdd sg13_hv_pmos w=12u   l=1.0u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u    ; 19 uA down the ladder, less the comparator offsets
XRhigh   vhigh vlow vss rppd w=1u l=251.5u                                                           ; 65 kohm, 1.9 V at the top
XRlow    vlow  vss  vss rppd w=1u l=116u                                                             ; 30 kohm, 0.6 V tap

Xhigh    out vhigh tune_high bias_cp vdd vdd_cmos vss chargepump_above
Xlow     out vlow  tune_low  vbq     vdd vdd_cmos vss chargepump_below

* ==============================================================================
* Wire loads
* ==============================================================================

Xw_out   out         vss cparasitic c=50f  ; 300 um to the filter and the QVCO
Xw_rep   replica     vss cparasitic c=10f  ; local to the replica
Xw_vbp   vbp         vss cparasitic c=20f  ; spans the pump
Xw_vbn   vbn         vss cparasitic c=20f  ; spans the pump
Xw_dump  dump        vss cparasitic c=20f  ; spans the pump
Xw_upop  up_out_p    vss cparasitic c=20f  ; spans the pump
Xw_updp  up_dump_p   vss cparasitic c=20f  ; spans the pump
Xw_dnon  dn_out_n    vss cparasitic c=20f  ; spans the pump
Xw_dndn  dn_dump_n   vss cparasitic c=20f  ; spans the pump

.ends chargepump

* ==============================================================================
* Latch to vdd
* ==============================================================================

* Both edges of a pulse flip the latch through the same kind of nmos kick,
* so the shifted pulse keeps its width. The kicks take their gates straight
* from the PFD drivers. While disabled, reset is held low and the out line
* is forced off in its driver, which costs a static current only if the
* pulse input is high at the same time.

.subckt chargepump_latch in in_b enable_b set reset vdd vss
XMkick_s set    in       vss   vss sg13_hv_nmos w=40u l=0.45u ng=8  as=9.1p ad=7.6p ps=53.64u pd=43.04u   ; three times the latch pmos at 1.14 V of drive
XMkick_r reset  in_b     vss   vss sg13_hv_nmos w=40u l=0.45u ng=8  as=9.1p ad=7.6p ps=53.64u pd=43.04u   ; three times the latch pmos at 1.14 V of drive
XMoff    reset  enable_b vss   vss sg13_hv_nmos w=20u l=0.45u ng=4  as=5.3p ad=3.8p ps=32.12u pd=21.52u   ; beats the latch pmos while disabled
XMlat_s  set    reset    vdd   vdd sg13_hv_pmos w=4u  l=0.45u ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u    ; regenerates the rising side
XMlat_r  reset  set      vdd   vdd sg13_hv_pmos w=4u  l=0.45u ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u    ; regenerates the rising side
Xw_set   set    vss cparasitic c=5f   ; short
Xw_reset reset  vss cparasitic c=5f   ; short
.ends chargepump_latch

* ==============================================================================
* Switch line drivers
* ==============================================================================

* off pulls the first stage low, which turns the line off; it is tied to
* vss on the dump lines so that every line carries the same load

.subckt chargepump_even in out off vdd vss
XMp1  mid  in   vdd vdd sg13_hv_pmos w=4u  l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    ; light load on the latch
XMn1  mid  in   vss vss sg13_hv_nmos w=2u  l=0.45u      as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; light load on the latch
XMoff mid  off  vss vss sg13_hv_nmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; twice the first pmos at 1.14 V and 125 C
XMp2  out  mid  vdd vdd sg13_hv_pmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; 44 um of pmos gate and wire, about 130 fF
XMn2  out  mid  vss vss sg13_hv_nmos w=8u  l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; 44 um of pmos gate and wire, about 130 fF
.ends chargepump_even

* The nmos lines turn off through a wide last stage. A slow turn-off at
* the bottom of the window and the cold corner left the switch's channel
* charge on out, which put the zero-charge point 23 ps early at ff.
.subckt chargepump_odd in out off vdd vss
XMp1  mid  in   vdd vdd sg13_hv_pmos w=4u  l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    ; light load on the latch
XMn1  mid  in   vss vss sg13_hv_nmos w=2u  l=0.45u      as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; light load on the latch
XMoff mid  off  vss vss sg13_hv_nmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; twice the first pmos at 1.14 V and 125 C
XMp2  mid2 mid  vdd vdd sg13_hv_pmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; as the even line, loaded by the last stage
XMn2  mid2 mid  vss vss sg13_hv_nmos w=8u  l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; as the even line, loaded by the last stage
XMp3  out  mid2 vdd vdd sg13_hv_pmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; 16 um of nmos gate and wire, about 65 fF
XMn3  out  mid2 vss vss sg13_hv_nmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; fast turn-off, see above
.ends chargepump_odd

* ==============================================================================
* Replica loop amplifier: rail-to-rail input, folded cascode
* ==============================================================================

* The nmos pair covers the top of the window and the pmos pair the bottom;
* both are live around 1.2 V.

.subckt chargepump_amp inp inn out bias_cp vbq vcp vcn vdd vss
XMnt   tail_n bias_cp vss    vss sg13_hv_nmos w=4.8u l=1.0u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u   ; 25 uA tail
XMn1   f1     inp     tail_n vss sg13_hv_nmos w=4u   l=1.0u      as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; input range down to about 1.1 V
XMn2   f2     inn     tail_n vss sg13_hv_nmos w=4u   l=1.0u      as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; input range down to about 1.1 V
XMpt   tail_p vbq     vdd    vdd sg13_hv_pmos w=16u  l=1.0u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u    ; 25 uA tail
XMp1   g1     inp     tail_p vdd sg13_hv_pmos w=12u  l=1.0u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u    ; input range up to about 1.3 V
XMp2   g2     inn     tail_p vdd sg13_hv_pmos w=12u  l=1.0u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u    ; input range up to about 1.3 V
XMps1  f1     vbq     vdd    vdd sg13_hv_pmos w=24u  l=1.0u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u    ; 37.5 uA, above the largest pair current
XMps2  f2     vbq     vdd    vdd sg13_hv_pmos w=24u  l=1.0u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u    ; 37.5 uA, above the largest pair current
XMpc1  o1     vcp     f1     vdd sg13_hv_pmos w=8u   l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u     ; folding cascode
XMpc2  out    vcp     f2     vdd sg13_hv_pmos w=8u   l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u     ; folding cascode
XMnc1  o1     vcn     g1     vss sg13_hv_nmos w=4u   l=0.5u      as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; mirror cascode
XMnc2  out    vcn     g2     vss sg13_hv_nmos w=4u   l=0.5u      as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; mirror cascode
XMns1  g1     o1      vss    vss sg13_hv_nmos w=9.6u l=1.0u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u  ; mirror, 37.5 uA
XMns2  g2     o1      vss    vss sg13_hv_nmos w=9.6u l=1.0u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u  ; mirror, 37.5 uA
.ends chargepump_amp

* ==============================================================================
* Dump follower: the amplifier, then a pmos stage with a current sink
* ==============================================================================

.subckt chargepump_follow in out bias_cp vbq vcp vcn vdd vss
Xfirst   out in first bias_cp vbq vcp vcn vdd vss chargepump_amp
XMo_p    out first  vdd vdd sg13_hv_pmos w=16u  l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    ; sources the mismatch and the edges
XMo_n    out bias_cp vss vss sg13_hv_nmos w=9.6u l=1.0u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u  ; 50 uA, sinks 2% of icp 7 with room
XRm      first mid_m vss rppd w=1u l=8u                                                             ; about 2 kohm, nulls the Miller zero
XCm      mid_m out cap_cmim w=36u l=36u                                                             ; 2 pF, sets the crossover near 5 MHz
.ends chargepump_follow

* ==============================================================================
* Comparators
* ==============================================================================

* above: nmos pair for a threshold near the top of the window, then a pmos
* stage, because the pair's low level sits a gate voltage below the input
.subckt chargepump_above in ref flag bias_cp vdd vdd_cmos vss
XMt   tail  bias_cp vss  vss sg13_hv_nmos w=2.4u l=1.0u      as=0.816p ad=0.816p ps=5.48u pd=5.48u   ; 12.5 uA tail
XMi   d_in  in      tail vss sg13_hv_nmos w=4u   l=1.0u      as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; input pair
XMr   d_ref ref     tail vss sg13_hv_nmos w=4u   l=1.0u      as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; input pair
XMl   d_in  d_in    vdd  vdd sg13_hv_pmos w=4u   l=1.0u      as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; mirror load
XMm   d_ref d_in    vdd  vdd sg13_hv_pmos w=4u   l=1.0u      as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; mirror load
XMg   gain  d_ref   vdd  vdd sg13_hv_pmos w=4u   l=0.45u     as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; second stage, full swing
XMs   gain  bias_cp vss  vss sg13_hv_nmos w=2.4u l=1.0u      as=0.816p ad=0.816p ps=5.48u pd=5.48u   ; 12.5 uA load
XMop  flag  gain    vdd_cmos vdd_cmos sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; thick gate takes the 2.5 V swing
XMon  flag  gain    vss  vss sg13_hv_nmos w=1u   l=0.45u     as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; thick gate takes the 2.5 V swing
.ends chargepump_above

* below: pmos pair for a threshold near the bottom of the window; its
* output swings from vss to above vdd_cmos, so one inverter follows
.subckt chargepump_below in ref flag vbq vdd vdd_cmos vss
XMt   tail  vbq     vdd  vdd sg13_hv_pmos w=8u   l=1.0u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; 12.5 uA tail
XMi   d_in  in      tail vdd sg13_hv_pmos w=8u   l=1.0u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; input pair
XMr   d_ref ref     tail vdd sg13_hv_pmos w=8u   l=1.0u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; input pair
XMl   d_in  d_in    vss  vss sg13_hv_nmos w=2u   l=1.0u      as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; mirror load
XMm   d_ref d_in    vss  vss sg13_hv_nmos w=2u   l=1.0u      as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; mirror load
XMop  flag  d_ref   vdd_cmos vdd_cmos sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; thick gate takes the 1.6 V swing
XMon  flag  d_ref   vss  vss sg13_hv_nmos w=1u   l=0.45u     as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; thick gate takes the 1.6 V swing
.ends chargepump_below
