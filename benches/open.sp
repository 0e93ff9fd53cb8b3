* Begonia-Zero code 0: current through the resistor with 60 mV across it
.param ref=0.8

* SUPPLY
vdd vdd 0 {vdd}

* BIAS, CORE, ZERO_REF AND THE AMPLIFIER AS THE LOAD OF IBIAS
xbias vdd 0 iref ibias izref iclamp ilogic bias
xcore vdd 0 iref c0 c0 c0 c0 a b core
xzref vdd 0 izref zref zref zero_ref
xamp vdd 0 ref ampout ampout ibias error_amp
vref refsrc 0 {ref}
rref refsrc ref 1k

* CODE PINS LOW
vc0 c0s 0 0
rc0 c0s c0 1k

* TERMINALS AROUND ZREF THROUGH 100 OHM
va asrc zref 0.06
ra asrc a 100
vb bsrc zref 0
rb bsrc b 100

.control
set num_threads=1
op
let vrb = v(xbias.rb)
let ref_v = v(iref)
let alive = (vrb gt 0.1) and (vrb lt 0.4) and (ref_v gt 0.4) and (ref_v lt 1.2)
if alive
  let i_na = abs(i(vb) - i(va)) / 2 * 1e9
  echo "i_na = $&i_na"
end
.endc
.end
