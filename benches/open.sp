* Begonia-Zero code 0: current through the resistor with 60 mV across it
.param vcm=2.0

* SUPPLY
vdd vdd 0 {vdd}

* BIAS, CORE AND THE AMPLIFIER AS THE LOAD OF IBIAS
xbias vdd 0 iref ibias bias
xcore vdd 0 iref c0 c0 c0 c0 a b core
xamp vdd 0 ref ampout ampout ibias error_amp
vref refsrc 0 {vcm}
rref refsrc ref 1k

* CODE PINS LOW
vc0 c0s 0 0
rc0 c0s c0 1k

* TERMINALS THROUGH 100 OHM
va asrc 0 {vcm+0.03}
ra asrc a 100
vb bsrc 0 {vcm-0.03}
rb bsrc b 100

.control
set num_threads=1
op
let vrb = v(xbias.rb)
let alive = (vrb gt 0.1) and (vrb lt 0.4)
if alive
  let i_na = abs(i(vb) - i(va)) / 2 * 1e9
  echo "i_na = $&i_na"
end
.endc
.end
