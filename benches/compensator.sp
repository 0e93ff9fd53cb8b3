* Begonia-Zero compensator: R at codes 1 and 15 from the AC current into zgnd
.param vcm=2.0
.include spice/compensator.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref refsrc 0 {vcm}
rref refsrc ref 1k

* CODE 1
xlow vdd 0 ref comp1 comp1 zg1 h1 l1 l1 l1 compensator
vz1 zs1 0 dc 0 ac 1
rz1 zs1 zg1 10
xw1 comp1 0 cap_cmim w=36.5u l=36.5u m=1

* CODE 15
xhigh vdd 0 ref comp15 comp15 zg15 h1 h1 h1 h1 compensator
vz15 zs15 0 dc 0 ac 1
rz15 zs15 zg15 10
xw15 comp15 0 cap_cmim w=36.5u l=36.5u m=1

* CODE PINS
vhigh hs 0 {vdd}
rhigh hs h1 1k
vlow ls 0 0
rlow ls l1 1k

.control
set num_threads=1
op
let alive = (v(xlow.xbias.rb) gt 0.1) and (v(xlow.xbias.rb) lt 0.4) and (v(xhigh.xbias.rb) gt 0.1) and (v(xhigh.xbias.rb) lt 0.4)
if alive
  * Lower of the two tail nodes at code 15, the headroom left to the code mirror.
  let tail_a = v(xhigh.xcore.taila)
  let tail_b = v(xhigh.xcore.tailb)
  let tail_v = (tail_a + tail_b - abs(tail_a - tail_b)) / 2
  echo "tail_v = $&tail_v"

  ac lin 1 20k 20k
  let r1_kohm = real((v(xlow.zero) - v(comp1)) / (-i(vz1))) / 1000
  let r15_kohm = real((v(xhigh.zero) - v(comp15)) / (-i(vz15))) / 1000
  let span = r1_kohm / r15_kohm
  echo "r1_kohm = $&r1_kohm"
  echo "r15_kohm = $&r15_kohm"
  echo "span = $&span"
end
.endc
.end
