* ------------------------------------------------------------------------------
* dtc.spice                switched-capacitor delay line for the feedback edge
* ------------------------------------------------------------------------------

.subckt dtc in out code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 enable vdd_cmos vss

* ==============================================================================
* Input gate and ramp driver gate
* ==============================================================================

* in rising pulls s low, and s stays low until the detector has tripped, even
* when in falls first: the divider's pulse is two or three oscillator periods,
* shorter than the delay at high codes. s reaches x, the gate of the ramp
* driver, through two inverters, so one strong nmos holds x low through the
* whole ramp whatever in does, and the delay does not depend on when in falls.
* The pull-up of s and its keeper take held, an inverter copy of out, because
* the node between the pull-up pmos, kicked when in falls, would couple into
* trip through the gate of that pmos and shift the detector by about 1 ps.
XMga     s        in       xs       vss      sg13_lv_nmos w=1u      l=0.13u ng=1   ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u   ; stacked pair pulls s down in 43 ps (90 to 10%, tt)
XMgb     xs       enable   vss      vss      sg13_lv_nmos w=1u      l=0.13u ng=1   ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u   ; enable low parks s high
XMgc     su       in       vdd_cmos vdd_cmos sg13_lv_pmos w=0.6u    l=0.13u ng=1   ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u   ; pull-up for the untimed edge
XMge     s        held     su       vdd_cmos sg13_lv_pmos w=0.6u    l=0.13u ng=1   ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u   ; only once the detector has tripped
XMgd     s        enable   vdd_cmos vdd_cmos sg13_lv_pmos w=0.6u    l=0.13u ng=1   ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u   ; holds s high when disabled
Xws      s        vss                        cparasitic   c=1f        ; short local net
XMka     s        sb       ka       vss      sg13_lv_nmos w=0.3u    l=0.13u ng=1   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   ; holds s low until held falls
XMkb     ka       held     kb       vss      sg13_lv_nmos w=0.3u    l=0.13u ng=1   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   ; s drives only gates, so a weak keeper is enough
XMkc     kb       enable   vss      vss      sg13_lv_nmos w=0.3u    l=0.13u ng=1   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u
XMkd     s        sb       vdd_cmos vdd_cmos sg13_lv_pmos w=0.15u   l=0.5u  ng=1   ad=0.051p   as=0.051p   pd=0.98u   ps=0.98u   ; weak, holds s high between edges
XMsa     sb       s        vss      vss      sg13_lv_nmos w=0.6u    l=0.13u ng=1   ad=0.204p   as=0.204p   pd=1.88u   ps=1.88u   ; predriver, and the keepers' sense of s
XMsb     sb       s        vdd_cmos vdd_cmos sg13_lv_pmos w=1u      l=0.13u ng=1   ad=0.34p    as=0.34p    pd=2.68u   ps=2.68u   ; twice the nmos, for like edges on sb
XMsc     x        sb       vss      vss      sg13_lv_nmos w=2u      l=0.13u ng=2   ad=0.38p    as=0.68p    pd=2.76u   ps=5.36u   ; holds x within 2 mV against the ramp's Miller current
XMsd     x        sb       vdd_cmos vdd_cmos sg13_lv_pmos w=2u      l=0.13u ng=2   ad=0.38p    as=0.68p    pd=2.76u   ps=5.36u   ; clears the ramp soon after the trip
Xwx      x        vss                        cparasitic   c=4f        ; 10 um to the ramp driver

* ==============================================================================
* Ramp driver and ramp node
* ==============================================================================

* The pmos charges the ramp node in saturation up to the detector threshold, so the
* delay follows the switched charge. Its width sets about 440 ps of range at tt.
XMrp     ramp     x        vdd_cmos vdd_cmos sg13_lv_pmos w=3.7u    l=0.13u ng=2   ad=0.703p   as=1.258p   pd=4.46u   ps=8.76u   ; range above 300 ps at ff
XMrn     ramp     x        vss      vss      sg13_lv_nmos w=4u      l=0.13u ng=2   ad=0.76p    as=1.36p    pd=4.76u   ps=9.36u   ; clears the ramp well inside the low half
Xwr      ramp     vss                        cparasitic   c=20f       ; array spine, about 80 um

