* Begonia-Zero clamp: node zero during a full swing of comp, down and back up
.param code=1 ref=0.8 kick=0.4 hold=45u
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.param down=1u up={down+hold}
.include spice/compensator.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref refsrc 0 {ref}
rref refsrc ref 1k

* OPEN-LOOP AMPLIFIER WITH 2 PF ON COMP
* fb starts kick below ref, so comp rests at the top of its range. A 10 ns
* step to kick above ref steers the whole tail and comp slews to the bottom,
* and the step back sends it to the top again.
xdut vdd 0 ref fb comp c0 c1 c2 c3 compensator
xload comp 0 cap_cmim w=36.5u l=36.5u m=1
vfb fbsrc 0 pwl(0 {ref - kick} {down} {ref - kick} {down + 10n} {ref + kick}
+ {up} {ref + kick} {up + 10n} {ref - kick})
rfb fbsrc fb 1k


* CODE PINS
vc0 c0s 0 {bit0*vdd}
rc0 c0s c0 1k
vc1 c1s 0 {bit1*vdd}
rc1 c1s c1 1k
vc2 c2s 0 {bit2*vdd}
rc2 c2s c2 1k
vc3 c3s 0 {bit3*vdd}
rc3 c3s c3 1k

* STEP TIMES FOR THE CONTROL BLOCK
.csparam down_t={down}
.csparam up_t={up}
.csparam stop_t={2 * up - down}

.control
set num_threads=1
save vdd comp xdut.zero xdut.zref xdut.xbias.rb xdut.iref xdut.xcore.pref

* The transient's first point is the operating point, and the guard reads it.
tran 10n $&stop_t 0 40n
let vrb = v(xdut.xbias.rb)[0]
let ref_v = v(xdut.iref)[0]
let pref_vsg = v(vdd)[0] - v(xdut.xcore.pref)[0]
let rest = abs(v(xdut.zero)[0] - v(xdut.zref)[0])
let alive = (vrb gt 0.1) and (vrb lt 0.4) and (ref_v gt 0.4) and (ref_v lt 1.2) and (pref_vsg gt 0.45) and (rest lt 0.02)
if alive
  let zero_floor_v = vecmin(v(xdut.zero))
  let zero_ceiling_v = v(vdd)[0] + 0.2 - vecmax(v(xdut.zero))
  echo "zero_floor_v = $&zero_floor_v"
  echo "zero_ceiling_v = $&zero_ceiling_v"

  * The swing ends once comp has covered 98 % of its way from the level it
  * held before the step to the level it holds at the end of the half. By
  * then the current through Cz is a few percent of the slewing current.
  * Settling is the last sample of the half with zero more than 1 % of zref
  * from zref, taken from the end of the swing, and zero when zero never left
  * the band after it. A half that ends with zero still outside the band
  * prints no settling, so the row fails.
  meas tran comp_top find v(comp) at=$&down_t
  meas tran comp_bottom find v(comp) at=$&up_t
  let last_t = stop_t - 20n
  meas tran comp_end find v(comp) at=$&last_t
  let target = comp_top + 0.98 * (comp_bottom - comp_top)
  meas tran fall_end when v(comp)=$&target fall=1 from=$&down_t
  let target = comp_bottom + 0.98 * (comp_end - comp_bottom)
  meas tran rise_end when v(comp)=$&target rise=1 from=$&up_t
  let away = abs(v(xdut.zero) - v(xdut.zref)) gt (0.01 * v(xdut.zref))
  let fall_last = vecmax(away * (time gt fall_end) * (time lt up_t) * time)
  let rise_last = vecmax(away * (time gt rise_end) * time)
  let fall_open = vecmax(away * (time gt up_t - 100n) * (time lt up_t))
  let rise_open = vecmax(away * (time gt stop_t - 100n))
  let settle_fall_us = (fall_last - fall_end) * 1e6
  let settle_rise_us = (rise_last - rise_end) * 1e6
  if settle_fall_us lt 0
    let settle_fall_us = 0
  end
  if settle_rise_us lt 0
    let settle_rise_us = 0
  end
  let comp_swing_v = comp_top - comp_bottom
  echo "comp_swing_v = $&comp_swing_v"
  if (fall_open gt 0) or (rise_open gt 0)
    echo "zero is still outside the band at the end of a half"
  else
    let zero_settling_us = settle_fall_us
    if settle_rise_us gt settle_fall_us
      let zero_settling_us = settle_rise_us
    end
    echo "settle_fall_us = $&settle_fall_us"
    echo "settle_rise_us = $&settle_rise_us"
    echo "zero_settling_us = $&zero_settling_us"
  end
end
.endc
.end
