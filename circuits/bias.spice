* ------------------------------------------------------------------------------
* bias.spice               bandgap-referenced bias currents and preset
* ------------------------------------------------------------------------------

.subckt bias enable bias_tail bias_var bias_cml bias_cp bias_buf vpreset vdd vdd_cmos vss

* ==============================================================================
* Enable level shifter
* ==============================================================================

XMe1     enb       enable    vss       vss      sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; inverts enable for XMl2
XMe2     enb       enable    vdd_cmos  vdd_cmos sg13_lv_pmos w=1u      l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u   ; sized as a kit inverter
XMl1     off       enable    vss       vss      sg13_hv_nmos w=2u      l=0.45u  ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   ; wins over XMl3 from a 1.14 V gate
XMl2     on        enb       vss       vss      sg13_hv_nmos w=2u      l=0.45u  ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   ; wins over XMl4 from a 1.14 V gate
XMl3     off       on        vdd       vdd      sg13_hv_pmos w=0.5u    l=2u     ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; weak latch pull-up
XMl4     on        off       vdd       vdd      sg13_hv_pmos w=0.5u    l=2u     ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; weak latch pull-up

* ==============================================================================
* Bandgap core
* ==============================================================================

* Equal branch currents into Q1 and eight times Q2 put dVbe across XR1, and XR2a and
* XR2b add Vbe/R, so each branch current is close to 1.06 V over XR2 at any temperature.
* The unit leg is 10 uA, in moderate inversion so that the cascoded outputs keep
* their current up to vdd - 0.5 V.
XMmd     sd        pg        vdd       vdd      sg13_hv_pmos w=20u     l=1u     ng=2  ad=3.8p    as=6.8p    pd=20.76u  ps=41.36u  ; unit leg, diode through its cascode
XMcd     pg        pc        sd        vdd      sg13_hv_pmos w=10u     l=0.5u   ng=1  ad=3.4p    as=3.4p    pd=20.68u  ps=20.68u  ; cascode, 0.25 V left for the mirror
XMma     sa        pg        vdd       vdd      sg13_hv_pmos w=20u     l=1u     ng=2  ad=3.8p    as=6.8p    pd=20.76u  ps=41.36u  ; unit leg into Q1
XMca     na        pc        sa        vdd      sg13_hv_pmos w=10u     l=0.5u   ng=1  ad=3.4p    as=3.4p    pd=20.68u  ps=20.68u  ; cascode, 0.25 V left for the mirror
XMmb     sb        pg        vdd       vdd      sg13_hv_pmos w=20u     l=1u     ng=2  ad=3.8p    as=6.8p    pd=20.76u  ps=41.36u  ; unit leg into Q2
XMcb     nb        pc        sb        vdd      sg13_hv_pmos w=10u     l=0.5u   ng=1  ad=3.4p    as=3.4p    pd=20.68u  ps=20.68u  ; cascode, 0.25 V left for the mirror
XQ1      na        na        vss       vss      npn13G2      Nx=1                                             ; unit diode
XQ2a     nc        nc        vss       vss      npn13G2      Nx=1                                             ; eight units give 54 mV of dVbe
XQ2b     nc        nc        vss       vss      npn13G2      Nx=1                                             ; eight units give 54 mV of dVbe
XQ2c     nc        nc        vss       vss      npn13G2      Nx=1                                             ; eight units give 54 mV of dVbe
XQ2d     nc        nc        vss       vss      npn13G2      Nx=1                                             ; eight units give 54 mV of dVbe
XQ2e     nc        nc        vss       vss      npn13G2      Nx=1                                             ; eight units give 54 mV of dVbe
XQ2f     nc        nc        vss       vss      npn13G2      Nx=1                                             ; eight units give 54 mV of dVbe
XQ2g     nc        nc        vss       vss      npn13G2      Nx=1                                             ; eight units give 54 mV of dVbe
XQ2h     nc        nc        vss       vss      npn13G2      Nx=1                                             ; eight units give 54 mV of dVbe
XR1      nb        nc        vss                rppd         w=0.5u l=31u                                     ; 16 kohm, sets the ptat part
XR2a     na        vss       vss                rppd         w=0.5u l=208u                                    ; 108 kohm, flattens the sum
XR2b     nb        vss       vss                rppd         w=0.5u l=208u                                    ; matches XR2a