* ==============================================================================
* Switched capacitor bits
* ==============================================================================

* Each bit is 2^k fingers of one unit: a pmos gate capacitor with its channel on
* plate_k, a long pmos that holds plate_k at vdd_cmos (on) and an nmos that holds it
* at vss (off). The long pull-up makes every on unit lag the ramp by the same small
* amount. The lag is deliberate, because it cancels most of the bow that the detector
* adds as the ramp slows. Every bit must use the same unit, or the weights drift from
* binary over the corners.

* bit 0
XMb0a    gate0    code0    vss      vss      sg13_lv_nmos w=0.3u    l=0.13u ng=1   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   ; one finger up to 16 units
XMb0b    gate0    code0    vdd_cmos vdd_cmos sg13_lv_pmos w=0.5u    l=0.13u ng=1   ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u   ; predriver pull-up
XMb0c    plate0   gate0    vdd_cmos vdd_cmos sg13_lv_pmos w=0.15u   l=0.63u ng=1   ad=0.051p   as=0.051p   pd=0.98u   ps=0.98u   ; length sets the lag that straightens the curve
XMb0d    plate0   gate0    vss      vss      sg13_lv_nmos w=0.15u   l=0.13u ng=1   ad=0.051p   as=0.051p   pd=0.98u   ps=0.98u   ; holds the off level, minimum width
XMb0e    plate0   ramp     plate0   vdd_cmos sg13_lv_pmos w=0.3u    l=0.2u  ng=1   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   ; 0.43 ps a unit at tt
Xwb0     plate0   vss                        cparasitic   c=0.5f      ; plate strap over 1 unit

* bit 1
XMb1a    gate1    code1    vss      vss      sg13_lv_nmos w=0.3u    l=0.13u ng=1   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   ; one finger up to 16 units
XMb1b    gate1    code1    vdd_cmos vdd_cmos sg13_lv_pmos w=0.5u    l=0.13u ng=1   ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u   ; predriver pull-up
XMb1c    plate1   gate1    vdd_cmos vdd_cmos sg13_lv_pmos w=0.3u    l=0.63u ng=2   ad=0.057p   as=0.102p   pd=1.06u   ps=1.96u   ; length sets the lag that straightens the curve
XMb1d    plate1   gate1    vss      vss      sg13_lv_nmos w=0.3u    l=0.13u ng=2   ad=0.057p   as=0.102p   pd=1.06u   ps=1.96u   ; holds the off level, minimum width
XMb1e    plate1   ramp     plate1   vdd_cmos sg13_lv_pmos w=0.6u    l=0.2u  ng=2   ad=0.114p   as=0.204p   pd=1.36u   ps=2.56u   ; 0.43 ps a unit at tt
Xwb1     plate1   vss                        cparasitic   c=0.5f      ; plate strap over 2 units

* bit 2
XMb2a    gate2    code2    vss      vss      sg13_lv_nmos w=0.3u    l=0.13u ng=1   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   ; one finger up to 16 units
XMb2b    gate2    code2    vdd_cmos vdd_cmos sg13_lv_pmos w=0.5u    l=0.13u ng=1   ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u   ; predriver pull-up
XMb2c    plate2   gate2    vdd_cmos vdd_cmos sg13_lv_pmos w=0.6u    l=0.63u ng=4   ad=0.114p   as=0.159p   pd=2.12u   ps=3.02u   ; length sets the lag that straightens the curve
XMb2d    plate2   gate2    vss      vss      sg13_lv_nmos w=0.6u    l=0.13u ng=4   ad=0.114p   as=0.159p   pd=2.12u   ps=3.02u   ; holds the off level, minimum width
XMb2e    plate2   ramp     plate2   vdd_cmos sg13_lv_pmos w=1.2u    l=0.2u  ng=4   ad=0.228p   as=0.318p   pd=2.72u   ps=3.92u   ; 0.43 ps a unit at tt
Xwb2     plate2   vss                        cparasitic   c=0.5f      ; plate strap over 4 units

