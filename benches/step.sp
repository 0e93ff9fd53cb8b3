* Begonia-Zero comp step: zref during a 1 V step of comp, up and back down
.param code=15 ref=0.8 step=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include spice/compensator.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref refsrc 0 {ref}
rref refsrc ref 1k

* COMPENSATOR AS A FOLLOWER WITH 2 PF ON COMP
* The shift in the feedback path moves comp by the step in 100 ns, and node
* zero follows through Cz until the resistor's 2 I0 brings it back.
xdut vdd 0 ref fb comp c0 c1 c2 c3 compensator
xload comp 0 cap_cmim w=36.5u l=36.5u m=1
vshift comp fb dc 0 pwl(0 0 1u 0 1.1u {step} 11u {step} 11.1u 0)

* CODE PINS
vc0 c0s 0 {bit0*vdd}
rc0 c0s c0 1k
vc1 c1s 0 {bit1*vdd}
rc1 c1s c1 1k
vc2 c2s 0 {bit2*vdd}
rc2 c2s c2 1k
vc3 c3s 0 {bit3*vdd}
rc3 c3s c3 1k

.control
set num_threads=1
save vdd comp xdut.zero xdut.zref xdut.xbias.rb xdut.iref xdut.xcore.pref

* The transient's first point is the operating point, and the guard reads it.
tran 5n 21u 0 20n
let vrb = v(xdut.xbias.rb)[0]
let ref_v = v(xdut.iref)[0]
let pref_vsg = v(vdd)[0] - v(xdut.xcore.pref)[0]
let alive = (vrb gt 0.1) and (vrb lt 0.4) and (ref_v gt 0.4) and (ref_v lt 1.2) and (pref_vsg gt 0.45)
if alive
  let zref_dc = v(xdut.zref)[0]
  set zref_dc = "$&zref_dc"
  let comp_swing = vecmax(v(comp)) - vecmin(v(comp))
  let zref_step_mv = vecmax(abs(v(xdut.zref) - $zref_dc)) * 1000
  let zero_high = vecmax(v(xdut.zero))
  let zero_low = vecmin(v(xdut.zero))
  echo "comp_swing = $&comp_swing"
  echo "zref_step_mv = $&zref_step_mv"
  echo "zero_high = $&zero_high"
  echo "zero_low = $&zero_low"
end
.endc
.end
