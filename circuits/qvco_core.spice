* ------------------------------------------------------------------------------
* qvco_core.spice          two npn13G2 cores with bank and varactors
* ------------------------------------------------------------------------------

* ==============================================================================
* Bank bit
* ==============================================================================

* An odd finger count keeps the two junctions of the switch equal, so both tank
* sides see the same load. Open, the plates sit at vdd and every junction is
* reverse biased.
.subckt qvco_core_bit plus minus gate drain vss cw=5.96u sw=32u sng=3 sa=7.68p sp=44.11u
XC1 plus side_p            cap_cmim     w={cw} l={cw}
XC2 minus side_n           cap_cmim     w={cw} l={cw}
XM1 side_p gate side_n vss sg13_hv_nmos w={sw} l=0.45u ng={sng} as={sa} ad={sa} ps={sp} pd={sp}
XR1 side_p drain vss       rppd         w=0.5u l=198u                                            ; 100 kohm, under 1% of the tank loss
XR2 side_n drain vss       rppd         w=0.5u l=198u
.ends qvco_core_bit

* ==============================================================================
* One core
* ==============================================================================

.subckt qvco_core_cell plus minus tail common couple vtune base_bias tail_gate tail_gate3 tail_gate4
+ bias_b bias_c bias_d vdd
+ gate0 gate1 gate2 gate3 gate4 drain0 drain1 drain2 drain3 drain4 vss

* cross-coupled pair
* Four single-emitter devices a side, because the kit's area mismatch is per
* instance and four in parallel halve it.
XQpa plus base_n tail vss        npn13G2       Nx=1                                                        ; 1 mA each at the peak
XQpb plus base_n tail vss        npn13G2       Nx=1
XQpc plus base_n tail vss        npn13G2       Nx=1
XQpd plus base_n tail vss        npn13G2       Nx=1
XQna minus base_p tail vss       npn13G2       Nx=1
XQnb minus base_p tail vss       npn13G2       Nx=1
XQnc minus base_p tail vss       npn13G2       Nx=1
XQnd minus base_p tail vss       npn13G2       Nx=1

* base drive, AC coupled so the collectors can swing above the bases
XCdp plus base_p                 cap_cmim      w=8.2u l=8.2u                                               ; 100 fF, about twice the base load
XCdn minus base_n                cap_cmim      w=8.2u l=8.2u
XRdp base_p base_bias vss        rppd          w=0.5u l=15.6u                                              ; 8 kohm
XRdn base_n base_bias vss        rppd          w=0.5u l=15.6u

* tail, 3.6 mA and two steps switched by the band MSBs
* The coil Q falls with frequency, so the low bands get more current to hold
* the swing near 0.4 V a side.
XMt  tail tail_gate vss vss      sg13_hv_nmos  w=72u l=0.5u ng=8 as=16.4p ad=13.7p ps=93.64u pd=75.04u     ; 18 times the diode, narrow to keep its drain light
XMt3 tail tail_gate3 vss vss     sg13_hv_nmos  w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u     ; 0.8 mA with band3
XMt4 tail tail_gate4 vss vss     sg13_hv_nmos  w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u     ; 1.6 mA with band4

* varactors, two hv pmos slices above two hv nmos slices
* Every slice has its channel on the common node. Slice a sits on the tank,
* the others are AC-coupled, and each coupled terminal returns to its bias
* through about 3 kohm so that it follows a vtune step for only 1.3 ns.
XRc  vtune common vss             rppd          w=6u l=2u                          ; 100 ohm, common node settles in 0.3 ns
XVap plus common plus vdd         sg13_hv_pmos  w=36u l=0.45u ng=4                 ; slice a, step near 1.9 V at tt
XVan minus common minus vdd       sg13_hv_pmos  w=36u l=0.45u ng=4
XCbp plus plate_bp                cap_cmim      w=12.9u l=12.9u                    ; 260 fF
XCbn minus plate_bn               cap_cmim      w=12.9u l=12.9u
XRbp plate_bp bias_b vss          rppd          w=0.5u l=7u                        ; 3.6 kohm
XRbn plate_bn bias_b vss          rppd          w=0.5u l=7u
XVbp plate_bp common plate_bp vdd sg13_hv_pmos  w=18u l=0.45u ng=3                 ; slice b, near 1.3 V
XVbn plate_bn common plate_bn vdd sg13_hv_pmos  w=18u l=0.45u ng=3
XCcp plus gate_cp                 cap_cmim      w=14.6u l=14.6u                    ; 340 fF
XCcn minus gate_cn                cap_cmim      w=14.6u l=14.6u
XRcp gate_cp bias_c vss           rppd          w=0.5u l=6u                        ; 3.1 kohm
XRcn gate_cn bias_c vss           rppd          w=0.5u l=6u
XVcp common gate_cp common vss    sg13_hv_nmos  w=27u l=0.45u ng=3                 ; slice c, near 0.95 V
XVcn common gate_cn common vss    sg13_hv_nmos  w=27u l=0.45u ng=3
XCgp plus gate_dp                 cap_cmim      w=15.3u l=15.3u                    ; 375 fF
XCgn minus gate_dn                cap_cmim      w=15.3u l=15.3u
XRgp gate_dp bias_d vss           rppd          w=0.5u l=6u
XRgn gate_dn bias_d vss           rppd          w=0.5u l=6u
XVdp common gate_dp common vss    sg13_hv_nmos  w=34u l=0.45u ng=3                 ; slice d, near 0.5 V
XVdn common gate_dn common vss    sg13_hv_nmos  w=34u l=0.45u ng=3

