* Begonia-Zero zero_ref: level, output impedance and loop margin of the zref buffer on the resistor
.param code=15 comp_v=1.0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
.include spice/ibias_load.spice

* SUPPLY
vdd vdd 0 {vdd}

* BIAS, CORE, ZERO_REF AND THE LOAD OF IBIAS
xbias vdd 0 iref ibias izref iclamp ilogic bias
xibias ibias 0 ibias_load
xcore vdd 0 iref c0 c1 c2 c3 zero zref core
xzref vdd 0 izref zref sense zero_ref

* CZ TO COMP
* comp is the amplifier output with 2 pF, driven here from a DC level through 1 kOhm.
xcz1 zero comp cap_cmim w=57.7u l=57.7u m=1
xcz2 zero comp cap_cmim w=57.7u l=57.7u m=1
xcz3 zero comp cap_cmim w=57.7u l=57.7u m=1
xcz4 zero comp cap_cmim w=57.7u l=57.7u m=1
xload comp 0 cap_cmim w=36.5u l=36.5u m=1
vcomp compsrc 0 {comp_v}
rcomp compsrc comp 1k

* LOOP BREAK
* Voltage injection in series with sense, which drives only the buffer's
* input gate, so -v(zref)/v(sense) is the loop gain. The loop stays closed at
* DC: a break by a large inductor and a capacitor let a failed solve fall
* back to a transient one in which sense sat at 0 V and zref latched at vdd.
vloop sense zref dc 0 ac 1

* CURRENT INJECTION INTO ZREF
vinj injsrc 0 dc 0 ac 0
rinj injsrc zref 1e9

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
xprb xbias.rb 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xpiref iref 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xppref xcore.pref 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xptaila xcore.taila 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xptailb xcore.tailb 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xpzero zero 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xpzref zref 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
.csparam supply={vdd}

.control
set num_threads=1

* Loop opened between zref and sense, with the resistor and Cz as the load.
* The probes read the AC run's operating point for the guard.
ac dec 20 10 1g
let vrb = @n.xprb.nsg13_hv_nmos[vds]
let iref_v = @n.xpiref.nsg13_hv_nmos[vds]
let pref_vsg = supply - @n.xppref.nsg13_hv_nmos[vds]
let running = (vrb gt 0.1) and (vrb lt 0.4) and (iref_v gt 0.4) and (iref_v lt 1.2) and (pref_vsg gt 0.45)
if running
  let zref_v = @n.xpzref.nsg13_hv_nmos[vds]
  let zero_v = @n.xpzero.nsg13_hv_nmos[vds]
  let tail_a = @n.xptaila.nsg13_hv_nmos[vds]
  let tail_b = @n.xptailb.nsg13_hv_nmos[vds]
  let tail_v = (tail_a + tail_b - abs(tail_a - tail_b)) / 2
  let top = (zero_v + zref_v + abs(zero_v - zref_v)) / 2
  let source_v = supply - top
  echo "zref_v = $&zref_v"
  echo "tail_v = $&tail_v"
  echo "source_v = $&source_v"

  let loop = -v(zref) / v(sense)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let gain_db = loop_db[0]
  echo "gain_db = $&gain_db"
  meas ac unity when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=unity
  let start_deg = abs(loop_deg[0])
  if start_deg lt 5
    let pm_deg = 180 + phase_deg
    let ugf_mhz = unity / 1e6
    echo "pm_deg = $&pm_deg"
    echo "ugf_mhz = $&ugf_mhz"
  end

  * Closed loop, 1 nA injected into zref through 1 GOhm.
  alter vloop ac = 0
  alter vinj ac = 1
  ac lin 1 1meg 1meg
  let zout_ohm = abs(v(zref) / (-i(vinj)))
  echo "zout_ohm = $&zout_ohm"
end
.endc
.end
