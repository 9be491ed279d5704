* ------------------------------------------------------------------------------
* loop_filter.spice        second-order passive loop filter
* ------------------------------------------------------------------------------

* The QVCO's tuning pin adds 2.5 to 3.0 pF across C2 while the core
* oscillates, so the shunt capacitance the loop sees is mostly the pin's. C2 is
* kept small and C1 large to hold T2/T1 near 15 with the pin counted, and R
* sets the crossovers at the middle of the bandwidth row for the drawn core's
* Kv of 47.5 to 82.2 MHz/V. Each part is one group.

.subckt loop_filter vtune vss

* shunt capacitor C2, 0.5 pF
XC2      vtune vss   cap_cmim w=18.3u l=18.3u          ; 0.50 pF at 1.5 fF/um2

* series resistor R, 10.1 kohm
XR       vtune mid   vss rppd w=2u l=77.9u             ; 10.1 kohm at 260 ohm/sq

* integrating capacitor C1, 48 pF as six plates under the kit's largest MIM
XC1a     mid   vss   cap_cmim w=73.0u l=73.0u          ; 8.0 pF each
XC1b     mid   vss   cap_cmim w=73.0u l=73.0u          ; 8.0 pF each
XC1c     mid   vss   cap_cmim w=73.0u l=73.0u          ; 8.0 pF each
XC1d     mid   vss   cap_cmim w=73.0u l=73.0u          ; 8.0 pF each
XC1e     mid   vss   cap_cmim w=73.0u l=73.0u          ; 8.0 pF each
XC1f     mid   vss   cap_cmim w=73.0u l=73.0u          ; 8.0 pF each

Xw_mid   mid   vss   cparasitic c=25f                  ; 180 um between R and C1

.ends loop_filter
