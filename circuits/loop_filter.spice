* ------------------------------------------------------------------------------
* loop_filter.spice        second-order passive loop filter
* ------------------------------------------------------------------------------

* Values follow a 1.5 MHz crossover at 62 degrees with Icp 500 uA, Kv 40 MHz/V
* and N 30. They are set again from the measured Kv; each part is one group.

.subckt loop_filter vtune vss

* shunt capacitor C2, 1.9 pF
XC2      vtune vss   cap_cmim w=35.6u l=35.6u          ; 1.9 pF at 1.5 fF/um2

* series resistor R, 15.1 kohm
XR       vtune mid   vss rppd w=2u l=116.2u            ; 15.1 kohm at 260 ohm/sq

* integrating capacitor C1, 28.2 pF as four plates
XC1a     mid   vss   cap_cmim w=68.6u l=68.6u          ; 7.05 pF each
XC1b     mid   vss   cap_cmim w=68.6u l=68.6u          ; 7.05 pF each
XC1c     mid   vss   cap_cmim w=68.6u l=68.6u          ; 7.05 pF each
XC1d     mid   vss   cap_cmim w=68.6u l=68.6u          ; 7.05 pF each

Xw_mid   mid   vss   cparasitic c=20f                  ; 150 um between R and C1

.ends loop_filter
