* Begonia-Zero compensator: R at codes 1 and 15 from the voltage across the resistor and the current in Cz
.param ref=0.8 known_w=1u known_l=600u
.include spice/compensator.spice

* SUPPLY AND REFERENCE
* The AC signal enters at ref and each follower carries it to comp.
vdd vdd 0 {vdd}
vref refsrc 0 dc {ref} ac 1
rref refsrc ref 1k

* CODE 1 AND CODE 15, EACH WITH 2 PF ON COMP
xlow vdd 0 ref comp1 comp1 h1 l1 l1 l1 compensator
xw1 comp1 0 cap_cmim w=36.5u l=36.5u m=1
xhigh vdd 0 ref comp15 comp15 h1 h1 h1 h1 compensator
xw15 comp15 0 cap_cmim w=36.5u l=36.5u m=1

* KNOWN ANSWER
* The same network with one kit rppd where the core would be, so the bench
* must read that rppd's own small-signal resistance.
.subckt known vdd vss ref fb comp
xbias vdd vss iref ibias izref iclamp ilogic bias
xamp vdd vss ref fb comp ibias error_amp
xzref vdd vss izref zref zref zero_ref
xsink iref iref vss vss sg13_hv_nmos w=5u l=10u ng=1 m=1
xr zero zref vss rppd w={known_w} l={known_l} b=0 m=1
xcz1 zero comp cap_cmim w=57.7u l=57.7u m=1
xcz2 zero comp cap_cmim w=57.7u l=57.7u m=1
xcz3 zero comp cap_cmim w=57.7u l=57.7u m=1
xcz4 zero comp cap_cmim w=57.7u l=57.7u m=1
.ends known
xknown vdd 0 ref compk compk known
xwk compk 0 cap_cmim w=36.5u l=36.5u m=1

* The reference copy of the rppd, biased at the same level by a DC sweep.
xrcopy rcp rcm 0 rppd w={known_w} l={known_l} b=0 m=1
vrcp rcp 0 0
vrcm rcm 0 0

* CODE PINS
vhigh hs 0 {vdd}
rhigh hs h1 1k
vlow ls 0 0
rlow ls l1 1k

* DC PROBES
* Off NMOS switches whose vds reads a node's DC voltage after the AC run, so
* the bench needs no operating point of its own besides the AC run's. Each
* adds a junction of about 0.2 fF and femtoamperes of leakage.
xprb1 xlow.xbias.rb 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xprb15 xhigh.xbias.rb 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xpiref1 xlow.iref 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xpiref15 xhigh.iref 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xppref1 xlow.xcore.pref 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xppref15 xhigh.xcore.pref 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xptaila xhigh.xcore.taila 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xptailb xhigh.xcore.tailb 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xpzero xhigh.zero 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xpzref xhigh.zref 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
xpknown xknown.zref 0 0 0 sg13_hv_nmos w=0.3u l=0.45u
.csparam supply={vdd}

.control
set num_threads=1

* One AC run, whose operating point the probes then read
ac lin 1 20k 20k
let running = 1
let rb = vector(2)
let rb[0] = @n.xprb1.nsg13_hv_nmos[vds]
let rb[1] = @n.xprb15.nsg13_hv_nmos[vds]
let ref_v = vector(2)
let ref_v[0] = @n.xpiref1.nsg13_hv_nmos[vds]
let ref_v[1] = @n.xpiref15.nsg13_hv_nmos[vds]
let pref_vsg = vector(2)
let pref_vsg[0] = supply - @n.xppref1.nsg13_hv_nmos[vds]
let pref_vsg[1] = supply - @n.xppref15.nsg13_hv_nmos[vds]
if (vecmin(rb) lt 0.1) or (vecmax(rb) gt 0.4) or (vecmin(ref_v) lt 0.4) or (vecmax(ref_v) gt 1.2) or (vecmin(pref_vsg) lt 0.45)
  let running = 0
end
if running
  * Headroom at code 15: the lower tail node, and what the higher terminal leaves to its PMOS source.
  let tail_a = @n.xptaila.nsg13_hv_nmos[vds]
  let tail_b = @n.xptailb.nsg13_hv_nmos[vds]
  let tail_v = (tail_a + tail_b - abs(tail_a - tail_b)) / 2
  let zero_dc = @n.xpzero.nsg13_hv_nmos[vds]
  let zref_v = @n.xpzref.nsg13_hv_nmos[vds]
  let top = (zero_dc + zref_v + abs(zero_dc - zref_v)) / 2
  let source_v = supply - top
  let known_zref = @n.xpknown.nsg13_hv_nmos[vds]
  let low = known_zref - 0.01
  let high = known_zref + 0.01
  set known_zref = "$&known_zref"
  set low = "$&low"
  set high = "$&high"
  echo "tail_v = $&tail_v"
  echo "source_v = $&source_v"
  echo "zref_v = $&zref_v"

  * Cz current from the 55 mOhm series resistor inside each cap_cmim.
  let icz1 = (v(xlow.zero) - v(xlow.xcz1.1) + v(xlow.zero) - v(xlow.xcz2.1) + v(xlow.zero) - v(xlow.xcz3.1) + v(xlow.zero) - v(xlow.xcz4.1)) / 0.055
  let icz15 = (v(xhigh.zero) - v(xhigh.xcz1.1) + v(xhigh.zero) - v(xhigh.xcz2.1) + v(xhigh.zero) - v(xhigh.xcz3.1) + v(xhigh.zero) - v(xhigh.xcz4.1)) / 0.055
  let iczk = (v(xknown.zero) - v(xknown.xcz1.1) + v(xknown.zero) - v(xknown.xcz2.1) + v(xknown.zero) - v(xknown.xcz3.1) + v(xknown.zero) - v(xknown.xcz4.1)) / 0.055
  let r1_kohm = real((v(xlow.zero) - v(xlow.zref)) / (-icz1)) / 1000
  let r15_kohm = real((v(xhigh.zero) - v(xhigh.zref)) / (-icz15)) / 1000
  let known_kohm = real((v(xknown.zero) - v(xknown.zref)) / (-iczk)) / 1000
  let span = r1_kohm / r15_kohm
  echo "r1_kohm = $&r1_kohm"
  echo "r15_kohm = $&r15_kohm"
  echo "span = $&span"
  set known_kohm = "$&known_kohm"

  * The rppd copy at the level of zref, 10 mV either side.
  alter vrcm dc = $known_zref
  dc vrcp $low $high 0.02
  let rcopy_kohm = 0.02 / (i(vrcp)[0] - i(vrcp)[1]) / 1000
  let known_error_pct = abs($known_kohm / rcopy_kohm - 1) * 100
  echo "known_kohm = $known_kohm"
  echo "rcopy_kohm = $&rcopy_kohm"
  echo "known_error_pct = $&known_error_pct"
end
.endc
.end
