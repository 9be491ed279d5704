* ------------------------------------------------------------------------------
* loop_filter.spice        second-order passive loop filter
* ------------------------------------------------------------------------------

* The drawn QVCO core settles at 47.5 to 82.2 MHz/V over every lock point at
* tt, ss and ff, against 54.8 to 95.0 MHz/V on its schematic, so R is 10%
* higher and both capacitors 10% lower than the schematic's filter. That keeps
* T1 and T2 and lifts the crossovers to the middle of the bandwidth row. Each
* part is one group.

.subckt loop_filter vtune vss

* shunt capacitor C2, 2.88 pF
XC2      vtune vss   cap_cmim w=43.8u l=43.8u          ; 2.88 pF at 1.5 fF/um2

* series resistor R, 9.79 kohm
XR       vtune mid   vss rppd w=2u l=75.5u             ; 9.79 kohm at 260 ohm/sq

* integrating capacitor C1, 43.5 pF as four plates
XC1a     mid   vss   cap_cmim w=85.0u l=85.0u          ; 10.9 pF each
XC1b     mid   vss   cap_cmim w=85.0u l=85.0u          ; 10.9 pF each
XC1c     mid   vss   cap_cmim w=85.0u l=85.0u          ; 10.9 pF each
XC1d     mid   vss   cap_cmim w=85.0u l=85.0u          ; 10.9 pF each

Xw_mid   mid   vss   cparasitic c=25f                  ; 180 um between R and C1

.ends loop_filter
