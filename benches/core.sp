* Begonia-Zero core alone: R at code 1 from a small differential DC sweep, iref from the bench
.param code=1 iref=1.89u vcm=1.9
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 {vdd}
iin vdd iref {iref}
xcore vdd 0 iref c0 c1 c2 c3 a b core

* CODE PINS
vc0 c0s 0 {bit0*vdd}
rc0 c0s c0 1k
vc1 c1s 0 {bit1*vdd}
rc1 c1s c1 1k
vc2 c2s 0 {bit2*vdd}
rc2 c2s c2 1k
vc3 c3s 0 {bit3*vdd}
rc3 c3s c3 1k

* TERMINALS THROUGH 100 OHM
vcm cm 0 {vcm}
va asrc cm 0
ra asrc a 100
vb bsrc cm 0
rb bsrc b 100

.control
set num_threads=1
op
let ref_v = v(iref)
if (ref_v gt 0.4) and (ref_v lt 1.2)
  dc va -0.01 0.01 0.02
  let vab = v(a) - v(b)
  let idiff = (i(vb) - i(va)) / 2
  let r_kohm = (vab[1] - vab[0]) / (idiff[1] - idiff[0]) / 1000
  echo "r_kohm = $&r_kohm"
end
.endc
.end
