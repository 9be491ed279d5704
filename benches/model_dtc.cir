* model_dtc.cir: DTC delay from rest at every eighth code and the low bits, under the divider's pulse
* ------------------------------------------------------------------------------
* model_dtc.cir            DTC delay from rest at every eighth code, under the divider's pulse
* ------------------------------------------------------------------------------

.include corner.spice
.include case.spice

* DUT on its own supply, input from a kit buffer as from the divider's div
* buffer, PFD-like load. The input stays high for {high} plus one edge, two or
* three oscillator periods as the divider's div does (divider notes, Section 1),
* so the DTC sees in fall before it has tripped at the high codes.
Vdtc     vdd_dtc  0        {vdd_cmos}
Vcells   vdd_cell 0        {vdd_cmos}
Ven      en_src   0        {vdd_cmos}
Xen      enable   en_src   vdd_cell 0 sg13g2_buf_1
Vin      in_src   0        pulse(0 {vdd_cmos} 100p 30p 30p {high} 2)
Xin      in       in_src   vdd_cell 0 sg13g2_buf_2
Xdut     in out code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 enable vdd_dtc 0 dtc
Xload    load     out      vdd_cell 0 sg13g2_inv_1
Xwload   out      0        cparasitic c=10f

* code pins held at DC through 2 kohm
Vc0      c0       0        0
Vc1      c1       0        0
Vc2      c2       0        0
Vc3      c3       0        0
Vc4      c4       0        0
Vc5      c5       0        0
Vc6      c6       0        0
Vc7      c7       0        0
Vc8      c8       0        0
Vc9      c9       0        0
Rc0      c0       code0    2k
Rc1      c1       code1    2k
Rc2      c2       code2    2k
Rc3      c3       code3    2k
Rc4      c4       code4    2k
Rc5      c5       code5    2k
Rc6      c6       code6    2k
Rc7      c7       code7    2k
Rc8      c8       code8    2k
Rc9      c9       code9    2k

* The rest state is held by .ic through the operating point. With .nodeset
* alone the slow corner settled at a midway point (x 0.56 V, ramp 0.58 V)
* from which the first edge gives a 42 ps range.
.option method=trap reltol=1e-4
.ic      v(xdut.s)={vdd_cmos} v(xdut.x)={vdd_cmos} v(xdut.ramp)=0 v(xdut.trip)={vdd_cmos}
+        v(xdut.foot)={vdd_cmos/2} v(out)=0 v(load)={vdd_cmos}

* A fixed 7 ps step cap keeps the edge sampling alike from code to code, as in
* the DTC bench. Each delay is unset before its measure, because a failed
* measure would otherwise leave the last code's value standing.
* Codes run upward, and each run stops 0.25 ns plus 1 ps a code past the last
* delay, well past its own output edge. Only code 0 runs to the full stop.
.control
let codes = vector(132)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let k = 1
while k < 128
  let codes[k + 3] = 8 * k
  let k = k + 1
end
let codes[131] = 1023
let last = 0
let previous = 0
let until = $&stop
let k = 0
while k < 132
  let code = codes[k]
  if k > 0
    let until = 250e-12 + previous + (code - last) * 1e-12
  end
  let rest = code
  let bit = 0
  while bit < 10
    let level = (rest - 2 * floor(rest / 2)) * $&half * 2
    alter vc$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  tran 5p $&until 0 7p
  unlet delay
  meas tran delay trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
  echo "delay_$&code = $&delay"
  let previous = delay
  let last = code
  destroy all
  let k = k + 1
end
.endc

.end
