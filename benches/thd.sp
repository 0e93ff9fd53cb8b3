* Begonia-Zero linearity: THD of the resistor current for a 100 kHz sine
.param code=1 amp_mv=60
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
va asrc zref dc 0 sin(0 {amp_mv*1e-3} 100k)
ra asrc a 100
vb bsrc zref 0
rb bsrc b 100

.control
set num_threads=1
set wr_singlescale

* One transient from the operating point, whose first point serves the guard
* and gives Rb; the post script checks the fundamental against R/Rb of the
* ratio table times this Rb. 2 us settle the tails and the post script takes
* the last period.
save all @n.xbias.xrb.nr1[ibody]
tran 20n 12u 0 40n
let vrb = v(xbias.rb)[0]
let ref_v = v(iref)[0]
let pref_vsg = v(vdd)[0] - v(xcore.pref)[0]
let alive = (vrb gt 0.1) and (vrb lt 0.4) and (ref_v gt 0.4) and (ref_v lt 1.2) and (pref_vsg gt 0.45)
if alive
  let rb_kohm = vrb / abs(@n.xbias.xrb.nr1[ibody][0]) / 1000
  echo "rb_kohm = $&rb_kohm"
  let vab = v(a) - v(b)
  let iab = (i(vb) - i(va)) / 2
  linearize vab iab
  wrdata thd.dat vab iab
end
.endc
.end
