* Begonia-Zero levels: R and supply current with the code pins at low-voltage logic levels
.param code=1 ref=0.8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include spice/compensator.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref refsrc 0 {ref}
rref refsrc ref 1k

* COMPENSATOR AS A FOLLOWER WITH 2 PF ON COMP
xdut vdd 0 ref comp comp c0 c1 c2 c3 compensator
xload comp 0 cap_cmim w=36.5u l=36.5u m=1

* CODE PINS
* Each pin is high times its bit plus low times its complement. One swept
* source s moves the highs from vdd down to 1.0 V and the lows from 0 up to
* 0.3 V together, so every high is read with a low near the worst. Points of
* one DC sweep start from the point before, which spares the cases an
* operating point each (on KLU such solves fell back to ngspice's transient
* op and left states that were not settled, or failed).
vs s 0 0
vtop high rise {vdd}
erise rise 0 s 0 {1.0 - vdd}
elow low 0 s 0 0.3
ec0 c0h l0 high 0 {bit0}
el0 l0 0 low 0 {1 - bit0}
rc0 c0h c0 1k
ec1 c1h l1 high 0 {bit1}
el1 l1 0 low 0 {1 - bit1}
rc1 c1h c1 1k
ec2 c2h l2 high 0 {bit2}
el2 l2 0 low 0 {1 - bit2}
rc2 c2h c2 1k
ec3 c3h l3 high 0 {bit3}
el3 l3 0 low 0 {1 - bit3}
rc3 c3h c3 1k

* ZERO HELD ABOUT ZREF
* Cz is open at DC, so this source carries the resistor's current alone,
* while zero_ref still sets the common mode.
vsense xdut.zero xdut.zref 0

* Steps of s that move the high by 0.1 V
.csparam supply_level={vdd}
.csparam s_step={0.1 / (vdd - 1.0)}
.csparam s_start={-0.1 / (vdd - 1.0)}
.csparam s_stop={1.0 + 0.05 / (vdd - 1.0)}

.control
set num_threads=1
set supply = "$&supply_level"

* SWEEP
* Two points 2 mV apart on vsense, the inner sweep, at every step of s. The
* first step (high at vdd + 0.1 V) is thrown away: where the operating point
* fell back to ngspice's transient op it holds a state that is not settled,
* and the next step's Newton iterations start from it and settle.
dc vsense -1m 1m 2m vs $&s_start $&s_stop $&s_step
let last = length(v(vdd)) / 2 - 1
let at_1v2 = floor((supply_level - 1.2) / 0.1 + 0.5) + 1
set last = "$&last"
set at_1v2 = "$&at_1v2"

* CASES
* vdd levels, then highs at 1.2 V and 1.0 V with the lows on their way to
* 0.3 V
set names = ( vdd high1v2 high1v0 )
set steps = ( 1 $at_1v2 $last )
set complete = 1
set r_worst = 0
set idd_worst = 0
foreach case 1 2 3
  set name = $names[$case]
  let first = 2 * $steps[$case]
  let second = first + 1
  let high_v = v(high)[first]
  let low_v = v(low)[first]
  echo "case $name: pins at $&high_v V high, $&low_v V low"

  * Running state at both points. A case that fails it prints no figure,
  * and then neither does the comparison.
  let rb = v(xdut.xbias.rb)[first,second]
  let ref_v = v(xdut.iref)[first,second]
  let bias_alive = (vecmin(rb) gt 0.1) and (vecmax(rb) lt 0.4) and (vecmin(ref_v) gt 0.4) and (vecmax(ref_v) lt 1.2)
  let follower = vecmax(abs(v(comp)[first,second] - v(ref)[first,second])) lt 0.02
  let buffer = vecmax(abs(v(xdut.zref)[first,second] - v(xdut.xzref.target)[first,second])) lt 0.02
  let pref_vsg = vecmin($supply - v(xdut.xcore.pref)[first,second])
  let idd_ua = -mean(i(vdd)[first,second]) * 1e6
  set idd = "$&idd_ua"
  if bias_alive and follower and buffer
    echo "idd_{$name}_ua = $idd"
  else
    echo "case $name: bias, amplifier or zero_ref not running"
    set complete = 0
  end
  if bias_alive and follower and buffer and (pref_vsg gt 0.45)
    let r_kohm = -2m / (i(vsense)[second] - i(vsense)[first]) / 1000
    echo "r_{$name}_kohm = $&r_kohm"
  else
    echo "case $name: core not running, pref $&pref_vsg V below vdd, no R"
    set complete = 0
  end

  * Worst deviation from vdd levels, the largest in magnitude with its sign
  if $complete
    if $case eq 1
      set r_vdd = "$&r_kohm"
      set idd_vdd = $idd
    else
      let r_dev = (r_kohm / $r_vdd - 1) * 100
      let idd_dev = $idd - $idd_vdd
      if abs(r_dev) gt abs($r_worst)
        set r_worst = "$&r_dev"
      end
      if abs(idd_dev) gt abs($idd_worst)
        set idd_worst = "$&idd_dev"
      end
    end
  end
end
if $complete
  echo "r_dev_pct = $r_worst"
  echo "idd_dev_ua = $idd_worst"
end
.endc
.end
