* Begonia-Zero code step: the compensator on transistors closing an averaged current-mode buck
.param low=1 high=15 ref=0.6
.param vin=5 lout=1u cout=10u rload=1.8 ri=0.5 vramp=0.5 voff=1.0
.param l0={low-2*floor(low/2)} l1={floor(low/2)-2*floor(low/4)}
.param l2={floor(low/4)-2*floor(low/8)} l3={floor(low/8)}
.param h0={high-2*floor(high/2)} h1={floor(high/2)-2*floor(high/4)}
.param h2={floor(high/4)-2*floor(high/8)} h3={floor(high/8)}
.include spice/compensator.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref refsrc 0 {ref}
rref refsrc ref 1k

* POWER STAGE, AVERAGED
* The 5 V to 1.8 V buck of the datasheet's loop: 1 uH, 10 uF, 1 A, peak
* current sensed through 0.5 Ohm against a 0.5 V ramp from 1 V.
bduty duty 0 v = max(0, min(1, (v(comp) - voff - ri * i(vsense)) / vramp))
bsw sw 0 v = vin * v(duty)
l1 sw lx {lout}
vsense lx out 0
c1 out 0 {cout}
rl out 0 {rload}

* FEEDBACK AND COMPENSATOR
* 200k over 100k puts 1.8 V at the 0.6 V reference; 2 pF on comp stands for
* the PWM comparator and the high-frequency pole.
rtop out fb 200k
rbot fb 0 100k
xdut vdd 0 ref fb comp c0 c1 c2 c3 compensator
xpole comp 0 cap_cmim w=36.5u l=36.5u m=1

* CODE PINS
* Every pin moves on one 5 ns edge: low to high at 2 us, back at 32 us.
.param t1=2u t2=32u tr=5n
vc0 c0s 0 pwl(0 {l0*vdd} {t1} {l0*vdd} {t1+tr} {h0*vdd} {t2} {h0*vdd} {t2+tr} {l0*vdd})
rc0 c0s c0 1k
vc1 c1s 0 pwl(0 {l1*vdd} {t1} {l1*vdd} {t1+tr} {h1*vdd} {t2} {h1*vdd} {t2+tr} {l1*vdd})
rc1 c1s c1 1k
vc2 c2s 0 pwl(0 {l2*vdd} {t1} {l2*vdd} {t1+tr} {h2*vdd} {t2} {h2*vdd} {t2+tr} {l2*vdd})
rc2 c2s c2 1k
vc3 c3s 0 pwl(0 {l3*vdd} {t1} {l3*vdd} {t1+tr} {h3*vdd} {t2} {h3*vdd} {t2+tr} {l3*vdd})
rc3 c3s c3 1k

.control
set num_threads=1
save v(out) v(fb) v(ref) i(vsense) v(comp) v(xdut.zero) v(xdut.zref) v(xdut.iref) v(xdut.xbias.rb) v(xdut.xcore.kick)

* OPERATING POINT
* KLU's gmin stepping fails at some codes and corners (singular pivots on
* resistor and source nodes), and the transient fallback leaves the buck out
* of regulation. The run stops just after t = 0 to check that the buck is in
* its DC state, and otherwise starts again on Sparse, which is slower.
stop when time gt 1e-7
tran 5n 62u 0 40n
delete all
let fb_error = abs(v(fb)[0] - v(ref)[0])
let load_error = abs(i(vsense)[0] - v(out)[0] / 1.8)
if (fb_error lt 1m) and (load_error lt 1m)
  resume
else
  echo "operating point out of regulation on KLU, solved again on Sparse"
  reset
  option sparse
  tran 5n 62u 0 40n
end

* SETTLED VALUES AND PEAKS
meas tran vout_rest avg v(out) from=0 to=2u
meas tran comp_rest avg v(comp) from=0 to=2u
meas tran rb_end find v(xdut.xbias.rb) at=62u
meas tran ref_end find v(xdut.iref) at=62u
let vout_dev = abs(v(out) - vout_rest)
let comp_dev = abs(v(comp) - comp_rest)
meas tran vout_peak max vout_dev from=2u to=62u
meas tran comp_peak max comp_dev from=2u to=62u
meas tran vout_last max vout_dev from=57u to=62u
meas tran kick_max max v(xdut.xcore.kick) from=0 to=62u
meas tran ref_min min v(xdut.iref) from=0 to=62u
meas tran zref_min min v(xdut.zref) from=0 to=62u
meas tran zref_max max v(xdut.zref) from=0 to=62u
meas tran comp_low min v(comp) from=2u to=62u
meas tran comp_high max v(comp) from=2u to=62u
meas tran vout_low min v(out) from=2u to=62u
meas tran vout_high max v(out) from=2u to=62u

* Printed only with the bias running and the buck regulating before the
* first edge. The rows' figures also need it settled again at the end.
let running = (rb_end gt 0.1) and (rb_end lt 0.4) and (ref_end gt 0.4) and (ref_end lt 1.2)
if running and (abs(vout_rest - 1.8) lt 0.01)
  echo "comp_low_v = $&comp_low"
  echo "comp_high_v = $&comp_high"
  echo "vout_low_v = $&vout_low"
  echo "vout_high_v = $&vout_high"
  echo "iref_min_v = $&ref_min"
  let zref_move_mv = 1000 * (zref_max - zref_min)
  echo "zref_move_mv = $&zref_move_mv"
  if vout_last lt 0.001 * vout_rest
    let vout_pct = 100 * vout_peak / vout_rest
    let comp_mv = 1000 * comp_peak
    echo "vout_pct = $&vout_pct"
    echo "comp_mv = $&comp_mv"
    echo "kick_v = $&kick_max"
  end
end
.endc
.end
