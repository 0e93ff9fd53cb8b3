* Begonia-Zero start-up: bias settling after a 10 us supply ramp from 0
.param code=1 vcm=2.0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include spice/compensator.spice

* SUPPLY RAMP AND REFERENCE
* The dc value serves the forced operating point, the ramp serves the transient.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vref refsrc 0 {vcm}
rref refsrc ref 1k

* COMPENSATOR AS A FOLLOWER WITH 2 PF ON COMP
xdut vdd 0 ref comp comp zgnd c0 c1 c2 c3 compensator
rzgnd zgnd 0 10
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

* RUNNING STATE FOR THE REFERENCE POINT
.nodeset v(xdut.xbias.rb)=0.2

.control
set num_threads=1
op
let final = v(xdut.xbias.rb)
let zfinal = v(xdut.zero)
let alive = (final gt 0.1) and (final lt 0.4)
if alive
  set final = "$&final"
  set zfinal = "$&zfinal"
  tran 20n 300u 0 50n uic
  let error = abs(v(xdut.xbias.rb) / $final - 1)
  let zerror = abs(v(xdut.zero) / $zfinal - 1)
  let last = length(error) - 1

  * A bias that never reaches the band prints nothing. Settling before the
  * end of the ramp is printed as zero.
  if error[last] lt 0.01
    meas tran leaves when error=0.01 cross=last
    let settle_us = (leaves - 10u) * 1e6
    if settle_us lt 0
      let settle_us = 0
    end
    echo "settle_us = $&settle_us"
  end
  if zerror[last] lt 0.01
    meas tran zleaves when zerror=0.01 cross=last
    let zero_settle_us = (zleaves - 10u) * 1e6
    echo "zero_settle_us = $&zero_settle_us"
  end
end
.endc
.end
