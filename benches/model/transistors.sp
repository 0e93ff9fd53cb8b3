* Begonia-Zero model fit: the core between its terminals and the amplifier with its output held
.param ref=0.8

* SUPPLY
vdd vdd 0 {vdd}

* BIAS, CORE AND ZERO_REF
xbias vdd 0 iref ibias izref iclamp ilogic bias
xcore vdd 0 iref c0 c1 c2 c3 a b core
xzref vdd 0 izref zref zref zero_ref

* CODE PINS
* vcode carries the code as a number, so that one DC sweep steps every code.
vcode code 0 1
bc0 c0s 0 v = v(vdd) * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))
rc0 c0s c0 1k
bc1 c1s 0 v = v(vdd) * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
rc1 c1s c1 1k
bc2 c2s 0 v = v(vdd) * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
rc2 c2s c2 1k
bc3 c3s 0 v = v(vdd) * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
rc3 c3s c3 1k

* TERMINALS AROUND ZREF THROUGH 100 OHM
* vd sets the voltage across the resistor, iz pulls zref for its output impedance.
vd d 0 0
ea asrc zref d 0 1
va asrc ax 0
ra ax a 100
vb bsrc zref 0
rb bsrc b 100
iz zref 0 0

* AMPLIFIER WITH ITS OUTPUT HELD
vref refsrc 0 {ref}
rref refsrc ref 1k
vn nsrc 0 dc {ref} ac 1
rn nsrc inn 1k
xamp vdd 0 ref inn out ibias error_amp
vo out 0 {vdd/2}
