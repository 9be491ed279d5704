* model_pump.cir: pump current of every icp code from the bias block
* ------------------------------------------------------------------------------
* model_pump.cir           pump current of every icp code from the bias block
* ------------------------------------------------------------------------------

.include corner.spice

.param b0=0 b1=0 b2=1 up=1 dn=1

* supplies
Vsupply  vdd      0        {vdd}
Vcmos    vdd_cmos 0        {vdd_cmos}

* bias block, its other outputs on resistors near their working level
Ven      en_s     0        {vdd_cmos}
Xen      enable   en_s     vdd_cmos 0 sg13g2_buf_2
Xbias    enable   bias_tail bias_var bias_cml bias_cp bias_buf vpreset vdd vdd_cmos 0 bias
XRtail   bias_tail 0 0 rppd w=1u l=8u
XRvar    bias_var  0 0 rppd w=0.5u l=38u
XRcml    bias_cml  0 0 rppd w=1u l=16u
XRbuf    bias_buf  0 0 rppd w=1u l=16u

* static controls through kit drivers
Vup      up_s     0        {vdd_cmos*up}
Vupb     upb_s    0        {vdd_cmos*(1-up)}
Vdn      dn_s     0        {vdd_cmos*dn}
Vdnb     dnb_s    0        {vdd_cmos*(1-dn)}
Vicp0    icp0_s   0        {vdd_cmos*b0}
Vicp1    icp1_s   0        {vdd_cmos*b1}
Vicp2    icp2_s   0        {vdd_cmos*b2}
Vlow     low_s    0        0
Xup      up       up_s     vdd_cmos 0 sg13g2_buf_2
Xupb     up_b     upb_s    vdd_cmos 0 sg13g2_buf_2
Xdn      dn       dn_s     vdd_cmos 0 sg13g2_buf_2
Xdnb     dn_b     dnb_s    vdd_cmos 0 sg13g2_buf_2
Xicp0    icp0     icp0_s   vdd_cmos 0 sg13g2_buf_2
Xicp1    icp1     icp1_s   vdd_cmos 0 sg13g2_buf_2
Xicp2    icp2     icp2_s   vdd_cmos 0 sg13g2_buf_2
Xlow     low      low_s    vdd_cmos 0 sg13g2_buf_2

* pump enabled, output held at mid-window
Xpump    up up_b dn dn_b out enable low vpreset icp0 icp1 icp2 tune_low tune_high
+        bias_cp vdd vdd_cmos 0 chargepump
Rhold    out      hold     20
Vhold    hold     0        dc 1.25 ac 1

* noise of the held current, 1 V an ampere; the 20 ohm adds little against
* the pump's output resistance
Hsense   sense    0        Vhold 1

.nodeset v(xbias.pg)={vdd-0.8} v(xbias.v1)=1.05 v(xbias.na)=0.7
+        v(xpump.vbp)={vdd-1.0} v(xpump.vcp)={vdd-1.3} v(xpump.vbn)=0.95
.option rshunt=1e10

* noise with both halves on at the nominal code, as during the reset pulse
* in lock, then up on and dn on for every code. The noise analysis finds its
* operating point only from that of a plain op before it. The controls are
* then changed with alter, which keeps the circuit set up between the
* operating points, where alterparam would need a reset each time.
.option sparse
.csparam level={vdd_cmos}
.control
op
noise v(sense) vhold dec 5 10k 30meg
setplot noise1
wrdata pump_noise.txt onoise_spectrum
setplot const
let code = 0
while code < 8
  let bit0 = (code - 2 * floor(code / 2)) * level
  let bit1 = (floor(code / 2) - 2 * floor(code / 4)) * level
  let bit2 = floor(code / 4) * level
  alter vicp0 dc = $&bit0
  alter vicp1 dc = $&bit1
  alter vicp2 dc = $&bit2
  alter vup dc = $&level
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&level
  op
  let current = i(vhold)
  echo "up_$&code = $&current"
  alter vup dc = 0
  alter vupb dc = $&level
  alter vdn dc = $&level
  alter vdnb dc = 0
  op
  let current = i(vhold)
  echo "dn_$&code = $&current"
  let code = code + 1
end
.endc

.end