* bit 3
XMb3a    gate3    code3    vss      vss      sg13_lv_nmos w=0.3u    l=0.13u ng=1   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   ; one finger up to 16 units
XMb3b    gate3    code3    vdd_cmos vdd_cmos sg13_lv_pmos w=0.5u    l=0.13u ng=1   ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u   ; predriver pull-up
XMb3c    plate3   gate3    vdd_cmos vdd_cmos sg13_lv_pmos w=1.2u    l=0.63u ng=8   ad=0.228p   as=0.273p   pd=4.24u   ps=5.14u   ; length sets the lag that straightens the curve
XMb3d    plate3   gate3    vss      vss      sg13_lv_nmos w=1.2u    l=0.13u ng=8   ad=0.228p   as=0.273p   pd=4.24u   ps=5.14u   ; holds the off level, minimum width
XMb3e    plate3   ramp     plate3   vdd_cmos sg13_lv_pmos w=2.4u    l=0.2u  ng=8   ad=0.456p   as=0.546p   pd=5.44u   ps=6.64u   ; 0.43 ps a unit at tt
Xwb3     plate3   vss                        cparasitic   c=0.5f      ; plate strap over 8 units

* bit 4
XMb4a    gate4    code4    vss      vss      sg13_lv_nmos w=0.3u    l=0.13u ng=1   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   ; one finger up to 16 units
XMb4b    gate4    code4    vdd_cmos vdd_cmos sg13_lv_pmos w=0.5u    l=0.13u ng=1   ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u   ; predriver pull-up
XMb4c    plate4   gate4    vdd_cmos vdd_cmos sg13_lv_pmos w=2.4u    l=0.63u ng=16  ad=0.456p   as=0.501p   pd=8.48u   ps=9.38u   ; length sets the lag that straightens the curve
XMb4d    plate4   gate4    vss      vss      sg13_lv_nmos w=2.4u    l=0.13u ng=16  ad=0.456p   as=0.501p   pd=8.48u   ps=9.38u   ; holds the off level, minimum width
XMb4e    plate4   ramp     plate4   vdd_cmos sg13_lv_pmos w=4.8u    l=0.2u  ng=16  ad=0.912p   as=1.002p   pd=10.88u  ps=12.08u  ; 0.43 ps a unit at tt
Xwb4     plate4   vss                        cparasitic   c=0.5f      ; plate strap over 16 units

* bit 5
XMb5a    gate5    code5    vss      vss      sg13_lv_nmos w=0.6u    l=0.13u ng=2   ad=0.114p   as=0.204p   pd=1.36u   ps=2.56u   ; one finger per 16 units
XMb5b    gate5    code5    vdd_cmos vdd_cmos sg13_lv_pmos w=1u      l=0.13u ng=2   ad=0.19p    as=0.34p    pd=1.76u   ps=3.36u   ; predriver pull-up
XMb5c    plate5   gate5    vdd_cmos vdd_cmos sg13_lv_pmos w=4.8u    l=0.63u ng=32  ad=0.912p   as=0.957p   pd=16.96u  ps=17.86u  ; length sets the lag that straightens the curve
XMb5d    plate5   gate5    vss      vss      sg13_lv_nmos w=4.8u    l=0.13u ng=32  ad=0.912p   as=0.957p   pd=16.96u  ps=17.86u  ; holds the off level, minimum width
XMb5e    plate5   ramp     plate5   vdd_cmos sg13_lv_pmos w=9.6u    l=0.2u  ng=32  ad=1.824p   as=1.914p   pd=21.76u  ps=22.96u  ; 0.43 ps a unit at tt
Xwb5     plate5   vss                        cparasitic   c=0.75f     ; plate strap over 32 units

