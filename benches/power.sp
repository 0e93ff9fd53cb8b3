* Begonia-Zero power: supply current of the whole compensator
.param code=15 ref=0.8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include spice/compensator.spice

* SUPPLY RAMP AND REFERENCE
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vref refsrc 0 {ref}
rref refsrc ref 1k

* COMPENSATOR AS A FOLLOWER WITH 2 PF ON COMP
xdut vdd 0 ref comp comp c0 c1 c2 c3 compensator
xload comp 0 cap_cmim w=36.5u l=36.5u m=1

* CODE PINS FOLLOW THE SUPPLY
vc0 c0s 0 dc {bit0*vdd} pwl(0 0 10u {bit0*vdd})
rc0 c0s c0 1k
vc1 c1s 0 dc {bit1*vdd} pwl(0 0 10u {bit1*vdd})
rc1 c1s c1 1k
vc2 c2s 0 dc {bit2*vdd} pwl(0 0 10u {bit2*vdd})
rc2 c2s c2 1k
vc3 c3s 0 dc {bit3*vdd} pwl(0 0 10u {bit3*vdd})
rc3 c3s c3 1k

.control
set num_threads=1
tran 20n 150u 0 50n uic
meas tran idd avg i(vdd) from=100u to=150u
meas tran rb_end find v(xdut.xbias.rb) at=150u
meas tran ref_end find v(xdut.iref) at=150u
meas tran pref_end find v(xdut.xcore.pref) at=150u
let pref_vsg = v(vdd)[length(v(vdd)) - 1] - pref_end

* Printed only with the bias and the core's references in their running window.
if (rb_end gt 0.1) and (rb_end lt 0.4) and (ref_end gt 0.4) and (ref_end lt 1.2) and (pref_vsg gt 0.45)
  let idd_ua = -idd * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
