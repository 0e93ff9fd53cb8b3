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
* They start at vdd levels. The control section alters each source to the
* high or low of every case.
vc0 c0s 0 {bit0*vdd}
rc0 c0s c0 1k
vc1 c1s 0 {bit1*vdd}
rc1 c1s c1 1k
vc2 c2s 0 {bit2*vdd}
rc2 c2s c2 1k
vc3 c3s 0 {bit3*vdd}
rc3 c3s c3 1k

* ZERO HELD ABOUT ZREF
* Cz is open at DC, so this source carries the resistor's current alone,
* while zero_ref still sets the common mode.
vsense xdut.zero xdut.zref 0

.control
set num_threads=1

* The netlist starts at vdd levels, the first case. Every case is one DC run
* of two points, 2 mV apart, and its running state and supply current are
* read from those two points.
dc vsense -1m 1m 2m
let supply = v(vdd)[0]
set supply = "$&supply"
foreach pin 0 1 2 3
  let bit = v(c{$pin}s)[0] / supply
  set bit$pin = "$&bit"
end

* CASES
* Highs at vdd, 1.2 V and 1.0 V with lows at 0 V, then 1.0 V against 0.3 V.
set names = ( vdd high1v2 high1v0 low0v3 )
set highs = ( $supply 1.2 1.0 1.0 )
set lows = ( 0 0 0 0.3 )
set complete = 1
set r_worst = 0
set idd_worst = 0
foreach case 1 2 3 4
  set name = $names[$case]
  if $case gt 1
    let high = $highs[$case]
    let low = $lows[$case]
    let level0 = $bit0 * high + (1 - $bit0) * low
    let level1 = $bit1 * high + (1 - $bit1) * low
    let level2 = $bit2 * high + (1 - $bit2) * low
    let level3 = $bit3 * high + (1 - $bit3) * low
    alter vc0 dc = $&level0
    alter vc1 dc = $&level1
    alter vc2 dc = $&level2
    alter vc3 dc = $&level3
    dc vsense -1m 1m 2m
  end

  * Running state at both points. A case that fails it prints no figure,
  * and then neither does the comparison.
  let rb = v(xdut.xbias.rb)
  let ref_v = v(xdut.iref)
  let bias_alive = (vecmin(rb) gt 0.1) and (vecmax(rb) lt 0.4) and (vecmin(ref_v) gt 0.4) and (vecmax(ref_v) lt 1.2)
  let follower = vecmax(abs(v(comp) - v(ref))) lt 0.02
  let buffer = vecmax(abs(v(xdut.zref) - v(xdut.xzref.target))) lt 0.02
  let pref_vsg = vecmin($supply - v(xdut.xcore.pref))
  let idd_ua = -mean(i(vdd)) * 1e6
  set idd = "$&idd_ua"
  if bias_alive and follower and buffer
    echo "idd_{$name}_ua = $idd"
  else
    echo "case $name: bias, amplifier or zero_ref not running"
    set complete = 0
  end
  if bias_alive and follower and buffer and (pref_vsg gt 0.45)
    let r_kohm = -2m / (i(vsense)[1] - i(vsense)[0]) / 1000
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
