* Begonia-Zero start-up: settling of every bias node after a 10 us supply ramp from 0
.param code=1 ref=0.8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include spice/compensator.spice

* SUPPLY RAMP AND REFERENCE
* The dc value serves the forced operating point, the ramp serves the transient.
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

* RUNNING STATE FOR THE REFERENCE POINT
.nodeset v(xdut.xbias.rb)=0.2

.control
set num_threads=1
save vdd xdut.xbias.rb xdut.iref xdut.xcore.vc xdut.xcore.pref xdut.xcore.vcas xdut.zref xdut.zero

* RUNNING STATE
* Where KLU's gmin stepping fails, ngspice's transient fallback runs the ramp
* from 0 V and leaves the supply at 0 V, so the operating point is solved
* again on Sparse, which is slower.
let alive = 0
foreach attempt 1 2
  if $attempt eq 2
    if alive
      break
    end
    echo "operating point not running on KLU, solved again on Sparse"
    reset
    option sparse
  end
  op
  let supply = v(vdd)
  let rb_end = v(xdut.xbias.rb)
  let ref_end = v(xdut.iref)
  let pref_end = supply - v(xdut.xcore.pref)
  let alive = (rb_end gt 0.1) and (rb_end lt 0.4) and (ref_end gt 0.4) and (ref_end lt 1.2) and (pref_end gt 0.45)
end
if alive
  let vc_end = v(xdut.xcore.vc)
  let vcas_end = supply - v(xdut.xcore.vcas)
  let zref_end = v(xdut.zref)
  let zero_end = v(xdut.zero)
  foreach node rb_end ref_end pref_end vc_end vcas_end zref_end zero_end
    let level = $node
    set $node = "$&level"
  end
  * The latest settling allowed ends 30 us in, and the run goes on for 10 us
  * beyond it, which shows every node staying in its band. A step of 20 ns at
  * most carries the amplifier's exit from slew at the end of the ramp, where
  * its folding node falls by 1.5 V in 0.2 us. At 50 ns steps ngspice lost
  * convergence there at ff_cold, -40 C.
  tran 20n 40u 0 20n uic
  wrdata startup.dat v(vdd) v(xdut.xbias.rb) v(xdut.iref) v(xdut.xcore.vc) v(xdut.xcore.pref) v(xdut.xcore.vcas) v(xdut.zref)

  * Error of each bias node against the running state. Gate voltages of the
  * PMOS references are taken from vdd.
  let rb = abs(v(xdut.xbias.rb) / $rb_end - 1)
  let ref = abs(v(xdut.iref) / $ref_end - 1)
  let vc = abs(v(xdut.xcore.vc) / $vc_end - 1)
  let pref = abs((v(vdd) - v(xdut.xcore.pref)) / $pref_end - 1)
  let vcas = abs((v(vdd) - v(xdut.xcore.vcas)) / $vcas_end - 1)
  let zref = abs(v(xdut.zref) / $zref_end - 1)
  let zero = abs(v(xdut.zero) / $zero_end - 1)
  let last = length(rb) - 1

  * Settling is the last sample outside the 1 % band. A node that never
  * reaches the band prints nothing, so neither does the bench. Settling
  * before the end of the ramp is printed as zero.
  let latest = 0
  let settled = 1
  foreach node rb ref vc pref vcas zref
    let error = $node
    if error[last] lt 0.01
      let leaves = vecmax((error gt 0.01) * time)
      let settle = (leaves - 10u) * 1e6
      if settle lt 0
        let settle = 0
      end
      echo "settle_$node = $&settle"
      if settle gt latest
        let latest = settle
      end
    else
      let settled = 0
      echo "$node never enters the 1 % band"
    end
  end
  if settled
    let settle_us = latest
    echo "settle_us = $&settle_us"
  end
  if zero[last] lt 0.01
    let zero_settle_us = (vecmax((zero gt 0.01) * time) - 10u) * 1e6
    echo "zero_settle_us = $&zero_settle_us"
  end
end
.endc
.end
