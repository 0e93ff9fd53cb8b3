* Begonia-Zero terminal window: R against the terminals' common mode around zref
.param code=15 ref=0.8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* SUPPLY
vdd vdd 0 {vdd}

* BIAS, CORE, ZERO_REF AND THE AMPLIFIER AS THE LOAD OF IBIAS
xbias vdd 0 iref ibias izref iclamp ilogic bias
xcore vdd 0 iref c0 c1 c2 c3 a b core
xzref vdd 0 izref zref zref zero_ref
xamp vdd 0 ref ampout ampout ibias error_amp
vref refsrc 0 {ref}
rref refsrc ref 1k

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
* vb sets the common mode against zref and va the difference across the
* resistor. The terminal currents are read across the 100 Ohm resistors.
vb bsrc zref 0
rb bsrc b 100
va asrc bsrc 0
ra asrc a 100

.control
set num_threads=1
op
let vrb = v(xbias.rb)
let ref_v = v(iref)
let pref_vsg = v(vdd) - v(xcore.pref)
let alive = (vrb gt 0.1) and (vrb lt 0.4) and (ref_v gt 0.4) and (ref_v lt 1.2) and (pref_vsg gt 0.45)
if alive
  let zref_v = v(zref)
  echo "zref_v = $&zref_v"

  * R at each common mode from a 20 mV differential step. The window is the
  * span around zref where R stays within 1 % of its value at zref.
  dc va -0.01 0.01 0.02 vb -0.6 0.6 0.05
  let vab = v(a) - v(b)
  let idiff = ((v(asrc) - v(a)) - (v(bsrc) - v(b))) / 200
  let resistance = vector(25)
  let shift = vector(25) * 0.05 - 0.6
  let index = 0
  while index lt 25
    let first = 2 * index
    let second = first + 1
    let resistance[index] = (vab[second] - vab[first]) / (idiff[second] - idiff[first])
    let index = index + 1
  end
  let inside = abs(resistance / resistance[12] - 1) lt 0.01
  let step = 12
  let going = 1
  while going
    let going = 0
    if step gt 0
      if inside[step - 1] gt 0
        let step = step - 1
        let going = 1
      end
    end
  end
  let window_low_mv = -shift[step] * 1000
  let step = 12
  let going = 1
  while going
    let going = 0
    if step lt 24
      if inside[step + 1] gt 0
        let step = step + 1
        let going = 1
      end
    end
  end
  let window_high_mv = shift[step] * 1000
  let r_kohm = resistance[12] / 1000
  echo "r_kohm = $&r_kohm"
  echo "window_low_mv = $&window_low_mv"
  echo "window_high_mv = $&window_high_mv"
end
.endc
.end
