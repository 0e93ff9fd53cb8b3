Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Operating point
---------------

* **No tail headroom at code 15.** With the planned unit current of 0.9 uA the
  pair devices needed VGS = 2.2 V at code 15 at tt and 2.7 V with slow
  transistors at 125 C, so the tails had no room under terminals at 2.0 V.
  The pair overdrive grows as 1/(k' Rb) under the constant-gm bias. We lowered
  the unit current to Iref/10 (0.47 uA at tt) and widened the pairs.
* **Span too high without degeneration.** At the lower unit current the pairs
  sit in moderate inversion at code 1 and R1/R15 came out at 4.8. An rppd of
  9.1 kOhm in each pair source adds a constant to R and brings the span to
  about 4.0, and it tracks Rb.
* **R at code 1 too high with the real bias.** The floating resistor was sized
  against a bias with an uncascoded mirror, whose Iref was 4 % higher than the
  cascoded bias gives. R at code 1 read 165.8 kOhm at tt. Pair width went from
  6 to 6.5 um, which gives 161.5 kOhm.

Floating resistor
-----------------

* **PMOS source out of saturation.** The sources were first judged by where
  their current fell to 99 %, which passed a cascode already in triode at
  2.12 V on the slow hot corner. Judged by an output conductance of 10 nS
  instead, the cascode was widened from 40 to 100 um.
* **PMOS offset term.** With 160 um2 source units the PMOS mismatch alone gave
  2.1 mV sigma and 8.0 mV for \|mean\| + 3 sigma at code 8. Units of 507 um2
  fixed it.
* **Unequal pair devices.** A pair with unequal devices, tried for linearity,
  raised the THD at code 1 to 0.93 to 1.2 %, so both pairs stay equal.

Bias and code mirror
--------------------

* **Start-up stalled cold.** Injecting start-up current from pbias into nbias
  through one NMOS stalled at ss and -40 C with the kick node at 1.3 V. Two
  pull-downs to vss (on pbias and on the cascode gate) replaced it.
* **Start-up leakage.** A pull-up gated at vss drew 0.5 to 3 uA in the running
  state. Gating it on ncas behind a diode cut the leak to a few nA.
* **Iref moved with supply.** With the M2 cascode at 8/1 um the PMOS cascode
  went into triode at 125 C and 2.7 V, and Iref moved 1.8 % over supply.
  24/0.5 um for the NMOS cascodes and 1.5/8 um for the PMOS cascode diode
  fixed it (0.28 % over 2.7 to 3.6 V).
* **Start-up at code 15.** At code 15 the reference node carries the gates of
  all 95 mirror units, and at ss_cold it settled 11.6 us after the ramp,
  against 7.5 us at code 1 and the plan's 8 us budget. A source follower
  driving the unit gates from the reference diode was tried first and
  oscillated, because the diode node and the gate line form two poles of
  similar size in one loop. A kick device that charges the reference node
  from vdd while the node is below the trip of a small sense device fixed
  it: 6.8 us at worst over codes 1 and 15, with the kick node at 4 to 21 mV
  and about 0.5 uA of pull-up current once running.
* **Start-up after a short power-down.** With MPU gated on ncas, a supply
  that fell to 0 V for 5 us and ramped back found nbias still at about 0.5 V,
  because M1 in deep subthreshold at -40 C drains it only logarithmically,
  and the ramp coupled ncas up to about 1.07 V. MPU was left with too little
  Vsg to lift st against MDN, so at ss_cold the bias settled 45.8 us after
  the ramp at code 15 and 45.2 us at code 1, against the start-up row's
  20 us (33.4 us after 50 us at 0 V and 19.6 us after 500 us, code 15). These
  came from the start-up bench run by hand on that netlist with its windows
  lengthened to 80 us. The cold-start bench had not shown the fault, as it
  starts with every node at 0 V. MPU's gate is now on vss and its length went
  from 10 to 25 um, so it sources 0.09 to 0.5 uA whatever the gates hold, and
  st stays high until M1 carries more than twice that. At ss_cold, code 15,
  -40 C the bias now settles 7.1 to 7.6 us after the ramp for 1 to 200 us at
  0 V (``signoff sim signoff/begonia.toml startup --corner ss_cold --at
  code=15 --at temp=-40`` with down_short and down_long set). The pull-up
  adds 0.26 uA at tt (106.40 uA at code 15), against the 1 to 20 nA of the
  ncas-gated pull-up and the 0.5 to 3 uA of the shorter one gated at vss
  before it.
* **Dead cascode bias.** A cascoded sink under the code mirror's cascode gate
  had a second solution with vc = 0, seen at ss_cold and code 15. The sink is
  now a single device.

Offset and linearity
--------------------

At a fixed R at code 1, THD falls as 1/I_u^2 while the mirror offset grows as
I_u, so the unit current alone could not meet both the 6.5 mV offset budget
and the 0.8 % THD budget. The first cut read 9.31 mV and 1.18 %. We raised
I_u from iref/4 to iref/3 for THD (THD goes as (v / 2 I0 R)^2 whatever the
split between Rs and 1/gm) and lowered the mirror error by structure. Every
NMOS mirror unit is now 10/10 um on its own 200 kOhm rppd, about 0.13 V of
degeneration at tt, which cuts each unit's current error by about 2.6. The
code bits switch the unit gates, so the tails lose their cascodes and the
switches carry no current. The attempts at offset, each \|mean\| + 3 sigma of
30 samples at tt, worst of codes 1, 8 and 15, with the terminals at 2.0 V:

#. Degenerated, gate-switched units at iref/3: 10.31 mV. The pref units sat
   at 0.29 V while the tails sat at 0.57 to 1.0 V, which gave a mean of
   -3.7 mV at code 15.
#. The cascode gate diode on one unit rppd and the pref cascode at one
   finger per unit, which lift the pref units to 0.53 V: 6.89 mV.
#. The pref array doubled to 2 x 2^k units feeding two PMOS reference units,
   like a source: 5.57 mV. The error had been mainly in the pref array and
   the single PMOS reference, not in the tails.

With the terminals at zref the offset read 7.47 mV on the first floor of
zero_ref and 6.13 mV on the rhigh floor. The start-up kick devices added to
the mirror later changed the seeded draw, and the sign-off run now reads
6.63 mV at code 15, of which 0.58 mV is the nominal offset. That meets the
specification's 8 mV but not the 6.5 mV budget, which stays open. THD at
60 mV reads 0.64 % at worst (ff_cold_slowpassive, code 1). The cost is 9,500 um2 of NMOS mirror gate and 19,200 um2 of unit rppd, and the
core draws 66 uA at tt, code 15, against the 60 uA it was given in the power
budget. The whole IP stays within its 108 uA.

* **THD sets the headroom.** The higher I_u lifted the code-15 pair drop at
  ss_hot_fastpassive from 1.457 to 1.686 V. With the terminals at the old
  common 2.0 V the tails sat at 0.31 V there, which read THD 0.40 % and a
  ratio deviation of 6.81 %. The terminals now sit at zref, which tracks the
  pair.

Zero reference
--------------

* **Tail floor that followed Iref Rb.** zref first stood on a floor of rppd
  carrying the replica current, so the tail node moved with Iref Rb, from
  0.27 V cold to 0.58 V at ss_hot_fastpassive. No single size held the
  tails at 0.3 V on the cold corners while leaving the PMOS sources room at
  2.7 V and 125 C. At a floor that gave 0.33 V cold, THD at
  ss_hot_fastpassive and code 15 read 2.58 %. Widening the PMOS cascode bias
  diode gave the sources room but pushed their units into triode and the
  offset to 8.5 to 9.6 mV. A floor of rhigh, whose negative TC offsets the
  hot rise of the replica current, holds the tail node at 0.40 to 0.51 V
  on every corner, with THD at most 0.64 % and offset 6.1 mV.
* **Output impedance 1116 Ohm at 1 MHz.** A Miller capacitor on each output
  gate and no nulling resistor gave a loop crossing at 6 MHz. One Miller
  capacitor on the PMOS output gate with an rppd nulling resistor fixed it.
* **NMOS output at half its gm.** The floating class-AB pair split its
  current 0.15 to 0.32 uA because drain-induced barrier lowering in the
  0.5 um output devices breaks the translinear width ratios. The widths of
  the two bias diodes were set by simulation instead, for 0.26 to 0.21 uA.
* **Mirror pole.** A 4/2 um load mirror cost about 12 degrees. 2/1 um
  restored it.
* **Nulling resistor too large.** At 300 to 500 squares the loop gain
  flattened above 0 dB and the margin fell to 18 to 44 degrees. 150 squares
  is used.
* **Less margin at code 1.** The lighter load at code 1 leaves about 2 dB
  more gain near the crossing, so the buffer is sized against code 1.
* **Output impedance at the slow-passive corners.** With 10.1 uA in the
  block, zout read 499 Ohm where Iref is lowest. Wider output devices at
  about 6 uA of quiescent current bring it under 400 Ohm.

Error amplifier
---------------

The first two entries belong to the first cut, which had an NMOS input pair.
The rest belong to the PMOS-input folded cascode that replaced it.

* **Gain at the top of the range.** At 2.7 V and 125 C the gain at an output of
  2.2 V was 62 dB. Wider folding sources (5/1 to 10/1 um) and PMOS cascodes
  (10/1 to 20/1 um), with the PMOS cascode bias resistor cut from 114 to
  94 kOhm, raised it to 65.6 dB.
* **gm too high.** A 24/1 um input pair gave 81 uS. A length of 1.2 um gives
  76 uS.
* **NMOS input pair against a buck reference.** As a follower at ss_cold and
  2.7 V the first cut had 43.5 dB of gain at ref 0.6 V, and its output
  stopped near 2.3 V. The input pair is now PMOS.
* **gm too low with the PMOS pair.** A tail of 3 x ibias gave 68 uS at tt.
  Seven tail units (3.5 x ibias) give 75.2 uS.
* **Avalanche current in the output cascode.** At ff_cold the gain at comp
  = 3.1 V was 63.0 dB. The NMOS output cascode, with 2.9 V across it, leaked
  17.5 nA (0.6 % of its current) from drain to bulk, which no cascode
  suppresses and a 2 um length did not cut. The cascode branch current went
  from 1.25 to 0.75 x ibias and the cascode to 20/2 um, for 67.0 dB.
* **Output cascode in triode at the bottom.** With fast passives at 125 C
  ibias is 3.9 uA, and the gain at comp = 0.5 V was 64.2 dB with 0.21 V
  across a cascode that needed 0.17 V. NMOS units of 10/2 um and the cascode
  bias resistor cut from 105 to 85 kOhm gave 75.3 dB.
* **Mirror pole.** After the avalanche fix the phase margin at code 0 fell to
  67.6 degrees on ff_cold, from the gate load of the PMOS mirror and the
  wider cascodes. Mirror units of 5/1 um instead of 10/2 um gave 75.0
  degrees.

Layout
------

* **Cells kept from the last run.** Magic's load read the device cells that
  the previous run had saved, and the generator drew the new device over the
  old one, so two devices overlapped and DRC failed in the front end. The
  script now empties its folder first.
* **Gate via without Metal1 around it.** The generator's gate via was turned
  off, so that source and drain risers can pass the gate on Metal2, and the
  bare poly contact left the new via with too little Metal1 (V1.c, 1560
  places). A Metal1 pad now sits under every gate via, and the gate riser
  starts below the via for its Metal2 end cap.
* **Short devices.** On the 0.4 and 0.45 um devices the source and drain
  risers came 0.19 um from the gate via's Metal2 (M2.b), and the 0.5 um wide
  devices had too little Metal1 (M1.d). These devices keep the generator's
  gate via, and their source and drain go down to a channel below the row on
  Metal1 pads.
* **Even finger count.** The generator labels no last drain when the finger
  count is even, so the 19.5 um PMOS drawn as two fingers lost one finger's
  drain and LVS found an extra device. It is drawn as three fingers.
* **Net names shared.** The pair sources were named sa1, sa2, sb1 and sb2,
  the names of the mirror's bit sources, so LVS saw the pairs shorted to the
  tail groups. They are xa1, xa2, xb1 and xb2 in the script.
* **PMOS rows taller than 20 um.** The source row reached 27 um above its
  NWell tap (LU.a). Every PMOS row has a second tap above its channel.
* **Flatness on the extraction.** The first extraction read 0.97 dB at
  ss_hot, against 0.40 dB on the schematic without wire loads (both from
  `signoff sim signoff/begonia.toml flat --corner ss_hot`, the second with
  --schematic). Runs with
  groups of the extracted capacitors removed showed the tail nodes as the
  cause: about 390 fF each (the schematic had estimated 35 fF), half of it
  between the tail tracks and their neighbours. The terminals added 16 fF
  between a and b. The tail nodes and the terminals now keep an empty track
  or spine beside them, a and b sit at the two ends of every channel, the
  tracks and spines are 0.2 um wide, and the pair rows sit right above the
  tail array. The tail nodes came down to about 220 fF and flatness to
  0.77 dB on the extracted core, as the CI run in the README reads.
* **Inner names lost.** The extraction names the nets inside the leaves as
  xmirror_vc, which the testbenches' probes (xcore.xmirror.vc) do not reach,
  and it left the two tail nodes unnamed, as they are symmetric. vc and vcas
  are now pins of their leaves, and taila, tailb, pref, vc and vcas are
  labelled in the layout.

Testbenches
-----------

* **Loop break loaded the output.** A 1 GH break inductor has 630 MOhm at
  0.1 Hz, which loaded the amplifier's output and put +21 degrees on the loop
  at the lowest frequency, so no margin was printed. The inductor is now
  1e15 H.
* **meas on a vector made by let.** In the start-up bench, a meas with
  cross=last on an error vector computed in the control block returned
  garbage after its first use. The settling time is now the time of the
  last sample outside the band, taken with vector operations.
* **No operating point at code 0.** With the resistor open, node zero has no
  DC path and the operating point fell back to a transient one with comp at
  the rail. The amplifier bench gives every node 1 TOhm to ground.
* **CI time with the extracted core.** Each ratio run took about 15 s on the
  extraction (4 s on the schematic), as its operating point and each point
  of its DC sweep needed gmin stepping, and the 810 ratio runs alone took
  13 minutes. KLU cuts each solve by about 40 %, and R is now read from one
  AC point at 1 Hz instead of two DC points. The AC analysis still solves its
  own operating point, so the gain was smaller than hoped: the whole of
  `bash .ci/run` took 26 minutes, 12 of them in the ratio runs. R from the
  AC point reads 0.04 % below the old plus and minus 10 mV sweep at code 1,
  and the table of tt values was made again the same way.

* **Start-up lost at ff_cold, -40 C.** On the extracted core (`signoff sim`
  of the start-up bench at ff_cold, code 1) the start-up transient stopped
  11.6 us in with a time step too small at node ref. The amplifier was
  leaving slew there: comp came down onto ref, and its left
  folding node fell 1.5 V from the tail in 0.2 us, because the tail carries
  3.5 ibias against 2.5 ibias in each folding sink and the node sits at the
  tail while the pair is fully steered. ngspice names the first free node of
  the netlist that fails to converge, and with another node placed ahead of
  ref it named that one, so the whole solve was lost, not ref. The run
  passed with steps of 20 ns at most, which the bench now takes, and its
  length went from 300 to 60 us, twice the latest settling the row allows,
  and later to 40 us, 10 us beyond it, to keep CI within its CPU time.

* **Code sweep lost code 11 and misread code 1.** Every ac in the code sweep
  solves its own operating point from scratch, so the order of the codes
  does not help. At tt on the extracted core the direct solve failed at
  codes 1, 4, 7, 11 and 14, and ngspice's transient fallback of 10 us in
  100 ns steps aborted at code 11 and stopped short of the running state
  elsewhere: code 1 read 182.7 kOhm against the 158.5 kOhm of the
  compensator bench. The fallback now runs 60 us in steps of 20 ns at most,
  and every code converges, code 1 at 158.4 kOhm. A nodeset on rb, comp,
  zero and zref was tried first and only moved the failures to codes 9, 10
  and 12. The figures are from `signoff sim` of the sweep bench at tt.

* **zero_ref bench latched at vdd.** With the steered core, the zero_ref
  bench's operating point failed at ss_hot and ss_hot_fastpassive, and the
  fallback transient solve, with sense held at 0 V by the 1 F capacitor of
  the loop break, latched zref at vdd. A nodeset on zref mended one run of
  three. The loop is now opened by a voltage source in series with sense,
  which drives only a gate, so the loop stays closed at DC and every
  operating point converges.
* **Amplifier bench in a fallback state.** On the steered, extracted core
  the amplifier bench's operating point failed at several corners, and the
  transient fallback, with fb held by the 1 F capacitor of the loop break,
  left comp at the rail and no margin was printed. The loop is now opened
  by voltage injection between comp and fb, which drives only the input
  gate, so the fallback lands in the running state (every run at tt and
  ss_cold, codes 1 and 15, gives its figures). comp now also carries the
  input gate's capacitance, as it does in the follower, which reads the
  margin at tt, code 1, as 88.6 deg against 84.8 deg with the old break.
* **CI time, the operating point solved twice.** The ratio bench solved
  an operating point for its guard and the AC analysis then solved its own,
  each through gmin stepping (2.9 s apiece at tt), and the THD bench solved
  three (operating point, DC sweep, transient). R is now read from a DC
  sweep of 1 mV either side of zref, whose first point also serves the
  guard and whose second point continues from the first in a fraction of a
  second. It reads within 0.003 % of the 1 Hz AC value at tt. The THD
  transient runs 2 us of settling and one period instead of two, which gives
  the same THD to five digits at the two worst cases (0.39177 % at tt,
  2.6813 % at 120 mV on ff_cold_slowpassive). A ratio run now takes about
  4 s and a THD run about 9 s, against 10 and 17 s.

* **Code-step bench out of regulation.** At tt with the low code at 7, the
  code-step bench's operating point failed on the extracted core, and the
  transient fallback left vout at 2.37 V, so no figure was printed. Nodesets
  on out, fb and dump did not help. The failures come from KLU, which
  reported singular pivots on resistor and source nodes during gmin
  stepping: six of the fifteen codes failed at tt, and 1 TOhm on every node
  only moved the failure from code 7 to code 1. Sparse solved codes 1 and 7
  at all six corners, but its operating point took 13 to 138 s against
  about 12 s on KLU. Node dump is not the cause: at tt MDC holds it about
  0.6 V below vc at every converged code below 15. The bench now stops its
  transient at 0.1 us, checks fb against ref and the inductor current
  against the load, and solves again on Sparse only when the check fails.
  The maximum step went from 20 to 40 ns, which moved the worst figure of
  each row by under 0.1 % and any figure by at most 1.4 % (0.6 mV of comp),
  and a run that does not fall back now takes 20 to 34 s instead of about
  36 s.
* **CI time over its budget with the steered core.** The steered core made
  every operating point dearer: at tt, code 1, the extracted ratio run needed
  about 1900 Newton iterations through dynamic gmin stepping (5 s of its 7),
  the THD run solved two operating points, and the amplifier run solved one
  for its guard and another for the AC analysis. `bash .ci/run` on a clean
  clone of e20a18d took 320 CPU-minutes. Solving part of the circuit alone
  showed where the iterations go: the bias alone needs about 390, the bias
  with the core and an ideal zref about 370, and adding zero_ref's loop or the amplifier's follower loop each
  adds several hundred. The amplifier only loads ibias in the ratio, offset
  and THD benches, so a copy of its input branch (its rppd and two diode
  units) now loads ibias there, which gives the same R to six digits. The THD
  bench takes its guard and Rb from the first point of its one transient and
  checks the fundamental against R/Rb of the tt table times that Rb. The
  amplifier bench reads Rb, iref and comp after the AC run from the vds of
  small off NMOS probes, as ngspice keeps device operating values after an AC
  analysis. Nodesets did not help: a nodeset on every named node converged in
  14 iterations at the corner and code it was taken from, but from tt values
  at ss_cold, or from code 15 values at code 1, KLU found the first
  iteration singular at a PSP internal node and stepped gmin from 1e-2 as
  before. The post scripts cost more than expected
  too: numpy's import and its idle BLAS threads took 0.9 s of CPU per run, so
  the ratio script no longer imports numpy and the others use one BLAS thread.
  With these and the start-up and code-step repairs, `bash .ci/run` on a
  clean clone of 65239f5 took 247 CPU-minutes, still over the 217 allowed. The compensator and zero_ref
  benches now read their DC levels from probes after the AC run too, the
  clamp and step benches take their guards from the first point of the
  transient, the longest flat stretches of the start-up, clamp, step and THD
  transients run at a larger maximum step (THD moved by 0.1 % of itself at
  most, the clamp's settling by 1 %), the start-up transient ends 10 us after
  the latest settling its row allows, and the DC iteration limit itl2 is 15
  instead of 50, which lets dynamic gmin stepping give up on a failing step
  sooner. That last change alone cut the ratio runs' CPU time by a quarter,
  with every R/Rb of 39 runs within 0.003 % of its value before. The CI
  run of 18b3580 took 181 CPU-minutes (25 minutes on eight cores).

* **Clamp and start-up lost to the transient fallback.** In the CI run of
  86e48bd, 5 of about 1300 runs fell back to ngspice's transient operating
  point, among them the clamp bench at tt, code 1, and the start-up bench at
  ff_cold, code 15, -40 C. KLU's gmin stepping stopped on a singular matrix
  at node mid of the clamp (between an rppd and an rhigh terminal, which the
  kit's r3_cmc model reaches only through its contact branches, so the node
  has no diagonal entry for gmin to load) or at a resistor's internal node,
  and the fallback, 10 us in 100 ns steps, left the clamp bench's bias
  unsettled, so its guard printed nothing. 1 POhm on every node moved the
  singular node into the amplifier's rppd and did not help. The fallback
  now runs 60 us in steps of 20 ns at most for every bench ([spice] init),
  and the clamp run then gives the figures of a converged run. The start-up
  bench's supply ramps from 0 V, so its fallback solves the circuit with the
  supply at 0 V whatever its length. It now checks the running state after
  its operating point and solves it again on Sparse when the check fails.
  Which runs fall back changes with every change of the netlist or its
  options: in the CI run of 65239f5 the two code-step runs from code 7 at
  tt, one amplifier run and one ratio run fell back, and neither the clamp
  nor the start-up run did.

* **Start-up bench dead on KLU and Sparse.** In the CI run of 04c50a6 the
  start-up run at tt, code 15, -40 C printed nothing: gmin and source stepping
  failed on KLU and again on Sparse, and each time the transient fallback
  solved the circuit with the supply at 0 V, the value of its waveform at
  t = 0. The bench now holds the supply's waveform at its dc value while it
  solves the operating point, so the fallback starts the bias from a supply
  step (rb at 0.153 V, zero within 0.05 mV of zref in that case), and reset
  restores the ramps for the transient. The two power-downs had also made
  this bench the dearest in CI (41 of 204 CPU-minutes), so its maximum step
  went from 20 to 40 ns, which moved no settling time at any corner by more
  than 0.04 us and cut its runs by about a third.

* **Levels bench in a wrong state.** At ss_cold, code 15, the levels bench
  read R 5.8 % high at the lower pin levels. Each case had its own DC
  analysis, so its own operating point, and those fell back to the transient
  solve, which left dump at 0.65 V against 0.98 V and R at 46.6 kOhm against
  the 44.06 kOhm of the vdd levels and of the ratio bench. The cases now lie
  on one DC sweep whose points continue from the one before: a swept source
  moves every high from vdd to 1.0 V and every low from 0 to 0.3 V together,
  and the first step (highs at vdd + 0.1 V) is thrown away, so a fallback
  state at the operating point is settled by the next step's Newton
  iterations. A second sweep for the lows, with an operating point of its
  own, failed outright at ss_cold, code 15. Pin levels made by B sources
  failed the first operating point at tt, code 15, where linear controlled
  sources converge; in a B source a brace expression such as {1 - bit0} is
  pasted in as text without parentheses, which first gave every pin the
  wrong level.

Code changes in a running buck
------------------------------

* **Gate switches on the mirror units.** The first cut switched each bit's
  NMOS units at their gates, between iref and vss. In the code-step bench
  (tt, extracted core) a step from 1 to 15 and back moved vout by 3.69 % and
  comp by 504 mV, and the start-up kick fired (2.06 V) as iref fell to
  0.13 V. Bits turning off cut the tails in tens of ns while the PMOS
  sources followed pref, several picofarads, in about 0.5 us, and bits
  turning on took their gate charge from iref. Every unit now stays on iref
  and its current is steered.
* **Sources cut at their cascodes.** Switching each source bit's cascode
  gate between vcas and vdd, with the sources cut while clear, threw comp by
  +268/-240 mV on a 1 to 15 step (unity follower, schematic). The gate
  charge of the cascodes turning on, near 1 pC, landed on vcas, which only a
  2.4 uA diode holds, and vcas jumped 0.6 V for 150 ns and starved every
  running cascode.
* **Steering cascodes on a follower.** Pairing each terminal cascode with a
  dump cascode did not help while both gates took their low level from
  vcas, since the leaving gate is pulled up from vdd and returns no charge
  to vcas. A weak-inversion follower for the low level brought the follower
  bench's step to 25 mV, but in the running buck comp still moved 123 to
  165 mV (tt, schematic): a gate that turns on still dumps about 0.5 pC into
  the follower's node, which rose from 2.22 to 2.73 V for about 100 ns, so
  the running sources sagged and zero dipped 155 mV. The cascodes now stay
  on vcas, and rail-driven switches below them steer each bit (21 to 39 mV
  on comp at tt on the schematic).
* **Dump as a current balance.** Feeding the clear bits' PMOS current to the
  clear bits' tail units keeps the supply current at the code-15 figure, but
  the node dump then rests on a balance of two large currents. With one
  extra unit sink and MDC alone, the extracted core had no DC operating
  point at ff_cold_slowpassive, and four unit rppd to vss did not cure it,
  nor did an NMOS diode on dump. A PMOS follower from dump to vss with its
  gate on vss (MDS), off at rest, sinks the surplus when the sources win,
  while MDC sources when the sinks win, and every run now converges.
* **Switch width on the terminals.** The first rail-driven source switches,
  4u/0.4u per finger, cut zref's phase margin at ss_hot_fastpassive, code
  15, from 60.4 to 50.5 deg on the schematic, as an on switch puts its own
  capacitance and the cascode drain behind it onto b. A sweep gave 26 deg at
  40u, 54.0 at 2u, 55.1 at 1u and 55.0 at 0.75u, so the switches are 1u per
  finger. The extracted core still read 49.0 deg, and zero_ref now has six
  tail units and a 0.17 pF Miller capacitor (58.1 deg, 367 Ohm at worst).
  A larger Miller capacitor alone raised the margin but took the output
  impedance at ff_cold_slowpassive past 400 Ohm (407 Ohm for 55 deg), and a
  larger zero resistor lowered the margin.
* **A layout reorder that lost the operating point.** Placing each
  terminal's cascodes and dump switches next to its terminal switches, to
  shorten the steered nodes, widened the core to 259 um, and the core bench
  at tt then reached its operating point only through the transient
  fallback. The change was reverted.
* **Layout net names.** Naming the per-bit source nodes xa1 and xb2 shorted
  them to the pair source nets of the same name, and LVS failed. They are
  xs* in the layout.
* **Terminal wiring.** Spreading 15 cascode fingers per terminal over two
  rows raised b's wire load from 67 to 142 fF, and zref's phase margin fell
  to 49.5 deg. Gathering b's cascodes at the end of the row next to the
  pairs, with b on the first track and spine, brought b back to 66 fF.
* **Offset samples.** The 30 fixed-seed samples are one draw of every
  device's mismatch, and any added device moves the draw. Over 80 other
  seeds the landed core and the steered core both give 1.9 to 2.0 mV sigma
  and \|mean\| + 3 sigma of 6.1 to 6.4 mV at code 15, while the fixed 30
  samples of one netlist read 8.3 mV. A 24 mV gap between the follower's
  level and vcas added 0.2 mV of systematic offset, which an exact-density
  replica removed.

Pin inputs
----------

* **Unequal edges with the input device on vss.** The first input stage put
  the input device's source on vss and pulled its drain up with the 59 nA
  load. Rising pins reached the output in 1 to 10 ns but falling ones took
  115 to 350 ns, because the node falls through the input device and rises
  only on the load, so a step from 7 to 8 would have passed through code 15
  for about 0.2 us. An NMOS sink of twice the load under the input device
  makes both edges slew at the load current.
* **Slow edges from a high at vdd.** With the sink in place and a 1u/4u input
  device, a pin rising from 0.3 V to vdd took 405 ns against 223 ns at tt,
  because the source node follows the gate up to about vdd less VGS and the
  19 fF gate adds to what the sink must discharge. A 0.5u/2u device has the
  same W/L at a quarter of the area and gives 185 to 230 ns for every level.

Clamp on zero
-------------

* **Upper knee without room at 2.7 V.** The upper replica first had its
  source at zref plus the offset, fed by two PMOS units from vdd. At
  ss_hot_fastpassive (zref 2.19 V) that node sat within 60 mV of vdd, the
  units went into triode, the offset collapsed and the clamp drew 2.16 nA at
  zref + 60 mV. The replica's source now sits on zref, with the offset
  resistor in its gate line.
* **Knee pull-in oscillated.** To shorten recovery, a quarter of the clamp
  current, capped at one unit, was fed back to move the knee toward zref
  while the clamp conducted. The positive feedback gave the clamp a
  negative-resistance region, and zero swung back and forth by about 250 mV
  during the comp swing. It was removed.
* **Offset flat over temperature.** With rhigh for the offset the knee sat
  near 0.4 V at every corner, which left decades of margin cold and drew
  0.5 nA at zref + 60 mV at ss_hot_fastpassive. An rppd offset at the clamp
  current grows with temperature like the subthreshold slope.
* **Lower knee under mismatch.** With 3,500 squares of rppd below zref the
  nominal load at ff_cold_slowpassive was 0.039 nA, but 4 of 20 mismatch
  samples passed 0.1 nA (up to 0.15 nA), as the resistor carries the
  difference of three mirror units and the cold slope is about 50 mV per
  decade. A longer offset, part of it rhigh, gave 0.004 nA nominal and
  0.015 nA at worst.
* **Settling read at the end of the window.** The first clamp bench gave the
  time left in a half as the settling when zero never came back into the
  band (5.5 us at ff_cold_slowpassive, code 1, where the swing alone took
  24.5 us). The bench now prints no figure then and holds each level 45 us.
* **Settling at code 1 beyond 10 us.** After a swing zero returns through R,
  first at 2 I0 and then with R Cz (3.2 us at tt, about 3.9 us at ss_hot),
  so it must be held within about 0.25 V of zref to settle in 10 us. A
  subthreshold clamp needs about four decades between 0.1 nA at the edge of
  the window and the few microamps it carries in a swing, which puts its
  knee 0.4 to 0.45 V past zref when hot. The subthreshold clamp settles in
  10.2 to 16.4 us at code 1 (2.9 us or less at code 15).
* **Comparator clamp.** A small comparator per side, comparing zero with
  levels about 0.2 V either side of zref (one clamp unit through rhigh,
  whose negative temperature coefficient cancels the unit's rise), drove a
  20:1 mirror onto zero and held it within 15 to 50 mV of its knee, with
  0.027 nA or less of load inside the window and 11 to 12.5 fF on zero. It
  settled in 6.7 to 12.2 us at code 1 and still missed 10 us at ss_hot,
  ss_cold and ff_cold_slowpassive, because zero returns from the knee with
  an effective time constant near 4.3 us there. A knee of 0.16 V gave
  10.8 us, and 10 us would need about 0.14 V. Its knees of 0.17 to 0.24 V
  already lie inside the resistor's terminal window, so the subthreshold
  clamp, whose knees lie outside it, was kept. Its first version, with an
  rppd offset, moved its onset from 0.175 to 0.32 V over the corners, as the
  clamp unit times rppd rises 1.5 times from cold to hot. With 0.5 um mirror
  outputs it drew 0.106 nA at zref - 100 mV at ss_hot, as the half-unit
  pull-up sat in triode near the threshold. Two-unit tails put the supply
  current at 108.43 uA against the 108 uA budget.

Behavioural model
-----------------

* **Warnings read as failures.** The first model bench refused any log line
  with "singular matrix", which ngspice prints on the way into gmin stepping
  each time the temperature changes, although the solve then succeeds. The
  bench now fails on errors, aborted runs and missing or garbled output
  files only.
* **Bench too slow.** Each change of code or temperature made ngspice solve a
  fresh operating point of the extracted core (about 3 s), and the first
  bench took 2.5 minutes per corner. Stepping the code as a DC source through
  behavioural bit drivers was no faster, at 2.7 s per code. A temperature step
  inside a DC sweep continues from the last solution in about 0.4 s, so the
  bench now makes one sweep per code with the temperature nested, and takes
  70 s per corner.
* **Current limit out of reach.** The large-signal sweep of +-0.3 V did not
  reach the limit at ss_hot. Past about 0.4 V above zref at 2.7 V a device at
  the window's edge conducts and the current rises again
  (ss_hot_fastpassive), so the sweep is now +-0.45 V and the fit stops where
  the conductance starts to rise.
* **tanh overstated 2 I0.** A tanh limit, the weak-inversion shape, put Ilim
  5 to 11 % above the plateau of the moderately inverted pairs. The model now
  limits as u/(1 + \|u\|^n)^(1/n) with a fitted n (4 to 6), and Ilim lands
  within 1 % of the plateau.
* **Output range at the wrong end.** The amplifier's range was first taken
  where its current fell to half of its largest value, but the sourcing
  current is largest with the output near ground, so the top of the range
  read 0.2 V. The reference is now the current at vdd/2.
* **Kit variable from the caller.** The bench's ngspice runs read the kit's
  .spiceinit, which loads its OSDI models through PDK, and a PDK left over
  from another setup in the calling shell made them fail. The bench sets
  PDK=ihp-sg13g2 for its own runs.
* **Settling start overridden.** The first zero-settling record put node zero
  at its start with .ic while comp was held by a source, and at t = 0 the
  source kicked zero through Cz by the comp level. The start is now set as
  the initial voltage of Cz.
