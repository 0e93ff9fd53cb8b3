* Begonia-Zero amplifier: loop gain of the compensator as a unity-gain follower
.param code=1 ref=0.8 shift=0 top=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include spice/compensator.spice

* At code 0 node zero has no DC path at all, so every node gets 1 TOhm to
* ground for the operating point to converge.
.option rshunt=1e12

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref refsrc 0 {ref}
rref refsrc ref 1k

* COMPENSATOR WITH 2 PF ON COMP
xdut vdd 0 ref fb comp c0 c1 c2 c3 compensator
xload comp 0 cap_cmim w=36.5u l=36.5u m=1

* LOOP BREAK
* Voltage injection between comp and fb, which drives only the amplifier's
* input gate, so -v(comp)/v(fb) is the loop gain and the loop stays closed at
* DC, where a failed solve cannot fall back into a state with fb held apart.
* vshift sets comp = ref + shift at DC, or comp = vdd - top when top is given,
* to reach the ends of the output range.
vtest fbx comp dc 0 ac 1
vshift fbx fb dc {top > 0 ? vdd - top - ref : shift}

* CODE PINS
vc0 c0s 0 {bit0*vdd}
rc0 c0s c0 1k
vc1 c1s 0 {bit1*vdd}
rc1 c1s c1 1k
vc2 c2s 0 {bit2*vdd}
rc2 c2s c2 1k
vc3 c3s 0 {bit3*vdd}
rc3 c3s c3 1k

* DC PROBES
* Off NMOS switches whose vds reads a node's DC voltage after the AC run, so
* the bench needs no operating point of its own besides the AC run's. Each
* adds a junction of about 0.2 fF and femtoamperes of leakage.
xpcomp comp 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xprb xdut.xbias.rb 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xpref xdut.iref 0 0 0 sg13_hv_nmos w=0.3u l=0.45u

.control
set num_threads=1
ac dec 20 0.1 1g
let vrb = @n.xprb.nsg13_hv_nmos[vds]
let ref_v = @n.xpref.nsg13_hv_nmos[vds]
let alive = (vrb gt 0.1) and (vrb lt 0.4) and (ref_v gt 0.4) and (ref_v lt 1.2)
if alive
  let comp_v = @n.xpcomp.nsg13_hv_nmos[vds]
  echo "comp_v = $&comp_v"
  let loop = -v(comp) / v(fb)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  wrdata loop.dat loop_db loop_deg
  let gain_db = loop_db[0]
  echo "gain_db = $&gain_db"

  * Phase at the first fall through 0 dB; a loop that starts inverted has no margin.
  meas ac unity when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=unity
  let start_deg = abs(loop_deg[0])
  if start_deg lt 5
    let pm_deg = 180 + phase_deg
    let ugf_mhz = unity / 1e6
    echo "pm_deg = $&pm_deg"
    echo "ugf_mhz = $&ugf_mhz"
  end
end
.endc
.end