* coupling slice
* Its gate is on the tank and its channel at a fixed bias on the steepest point
* of its C-V, and it takes the other core's tail, so the second-harmonic
* coupling does not fade where the tuning slices flatten out.
XVkp couple plus couple vss       sg13_hv_nmos  w=72u l=0.45u ng=8                 ; half the AC-coupled slice, which saw 0.6 of the swing
XVkn couple minus couple vss      sg13_hv_nmos  w=72u l=0.45u ng=8

* bank, binary in step
* The LSB carries more fixed parasitic share, so it is drawn 7% over binary.
XB0  plus minus gate0 drain0 vss qvco_core_bit cw=5.96u sw=32u sng=3 sa=7.68p sp=44.11u
XB1  plus minus gate1 drain1 vss qvco_core_bit cw=8.13u sw=60u sng=7 sa=12.7p sp=71.53u
XB2  plus minus gate2 drain2 vss qvco_core_bit cw=11.4u sw=118u sng=13 sa=23.8p sp=132.3u
XB3  plus minus gate3 drain3 vss qvco_core_bit cw=16.1u sw=235u sng=25 sa=46.1p sp=254.2u
XB4  plus minus gate4 drain4 vss qvco_core_bit cw=22.8u sw=470u sng=49 sa=90.7p sp=498.5u

* fixed part of the tank
XCf  plus minus                  cap_cmim      w=20.3u l=20.3u                                             ; 620 fF, sets band 31 near 3.35 GHz
.ends qvco_core_cell

* ==============================================================================
* Quadrature core
* ==============================================================================

* Band code 0 is the highest frequency and code 31 the lowest.
.subckt qvco_core tank_ip tank_in tank_qp tank_qn vtune band0 band1 band2 band3 band4 enable
+ bias_tail bias_var vdd vdd_cmos vss

* controls to 2.5 V
* drain is the inverse of the bit and biases the bank plates, gate drives the switches.
XMs0  drain0 band0 vss vss           sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 12 uA static while set
XMs1  drain1 band1 vss vss           sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2  drain2 band2 vss vss           sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3  drain3 band3 vss vss           sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4  drain4 band4 vss vss           sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMse  disabled enable vss vss        sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRs0  vdd drain0 vss                 rppd         w=0.5u l=396u                                          ; 200 kohm
XRs1  vdd drain1 vss                 rppd         w=0.5u l=396u
XRs2  vdd drain2 vss                 rppd         w=0.5u l=396u
XRs3  vdd drain3 vss                 rppd         w=0.5u l=396u
XRs4  vdd drain4 vss                 rppd         w=0.5u l=396u
XRse  vdd disabled vss               rppd         w=0.5u l=396u
XMg0n gate0 drain0 vss vss           sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg0p gate0 drain0 vdd vdd           sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg1n gate1 drain1 vss vss           sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg1p gate1 drain1 vdd vdd           sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg2n gate2 drain2 vss vss           sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg2p gate2 drain2 vdd vdd           sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg3n gate3 drain3 vss vss           sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg3p gate3 drain3 vdd vdd           sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg4n gate4 drain4 vss vss           sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg4p gate4 drain4 vdd vdd           sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail mirror and its off switch
* 200 uA alone would slew the tail gates of both cores for 5 ns after enable,
* so the rising edge of enabled pushes most of their charge in through XCkk.
XMd   bias_tail bias_tail vss vss    sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 200 uA in
XRg   bias_tail tail_gate vss        rppd         w=0.5u l=1.8u                                          ; 1 kohm, filters the tail gate
XCg   tail_gate vss                  cap_cmim     w=11u l=11u                                            ; 200 fF
XMen  enabled disabled vss vss       sg13_hv_nmos w=2u l=0.45u ng=1
XMep  enabled disabled vdd vdd       sg13_hv_pmos w=8u l=0.4u ng=2
XCkk  enabled tail_gate              cap_cmim     w=14u l=14u                                            ; 300 fF, charges the tail gates at enable
XMoff tail_gate disabled vss vss     sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; tails off in standby
XMp3  tail_gate gate3 tail_gate3 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; passes the bias while band3 is set
XMz3  tail_gate3 drain3 vss vss      sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; grounds it while clear
XMp4  tail_gate gate4 tail_gate4 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMz4  tail_gate4 drain4 vss vss      sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* base bias, 0.155 vdd under vdd
* The bases sit this high to hold the peak Vce of the pair under the 1.6 V
* vce_max of npn13G2. The collector-base junction then swings up to 0.56 V
* forward at ff, where it still carries no current at -40 C.
XRbt  vdd base_bias vss              rppd         w=0.5u l=5.9u                                          ; 3.12 kohm, stiff against 30 uA of base current at 125 C
XRbb  base_bias vss vss              rppd         w=0.5u l=33.4u                                         ; 17 kohm
XCbb  base_bias vss                  cap_cmim     w=26u l=26u                                            ; 1 pF