* ==============================================================================
* Error amplifier
* ==============================================================================

* The amplifier holds na and nb equal and drives pg through XM2, so the diode leg
* sets the unit current. XCc with XRz keeps over 65 degrees of phase margin at every corner.
XMt      tl        pg        vdd       vdd      sg13_hv_pmos w=20u     l=1u     ng=2  ad=3.8p    as=6.8p    pd=20.76u  ps=41.36u  ; one unit of tail current
XMia     nd        na        tl        vdd      sg13_hv_pmos w=10u     l=1u     ng=1  ad=3.4p    as=3.4p    pd=20.68u  ps=20.68u  ; input pair, low offset
XMib     v1        nb        tl        vdd      sg13_hv_pmos w=10u     l=1u     ng=1  ad=3.4p    as=3.4p    pd=20.68u  ps=20.68u  ; input pair, low offset
XMna     nd        nd        vss       vss      sg13_hv_nmos w=2u      l=2u     ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   ; mirror load, long for gain
XMnb     v1        nd        vss       vss      sg13_hv_nmos w=2u      l=2u     ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   ; mirror load, long for gain
XM2      pg        v1        vss       vss      sg13_hv_nmos w=2u      l=2u     ng=1  ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u   ; sinks the diode leg, v1 near 1 V
XCc      v1        vz                           cap_cmim     w=20u l=20u                                      ; 0.6 pF dominant pole
XRz      vz        vss       vss                rppd         w=0.5u l=80u                                     ; 42 kohm zero near crossover
XCpg     pg        vdd                          cap_cmim     w=10u l=10u                                      ; holds pg to vdd against supply steps

* ==============================================================================
* Cascode bias
* ==============================================================================

XMpb     pc        pc        vdd       vdd      sg13_hv_pmos w=2.5u    l=1u     ng=1  ad=0.85p   as=0.85p   pd=5.68u   ps=5.68u   ; narrow diode puts pc 1.15 V below vdd
XRpb     pc        pcs       vss                rppd         w=0.5u l=270u                                    ; 140 kohm, 10 uA from the first volt of vdd
XMnpb    pcs       on        vss       vss      sg13_hv_nmos w=1u      l=0.45u  ng=1  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u   ; switch, off in power-down

* ==============================================================================
* Start-up
* ==============================================================================

* Besides zero current the core has a second rest state near 4 uA a leg, where both
* diodes are off and the amplifier sees no input. Q3 copies the Q1 current, which is
* only present in the right state. While it is missing, st stays low, XMsv lifts v1
* and XMsk pulls pg. XCst holds XMsk on for a while after Q3 wakes, so the
* amplifier has taken over before the kick goes away.
XQ3      sq        na        vss       vss      npn13G2      Nx=1                                             ; copies the Q1 current
XMsq     qd        vdd_cmos  sq        vss      sg13_hv_nmos w=1u      l=0.45u  ng=1  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u   ; keeps Q3 below its 1.6 V vce limit
XMq1     qd        qd        vdd       vdd      sg13_hv_pmos w=4u      l=1u     ng=1  ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   ; mirror of the Q3 current
XMq2     st        qd        vdd       vdd      sg13_hv_pmos w=8u      l=1u     ng=2  ad=1.52p   as=2.72p   pd=8.76u   ps=17.36u  ; gain of two into st
XMsd     st        vdd_cmos  vss       vss      sg13_hv_nmos w=0.3u    l=6u     ng=1  ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   ; 0.6 to 1.6 uA, under a third of the Q3 copy
XMi1     stb       st        on        vdd      sg13_hv_pmos w=0.5u    l=0.5u   ng=1  ad=0.17p   as=0.17p   pd=1.68u   ps=1.68u   ; raises stb at once
XMi2     stb       st        vss       vss      sg13_hv_nmos w=0.3u    l=10u    ng=1  ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   ; slow release with XCst
XCst     stb       vss                          cap_cmim     w=10u l=10u                                      ; 0.15 pF release delay
XMsk     pg        stb       vss       vss      sg13_hv_nmos w=0.3u    l=9u     ng=1  ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   ; weak kick, below the unit current
XMsv     v1        st        on        vdd      sg13_hv_pmos w=0.3u    l=10u    ng=1  ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   ; slow lift of v1, no overshoot

* ==============================================================================
* Power-down
* ==============================================================================

