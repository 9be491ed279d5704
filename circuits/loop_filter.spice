* ------------------------------------------------------------------------------
* loop_filter.spice        second-order passive loop filter
* ------------------------------------------------------------------------------

* Values follow a 1.5 MHz crossover at 62 degrees with N 30.2, centred on the
* settled Kv of every lock point at tt, ss and ff (54.8 to 95.0 MHz/V, centre
* 72.2 MHz/V) and on the pump's Icp R at code 4 (4.04 to 4.13 V, centre
* 4.09 V, so 472 uA on the tt resistance). Each part is one group.

.subckt loop_filter vtune vss

* shunt capacitor C2, 3.17 pF
XC2      vtune vss   cap_cmim w=45.9u l=45.9u          ; 3.17 pF at 1.5 fF/um2

* series resistor R, 8.90 kohm
XR       vtune mid   vss rppd w=2u l=68.6u             ; 8.90 kohm at 260 ohm/sq

* integrating capacitor C1, 47.8 pF as four plates
XC1a     mid   vss   cap_cmim w=89.2u l=89.2u          ; 11.9 pF each
XC1b     mid   vss   cap_cmim w=89.2u l=89.2u          ; 11.9 pF each
XC1c     mid   vss   cap_cmim w=89.2u l=89.2u          ; 11.9 pF each
XC1d     mid   vss   cap_cmim w=89.2u l=89.2u          ; 11.9 pF each

Xw_mid   mid   vss   cparasitic c=25f                  ; 180 um between R and C1

.ends loop_filter