* varactor bias
* The nmos slice gates come from bias_var through rppd to a diode, so their
* steps hold against vdd, and the diode's drift offsets that of the slices. The
* pmos slices and the coupling slice are set from vdd, as their steps are.
* Every node has a 10 pF cap_cmim, which holds the charge that a vtune step
* moves through the slices to under 3% of the step. Each is drawn as two halves
* of 56.6 um, because the kit allows at most 5625 um2 of MIM a device (MIM.g).
XRvc  bias_var bias_d vss            rppd         w=0.5u l=53.2u                     ; 27 kohm, 0.54 V at 20 uA
XRvd  bias_d diode vss               rppd         w=0.5u l=28.1u                     ; 14.2 kohm
XMvd  diode diode vss vss            sg13_hv_nmos w=4u l=1u ng=1
XMvs  follow diode vss vss           sg13_hv_nmos w=20u l=1u ng=5                    ; 100 uA
XRvb  vdd bias_b vss                 rppd         w=0.5u l=8.6u                      ; 4.4 kohm, 0.44 V
XRvf  bias_b follow vss              rppd         w=0.5u l=34u                       ; 17 kohm
XCvb  bias_b vss                     cap_cmim     w=56.6u l=56.6u                    ; 5 pF, half of 10 pF
XCvb2 bias_b vss                     cap_cmim     w=56.6u l=56.6u
XCvc  bias_var vss                   cap_cmim     w=56.6u l=56.6u
XCvc2 bias_var vss                   cap_cmim     w=56.6u l=56.6u
XCvd  bias_d vss                     cap_cmim     w=56.6u l=56.6u
XCvd2 bias_d vss                     cap_cmim     w=56.6u l=56.6u

* coupling slice bias
* A pmos follower with its well on its source holds bias_k near vdd - 0.94 V,
* low enough in impedance that the couple nodes settle within a few
* nanoseconds of the tails' step at start-up.
XMkn  bias_p diode vss vss           sg13_hv_nmos w=8u l=1u ng=2                     ; 40 uA
XMkr  bias_p bias_p vdd vdd          sg13_hv_pmos w=4u l=1u ng=1
XMkp  bias_k bias_p vdd vdd          sg13_hv_pmos w=40u l=1u ng=4                    ; 400 uA pull-up
XMkf  vss follow bias_k bias_k       sg13_hv_pmos w=40u l=0.45u ng=4                 ; about 250 ohm out

* cores, each tail driving the other core's varactor common node
XI tank_ip tank_in tail_i common_i couple_i vtune base_bias tail_gate tail_gate3 tail_gate4 bias_b bias_var bias_d vdd
+  gate0 gate1 gate2 gate3 gate4 drain0 drain1 drain2 drain3 drain4 vss qvco_core_cell
XQ tank_qp tank_qn tail_q common_q couple_q vtune base_bias tail_gate tail_gate3 tail_gate4 bias_b bias_var bias_d vdd
+  gate0 gate1 gate2 gate3 gate4 drain0 drain1 drain2 drain3 drain4 vss qvco_core_cell
XCxi  tail_i common_q                cap_cmim     w=26u l=26u                                            ; 1 pF, second-harmonic coupling
XCxq  tail_q common_i                cap_cmim     w=26u l=26u
XCki  tail_i couple_q                cap_cmim     w=36.5u l=36.5u                                        ; 2 pF into the coupling slices
XCkq  tail_q couple_i                cap_cmim     w=36.5u l=36.5u
XRki  bias_k couple_i vss            rppd         w=1u l=1.1u                                            ; 350 ohm, ten times the slice at 2f
XRkq  bias_k couple_q vss            rppd         w=1u l=1.1u  
.ends qvco_core