XMo1     pg        on        vdd       vdd      sg13_hv_pmos w=1u      l=0.5u   ng=1  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u   ; turns every mirror off
XMo2     v1        off       vss       vss      sg13_hv_nmos w=1u      l=0.5u   ng=1  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u   ; parks the amplifier output
XMo3     stb       off       vss       vss      sg13_hv_nmos w=1u      l=0.5u   ng=1  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u   ; no kick while disabled
XMo4     pc        on        vdd       vdd      sg13_hv_pmos w=1u      l=0.5u   ng=1  ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u   ; opens the cascodes

* ==============================================================================
* Outputs
* ==============================================================================

* Every output is whole unit legs with one cascode each, so the ratios hold at every
* corner. The receivers sink each current into their own diode.
XMmtail  stail     pg        vdd       vdd      sg13_hv_pmos w=400u    l=1u     ng=40 ad=76p     as=79p     pd=415.2u  ps=435.8u  ; 20 unit legs, 200 uA to the qvco tails
XMctail  bias_tail pc        stail     vdd      sg13_hv_pmos w=200u    l=0.5u   ng=20 ad=38p     as=41p     pd=207.6u  ps=228.2u  ; cascode, flat from 0.4 V to vdd - 0.5 V
XMmvar   svar      pg        vdd       vdd      sg13_hv_pmos w=40u     l=1u     ng=4  ad=7.6p    as=10.6p   pd=41.52u  ps=62.12u  ; 2 unit legs, 20 uA to the varactor bias
XMcvar   bias_var  pc        svar      vdd      sg13_hv_pmos w=20u     l=0.5u   ng=2  ad=3.8p    as=6.8p    pd=20.76u  ps=41.36u  ; cascode, flat from 0.4 V to vdd - 0.5 V
XMmcml   scml      pg        vdd       vdd      sg13_hv_pmos w=200u    l=1u     ng=20 ad=38p     as=41p     pd=207.6u  ps=228.2u  ; 10 unit legs, 100 uA to the cml divider cell
XMccml   bias_cml  pc        scml      vdd      sg13_hv_pmos w=100u    l=0.5u   ng=10 ad=19p     as=22p     pd=103.8u  ps=124.4u  ; cascode, flat from 0.4 V to vdd - 0.5 V
XMmbuf   sbuf      pg        vdd       vdd      sg13_hv_pmos w=200u    l=1u     ng=20 ad=38p     as=41p     pd=207.6u  ps=228.2u  ; 10 unit legs, 100 uA to the dummy divider cell
XMcbuf   bias_buf  pc        sbuf      vdd      sg13_hv_pmos w=100u    l=0.5u   ng=10 ad=19p     as=22p     pd=103.8u  ps=124.4u  ; cascode, flat from 0.4 V to vdd - 0.5 V
XMmcp    scp       pg        vdd       vdd      sg13_hv_pmos w=100u    l=1u     ng=10 ad=19p     as=22p     pd=103.8u  ps=124.4u  ; 5 unit legs, 50 uA to the charge pump
XMccp    bias_cp   pc        scp       vdd      sg13_hv_pmos w=50u     l=0.5u   ng=5  ad=11p     as=11p     pd=62.2u   ps=62.2u   ; cascode, flat from 0.4 V to vdd - 0.5 V

* ==============================================================================
* Preset divider
* ==============================================================================

XRt      vdd       vpreset   vss                rppd         w=1u l=32.5u                                     ; 8.5 kohm, 4.3 kohm source with XRb
XRb      vpreset   nsw       vss                rppd         w=1u l=31.8u                                     ; short by the switch resistance
XMdv     nsw       on        vss       vss      sg13_hv_nmos w=10u     l=0.45u  ng=1  ad=3.4p    as=3.4p    pd=20.68u  ps=20.68u  ; 180 ohm switch, off in power-down

* ==============================================================================
* Wire loads
* ==============================================================================

Xwpg     pg        vss                          cparasitic   c=15f                                            ; gate line along all output legs, 100 um
Xwpc     pc        vss                          cparasitic   c=10f                                            ; cascode gate line, 70 um
Xwna     na        vss                          cparasitic   c=3f                                             ; core net, 20 um
Xwnb     nb        vss                          cparasitic   c=3f                                             ; core net, 20 um
Xwv1     v1        vss                          cparasitic   c=3f                                             ; amplifier output, 20 um

.ends bias