* bit 6
XMb6a    gate6    code6    vss      vss      sg13_lv_nmos w=1.2u    l=0.13u ng=4   ad=0.228p   as=0.318p   pd=2.72u   ps=3.92u   ; one finger per 16 units
XMb6b    gate6    code6    vdd_cmos vdd_cmos sg13_lv_pmos w=2u      l=0.13u ng=4   ad=0.38p    as=0.53p    pd=3.52u   ps=5.12u   ; predriver pull-up
XMb6c    plate6   gate6    vdd_cmos vdd_cmos sg13_lv_pmos w=9.6u    l=0.63u ng=64  ad=1.824p   as=1.869p   pd=33.92u  ps=34.82u  ; length sets the lag that straightens the curve
XMb6d    plate6   gate6    vss      vss      sg13_lv_nmos w=9.6u    l=0.13u ng=64  ad=1.824p   as=1.869p   pd=33.92u  ps=34.82u  ; holds the off level, minimum width
XMb6e    plate6   ramp     plate6   vdd_cmos sg13_lv_pmos w=19.2u   l=0.2u  ng=64  ad=3.648p   as=3.738p   pd=43.52u  ps=44.72u  ; 0.43 ps a unit at tt
Xwb6     plate6   vss                        cparasitic   c=1f        ; plate strap over 64 units

* bit 7
XMb7a    gate7    code7    vss      vss      sg13_lv_nmos w=2.4u    l=0.13u ng=8   ad=0.456p   as=0.546p   pd=5.44u   ps=6.64u   ; one finger per 16 units
XMb7b    gate7    code7    vdd_cmos vdd_cmos sg13_lv_pmos w=4u      l=0.13u ng=8   ad=0.76p    as=0.91p    pd=7.04u   ps=8.64u   ; predriver pull-up
XMb7c    plate7   gate7    vdd_cmos vdd_cmos sg13_lv_pmos w=19.2u   l=0.63u ng=128 ad=3.648p   as=3.693p   pd=67.84u  ps=68.74u  ; length sets the lag that straightens the curve
XMb7d    plate7   gate7    vss      vss      sg13_lv_nmos w=19.2u   l=0.13u ng=128 ad=3.648p   as=3.693p   pd=67.84u  ps=68.74u  ; holds the off level, minimum width
XMb7e    plate7   ramp     plate7   vdd_cmos sg13_lv_pmos w=38.4u   l=0.2u  ng=128 ad=7.296p   as=7.386p   pd=87.04u  ps=88.24u  ; 0.43 ps a unit at tt
Xwb7     plate7   vss                        cparasitic   c=1.5f      ; plate strap over 128 units

* bit 8
XMb8a    gate8    code8    vss      vss      sg13_lv_nmos w=4.8u    l=0.13u ng=16  ad=0.912p   as=1.002p   pd=10.88u  ps=12.08u  ; one finger per 16 units
XMb8b    gate8    code8    vdd_cmos vdd_cmos sg13_lv_pmos w=8u      l=0.13u ng=16  ad=1.52p    as=1.67p    pd=14.08u  ps=15.68u  ; predriver pull-up
XMb8c    plate8   gate8    vdd_cmos vdd_cmos sg13_lv_pmos w=38.4u   l=0.63u ng=256 ad=7.296p   as=7.341p   pd=135.7u  ps=136.6u  ; length sets the lag that straightens the curve
XMb8d    plate8   gate8    vss      vss      sg13_lv_nmos w=38.4u   l=0.13u ng=256 ad=7.296p   as=7.341p   pd=135.7u  ps=136.6u  ; holds the off level, minimum width
XMb8e    plate8   ramp     plate8   vdd_cmos sg13_lv_pmos w=76.8u   l=0.2u  ng=256 ad=14.59p   as=14.68p   pd=174.1u  ps=175.3u  ; 0.43 ps a unit at tt
Xwb8     plate8   vss                        cparasitic   c=2.5f      ; plate strap over 256 units

