* Begonia-Zero start-up: settling of every bias node after a supply ramp from 0 V, from cold and after two power-downs
.param code=1 ref=0.8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include spice/compensator.spice

* SUPPLY
* A 10 us ramp from cold, then twice a fall to 0 V in 1 us, a time at 0 V
* (down_short, then down_long) and a 10 us ramp back. The bias gates keep part
* of their charge while the supply is away. Each ramp is followed by 30 us at
* the full supply. The dc value serves the operating point, the ramp serves
* the transient.
.param down_short=5u down_long=50u
.param ramp_end1=10u
.param fall2={ramp_end1+30u} ramp_end2={fall2+1u+down_short+10u}
.param fall3={ramp_end2+30u} ramp_end3={fall3+1u+down_long+10u}
.param stop={ramp_end3+30u}
.csparam ramp_end1={ramp_end1}
.csparam ramp_end2={ramp_end2}
.csparam ramp_end3={ramp_end3}
.csparam stop={stop}
vdd vdd 0 dc {vdd} pwl(0 0 {ramp_end1} {vdd} {fall2} {vdd} {fall2+1u} 0 {ramp_end2-10u} 0 {ramp_end2} {vdd}
+ {fall3} {vdd} {fall3+1u} 0 {ramp_end3-10u} 0 {ramp_end3} {vdd})
vref refsrc 0 {ref}
rref refsrc ref 1k

* COMPENSATOR AS A FOLLOWER WITH 2 PF ON COMP
xdut vdd 0 ref comp comp c0 c1 c2 c3 compensator
xload comp 0 cap_cmim w=36.5u l=36.5u m=1

* CODE PINS FOLLOW THE SUPPLY
ec0 c0s 0 vdd 0 {bit0}
rc0 c0s c0 1k
ec1 c1s 0 vdd 0 {bit1}
rc1 c1s c1 1k
ec2 c2s 0 vdd 0 {bit2}
rc2 c2s c2 1k
ec3 c3s 0 vdd 0 {bit3}
rc3 c3s c3 1k

* RUNNING STATE FOR THE REFERENCE POINT
.nodeset v(xdut.xbias.rb)=0.2

.control
set num_threads=1
save vdd xdut.xbias.rb xdut.xbias.nbias xdut.xbias.pbias xdut.xbias.pcas xdut.xbias.ncas xdut.iref xdut.ibias
+ xdut.izref xdut.iclamp xdut.ilogic xdut.xcore.vc xdut.xcore.pref xdut.xcore.vcas xdut.zref xdut.zero

* RUNNING STATE
* The supply is held at its dc value while the operating point is solved.
* Where gmin and source stepping fail, ngspice's transient fallback evaluates
* the supply's waveform, which would leave it at 0 V, and with the waveform
* held it starts the bias from a supply step instead. Where the bias is still
* not running, the operating point is solved again on Sparse, which is
* slower. reset restores the ramps for the transient.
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
  let level = @vdd[dc]
  alter @vdd[pwl] = [ 0 $&level 1 $&level ]
  op
  let supply = v(vdd)
  let rb_end = v(xdut.xbias.rb)
  let ref_end = v(xdut.iref)
  let pref_end = supply - v(xdut.xcore.pref)
  let alive = (rb_end gt 0.1) and (rb_end lt 0.4) and (ref_end gt 0.4) and (ref_end lt 1.2) and (pref_end gt 0.45)
end
if alive
  * Levels of the running state. PMOS gates are taken from vdd.
  let nbias_end = v(xdut.xbias.nbias)
  let pbias_end = supply - v(xdut.xbias.pbias)
  let pcas_end = supply - v(xdut.xbias.pcas)
  let ncas_end = v(xdut.xbias.ncas)
  let bias_end = v(xdut.ibias)
  let izref_end = v(xdut.izref)
  let clamp_end = v(xdut.iclamp)
  let logic_end = v(xdut.ilogic)
  let vc_end = v(xdut.xcore.vc)
  let vcas_end = supply - v(xdut.xcore.vcas)
  let zref_end = v(xdut.zref)
  let zero_end = v(xdut.zero)
  foreach node rb_end nbias_end pbias_end pcas_end ncas_end ref_end bias_end izref_end clamp_end logic_end vc_end pref_end vcas_end zref_end zero_end
    let level = $node
    set $node = "$&level"
  end
  reset

  * A step of 40 ns at most carries the amplifier's exit from slew at the end
  * of each ramp, where its folding node falls by 1.5 V in 0.2 us. Steps of
  * 20 ns moved no settling time by more than 0.05 us, and at 50 ns ngspice
  * once lost convergence there at ff_cold, -40 C.
  tran 40n $&stop 0 40n uic
  wrdata startup.dat v(vdd) v(xdut.xbias.rb) v(xdut.iref) v(xdut.xcore.vc) v(xdut.xcore.pref) v(xdut.xcore.vcas) v(xdut.zref)
