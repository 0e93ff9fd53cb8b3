* Begonia-Zero clamp load: current and capacitance of the clamp on zero inside the window

* SUPPLY
vdd vdd 0 {vdd}

* BIAS, ZERO_REF AND CLAMP
* zero_ref gives zref its level at the corner. Zero is held from zref by a
* stiff source through 100 Ohm, so the clamp's current is read in vzero.
xbias vdd 0 iref ibias izref iclamp ilogic bias
xzref vdd 0 izref zref zref zero_ref
xclamp vdd 0 iclamp zref zero clamp
vzero zsrc zref dc 0 ac 1
rzero zsrc zero 100

.nodeset v(xbias.rb)=0.2

.control
set num_threads=1
op
let vrb = v(xbias.rb)
let iclamp_v = v(iclamp)
let alive = (vrb gt 0.1) and (vrb lt 0.4) and (iclamp_v gt 0.3)
if alive
  let zref_v = v(zref)
  echo "zref_v = $&zref_v"

  * Current into zero at zref - 100 mV and zref + 60 mV.
  dc vzero -0.1 0.06 0.16
  let leak = abs(i(vzero)) * 1e9
  let leak_low_na = leak[0]
  let leak_high_na = leak[1]
  echo "leak_low_na = $&leak_low_na"
  echo "leak_high_na = $&leak_high_na"

  * Knees: where the clamp's current reaches 1 uA on each side of zref.
  dc vzero -0.9 0.9 0.002
  let into = i(vzero)
  meas dc low_at when into=1e-6 fall=1
  meas dc high_at when into=-1e-6 fall=1
  let knee_low_mv = low_at * 1000
  let knee_high_mv = high_at * 1000
  echo "knee_low_mv = $&knee_low_mv"
  echo "knee_high_mv = $&knee_high_mv"

  * Capacitance on zero at zref from the current at 1 MHz.
  ac lin 1 1meg 1meg
  let cap_ff = imag(-i(vzero)) / (2 * pi * 1e6) * 1e15
  echo "cap_ff = $&cap_ff"
end
.endc
.end