* bit 9
XMb9a    gate9    code9    vss      vss      sg13_lv_nmos w=9.6u    l=0.13u ng=32  ad=1.824p   as=1.914p   pd=21.76u  ps=22.96u  ; one finger per 16 units
XMb9b    gate9    code9    vdd_cmos vdd_cmos sg13_lv_pmos w=16u     l=0.13u ng=32  ad=3.04p    as=3.19p    pd=28.16u  ps=29.76u  ; predriver pull-up
XMb9c    plate9   gate9    vdd_cmos vdd_cmos sg13_lv_pmos w=76.8u   l=0.63u ng=512 ad=14.59p   as=14.64p   pd=271.4u  ps=272.3u  ; length sets the lag that straightens the curve
XMb9d    plate9   gate9    vss      vss      sg13_lv_nmos w=76.8u   l=0.13u ng=512 ad=14.59p   as=14.64p   pd=271.4u  ps=272.3u  ; holds the off level, minimum width
XMb9e    plate9   ramp     plate9   vdd_cmos sg13_lv_pmos w=153.6u  l=0.2u  ng=512 ad=29.18p   as=29.27p   pd=348.2u  ps=349.4u  ; 0.43 ps a unit at tt
Xwb9     plate9   vss                        cparasitic   c=4.5f      ; plate strap over 512 units

* ==============================================================================
* Threshold detector and output
* ==============================================================================

* The output feeds back through XMdc, so the detector snaps once the ramp reaches
* its trip point and its own delay hardly depends on the ramp slope. XMdc pulls foot
* fully to the rail in every reset; an nmos follower there would leave foot creeping
* for microseconds and the delay would depend on the time since the last edge.
XMda     foot     ramp     vss      vss      sg13_lv_nmos w=2u      l=0.13u ng=1   ad=0.68p    as=0.68p    pd=4.68u   ps=4.68u   ; trips near 0.85 V with XMdc
XMdb     trip     ramp     foot     vss      sg13_lv_nmos w=2u      l=0.13u ng=1   ad=0.68p    as=0.68p    pd=4.68u   ps=4.68u   ; matches XMda
XMdc     foot     out      vdd_cmos vdd_cmos sg13_lv_pmos w=0.3u    l=0.13u ng=1   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   ; restores foot to the rail each reset
XMdd     trip     ramp     vdd_cmos vdd_cmos sg13_lv_pmos w=0.5u    l=0.13u ng=1   ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u   ; weak pull-up, reset is untimed
Xwt      trip     vss                        cparasitic   c=3f        ; short local net
XMha     held     out      vss      vss      sg13_lv_nmos w=0.3u    l=0.13u ng=1   ad=0.102p   as=0.102p   pd=1.28u   ps=1.28u   ; copy of trip for the input gate, off the detector node
XMhb     held     out      vdd_cmos vdd_cmos sg13_lv_pmos w=0.5u    l=0.13u ng=1   ad=0.17p    as=0.17p    pd=1.68u   ps=1.68u
XMoa     out      trip     vss      vss      sg13_lv_nmos w=2.96u   l=0.13u ng=4   ad=0.5624p  as=0.7844p  pd=4.48u   ps=6.56u   ; sg13g2_buf_4 output stage
XMob     out      trip     vdd_cmos vdd_cmos sg13_lv_pmos w=4.48u   l=0.13u ng=4   ad=0.8512p  as=1.187p   pd=6u      ps=8.84u   ; fb edge as steep as the kit buffer on ref
Xwo      out      vss                        cparasitic   c=3f        ; output pin stub

.ends dtc
