* Begonia-Zero offset: voltage across the resistor with terminal a open
.param code=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include spice/ibias_load.spice

* SUPPLY
vdd vdd 0 {vdd}

* BIAS, CORE, ZERO_REF AND THE LOAD OF IBIAS
xbias vdd 0 iref ibias izref iclamp ilogic bias
xcore vdd 0 iref c0 c1 c2 c3 a b core
xzref vdd 0 izref zref zref zero_ref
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

* TERMINAL B HELD AT ZREF, A OPEN AS NODE ZERO IS AT DC
vb bsrc zref 0
rb bsrc b 100

.control
set num_threads=1
op
let vrb = v(xbias.rb)
let ref_v = v(iref)
let pref_vsg = v(vdd) - v(xcore.pref)
let alive = (vrb gt 0.1) and (vrb lt 0.4) and (ref_v gt 0.4) and (ref_v lt 1.2) and (pref_vsg gt 0.45)
if alive
  let vos_mv = (v(a) - v(b)) * 1000
  echo "vos_mv = $&vos_mv"
end
.endc
.end
