* Begonia-Zero code sweep: R of the whole compensator at every code
.param ref=0.8
.include spice/compensator.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref refsrc 0 dc {ref} ac 1
rref refsrc ref 1k

* COMPENSATOR AS A FOLLOWER, AC AT REF
xdut vdd 0 ref comp comp c0 c1 c2 c3 compensator
xload comp 0 cap_cmim w=36.5u l=36.5u m=1

* CODE PINS
vc0 c0s 0 0
rc0 c0s c0 1k
vc1 c1s 0 0
rc1 c1s c1 1k
vc2 c2s 0 0
rc2 c2s c2 1k
vc3 c3s 0 0
rc3 c3s c3 1k

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
* pref runs at every code, so it is checked although the codes are still 0 here.
let ref_v = v(xdut.iref)
let pref_vsg = supply - v(xdut.xcore.pref)
let alive = (v(xdut.xbias.rb) gt 0.1) and (v(xdut.xbias.rb) lt 0.4) and (ref_v gt 0.4) and (ref_v lt 1.2) and (pref_vsg gt 0.45)
if alive
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8)
  alter vc0 dc = bit0 * $supply
  alter vc1 dc = bit1 * $supply
  alter vc2 dc = bit2 * $supply
  alter vc3 dc = bit3 * $supply
  ac lin 1 20k 20k
  let icz = (v(xdut.zero) - v(xdut.xcz1.1) + v(xdut.zero) - v(xdut.xcz2.1) + v(xdut.zero) - v(xdut.xcz3.1) + v(xdut.zero) - v(xdut.xcz4.1)) / 0.055
  let r_kohm = real((v(xdut.zero) - v(xdut.zref)) / (-icz)) / 1000
  echo "r_kohm_code$code = $&r_kohm"
  destroy
end
end
.endc
.end
