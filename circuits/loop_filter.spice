* ------------------------------------------------------------------------------
* loop_filter.spice        second-order passive loop filter
* ------------------------------------------------------------------------------

* Values follow a 1.5 MHz crossover at 62 degrees with Icp 500 uA, N 30.3 and
* Kv 70.3 MHz/V, the slope that the loop bench fitted at the lock point of band
* 14 at tt on the schematic. Each part is one group.

.subckt loop_filter vtune vss

* shunt capacitor C2, 3.26 pF
XC2      vtune vss   cap_cmim w=46.6u l=46.6u          ; 3.26 pF at 1.5 fF/um2

* series resistor R, 8.67 kohm
XR       vtune mid   vss rppd w=2u l=66.7u             ; 8.67 kohm at 260 ohm/sq

* integrating capacitor C1, 49.1 pF as four plates
XC1a     mid   vss   cap_cmim w=90.5u l=90.5u          ; 12.3 pF each
XC1b     mid   vss   cap_cmim w=90.5u l=90.5u          ; 12.3 pF each
XC1c     mid   vss   cap_cmim w=90.5u l=90.5u          ; 12.3 pF each
XC1d     mid   vss   cap_cmim w=90.5u l=90.5u          ; 12.3 pF each

Xw_mid   mid   vss   cparasitic c=25f                  ; 180 um between R and C1

.ends loop_filter