+ v(xdut.xbias.nbias)

  * Error of each bias node against the running state
  let rb = abs(v(xdut.xbias.rb) / $rb_end - 1)
  let nbias = abs(v(xdut.xbias.nbias) / $nbias_end - 1)
  let pbias = abs((v(vdd) - v(xdut.xbias.pbias)) / $pbias_end - 1)
  let pcas = abs((v(vdd) - v(xdut.xbias.pcas)) / $pcas_end - 1)
  let ncas = abs(v(xdut.xbias.ncas) / $ncas_end - 1)
  let ref = abs(v(xdut.iref) / $ref_end - 1)
  let bias = abs(v(xdut.ibias) / $bias_end - 1)
  let izref = abs(v(xdut.izref) / $izref_end - 1)
  let clamp = abs(v(xdut.iclamp) / $clamp_end - 1)
  let logic = abs(v(xdut.ilogic) / $logic_end - 1)
  let vc = abs(v(xdut.xcore.vc) / $vc_end - 1)
  let pref = abs((v(vdd) - v(xdut.xcore.pref)) / $pref_end - 1)
  let vcas = abs((v(vdd) - v(xdut.xcore.vcas)) / $vcas_end - 1)
  let zref = abs(v(xdut.zref) / $zref_end - 1)
  let zero = abs(v(xdut.zero) / $zero_end - 1)

  * SETTLING AFTER EACH RAMP
  * Settling is the last sample outside the 1 % band in the 30 us after the
  * ramp. A node still outside the band in the last 1 us prints nothing, so
  * neither does the figure of that ramp. Settling before the end of the ramp
  * is printed as zero. restart_us is the later of the two restarts.
  let restart_worst = 0
  let restarts_settled = 1
  foreach start 1 2 3
    if $start eq 1
      let ramp_end = ramp_end1
      set figure = settle_us
    end
    if $start eq 2
      let ramp_end = ramp_end2
      set figure = restart_short_us
    end
    if $start eq 3
      let ramp_end = ramp_end3
      set figure = restart_long_us
    end
    let window = (time ge ramp_end) and (time le ramp_end + 30u)
    let tail = (time gt ramp_end + 29u) and (time le ramp_end + 30u)
    let latest = 0
    let settled = 1
    set outside = ""
    foreach node rb nbias pbias pcas ncas ref bias izref clamp logic vc pref vcas zref
      let error = $node
      if vecmax((error gt 0.01) * tail) eq 0
        let settle = (vecmax((error gt 0.01) * window * time) - ramp_end) * 1e6
        if settle lt 0
          let settle = 0
        end
        if $start eq 1
          echo "settle_$node = $&settle"
        end
        if settle gt latest
          let latest = settle
        end
      else
        let settled = 0
        set outside = "$outside $node"
      end
    end
    if settled
      echo "$figure = $&latest"
    else
      echo "outside the 1 % band 30 us after ramp $start:$outside"
    end
    if ($start eq 1) and (vecmax((zero gt 0.01) * tail) eq 0)
      let zero_settle_us = (vecmax((zero gt 0.01) * (time le ramp_end + 30u) * time) - ramp_end) * 1e6
      echo "zero_settle_us = $&zero_settle_us"
    end
    if $start gt 1
      let restarts_settled = restarts_settled and settled
      if latest gt restart_worst
        let restart_worst = latest
      end
    end
  end
  if restarts_settled
    echo "restart_us = $&restart_worst"
  end
end
.endc
.end
