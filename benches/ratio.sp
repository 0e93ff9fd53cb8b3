* Begonia-Zero ratio: R as the small-signal resistance near DC over Rb in the bias
.param code=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include spice/ibias_load.spice

* SUPPLY
vdd vdd 0 {vdd}

* BIAS, CORE, ZERO_REF, CLAMP ON A AND THE LOAD OF IBIAS
xbias vdd 0 iref ibias izref iclamp ilogic bias
xcore vdd 0 iref c0 c1 c2 c3 a b core
xzref vdd 0 izref zref zref zero_ref
xclamp vdd 0 iclamp zref a clamp
xibias ibias 0 ibias_load

* CODE PINS
vc0 c0s 0 {bit0*vdd}
rc0 c0s c0 1k
vc1 c1s 0 {bit1*vdd}
rc1 c1s c1 1k
vc2 c2s 0 {bit2*vdd}
rc2 c2s c2 1k
vc3 c3s 0 {bit3*vdd}
rc3 c3s c3 1k

* TERMINALS AROUND ZREF THROUGH 100 OHM
va asrc zref dc 0
ra asrc a 100
vb bsrc zref 0
rb bsrc b 100

.control
set num_threads=1

* R from 1 mV either side of zref, which reads the 1 Hz small-signal value
* to 0.01 %. The sweep's first point serves the guard too.
dc va -1m 1m 2m
let vrb = v(xbias.rb)[0]
let ref_v = v(iref)[0]
let pref_vsg = v(vdd)[0] - v(xcore.pref)[0]
let alive = (vrb gt 0.1) and (vrb lt 0.4) and (ref_v gt 0.4) and (ref_v lt 1.2) and (pref_vsg gt 0.45)
if alive
  * Device values are those of the sweep's last point.
  let rbias = v(xbias.rb)[1] / abs(@n.xbias.xrb.nr1[ibody])
  let rb_kohm = rbias / 1000
  echo "rb_kohm = $&rb_kohm"

  * Both terminal currents are used, so the common-mode current cancels.
  let vab = v(a) - v(b)
  let idiff = (i(vb) - i(va)) / 2
  let r = (vab[1] - vab[0]) / (idiff[1] - idiff[0])
  let r_kohm = r / 1000
  let r_over_rb = r / rbias
  echo "r_kohm = $&r_kohm"
  echo "r_over_rb = $&r_over_rb"
end
.endc
.end
