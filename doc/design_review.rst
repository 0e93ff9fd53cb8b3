Design review
=============

The plan was read against the specification before any circuit was drawn, by
readers who had no part in it. They worked concrete cases through the plan by
reading and arithmetic, and reported only faults that they could show. A
second reading of the plan added cases 9 to 11. The first cut was then read as
a whole, with a few single runs on the schematic at ss_hot_fastpassive and
ss_cold (cases 12 to 16), and the revised plan that answered it was read once
more by reading and arithmetic (cases 17 to 21). Case 22 came from the first
extraction of the drawn core. Cases 23 to 45 come from a review of the
signed-off block, listed below in a table of their own. Each fault is listed with its
failing case, the fix taken in the plan or the circuit, and the row or run
that covers it. Rows are those of signoff/begonia.toml; a run named "make
window", "make crossings" or another make target is recorded in doc/records/
and is not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One diode per terminal with fixed tails and fixed I0 sources gives
       R = 2/gm, so R at code 1 would be about 320 kOhm at tt.
     - serious
     - Both devices on a terminal are diode-connected, one from each pair,
       and each terminal has a PMOS source of 2 I0, so R = 1/gm.
     - row function_typical
   * - 2
     - A unit current of 0.47 uA put the pairs in moderate inversion: R1/R15
       near 5, THD of 1.8 to 2.2 % at code 1 on the cold corners, and a
       square-law model 15 % off at mid codes.
     - serious
     - The pair overdrive is chosen from the code-1 THD limit on the cold
       corners and the code-15 headroom on the hot ones (case 9), rppd source
       degeneration sets the span, and the model takes a fitted code law.
     - rows function, linearity, model
   * - 3
     - 6 I0 in the resistor made 130 uA at code 15.
     - serious
     - The code mirror sinks both tails directly and the error amplifier is
       held to 30 uA. With the lower unit current of case 9 the resistor
       draws 5 I0 with a full-scale PMOS reference (case 10).
     - row power
   * - 4
     - Node zero has no DC path, so comp carries the resistor's common-mode
       conductance. With plain devices the loaded DC gain was 53 to 54 dB.
     - serious
     - Tails and PMOS sources are cascoded, for a common-mode conductance
       under 30 nS, and the terminal common mode is 2.0 V.
     - row gain at codes 0, 1 and 15
   * - 5
     - The offset budget counted only the pairs' threshold term. The mirror
       term (2 I0/gm)(eP - eT) adds 2 to 3 mV sigma at code 15.
     - serious
     - Mirror errors budgeted at 0.15 % with long tail units and large PMOS
       sources, and a target of 6.5 mV because a 30-sample 3 sigma spreads
       by 13 %.
     - row offset at codes 1, 8 and 15
   * - 6
     - A dead circuit prints passing numbers: a bias that never starts
       settles against its own last sample in 0 us, a resistor with I0 = 0
       shows a THD near 0 %, and a dead bias passes the power row.
     - serious
     - Every bench prints only with the bias voltage on Rb in its running
       window. The start-up bench judges settling against an operating point
       forced into the running state. thd.py refuses a fundamental current
       that is not within 20 % of V1/R or not in phase.
     - the start-up fault, tests of meas/thd.py with a dead and a reversed
       resistor
   * - 7
     - The constant-gm bias makes 2 I0/gm fall as 1/(k' Rb), so the THD
       corner is cold, not ff_cold alone.
     - moderate
     - Linearity budget stated for both cold corners.
     - row linearity on ss_cold and ff_cold
   * - 8
     - After power-up node zero charges through R at I0, which the start-up
       row does not see.
     - moderate
     - The start-up bench prints the settling of node zero as a figure
       without a row, and the datasheet states it.
     - startup bench, figure zero_settle_us
   * - 9
     - At code 15 the pair overdrive 2 I0/gm was 1.1 V at tt. Under the
       constant-gm bias it grows as 1/(k' Rb), to near 1.95 V with slow
       transistors, 125 C, 2.7 V and fast rppd, so VGS near 2.5 V leaves no
       room for the tails under terminals at 2.0 V.
     - serious
     - Unit current lowered to Iref/10 (near 0.49 uA at tt), which brings
       2 I0/gm at code 15 under 0.8 V at tt. It was later raised to iref/3
       for THD (case 20), so zref now tracks the pair (case 12), and the
       crossing is a corner of the configuration (ss_hot_fastpassive).
     - corner ss_hot_fastpassive with rows tail_headroom and
       source_headroom; make window
   * - 10
     - The PMOS sources were mirrored from a quarter-scale reference, a gain
       of 8, whose own mismatch alone reached 12 mV at 3 sigma.
     - serious
     - pref carries the full I0 from a full-size array and each source is two
       reference-size PMOS units, so the reference matches the sources.
     - row offset
   * - 11
     - The ratio row compared R/Rb with a committed table and nothing else
       checked the table, so a stale table could pass a deviation of 11 %.
     - serious
     - One table value per code, from tt at 3.3 V and 27 C on the same
       netlist view, and a project row that fails when the tt point moves
       more than 0.2 % from it.
     - row ratio_table
   * - 12
     - The resistor sat on the comp side, so its common mode was comp. At
       ss_hot_fastpassive, 2.7 V and code 15 the loaded DC gain was 69 dB at
       comp 2.0 V, 46 dB at 1.85 V and 43 dB at 2.3 V, and R15 moved by
       8.7 % at 1.4 V. Every bench ran at 2.0 V.
     - serious
     - Cz moves to the comp side and the resistor runs from zero to zref.
       zero_ref holds zref at a replica of the pair's VGS at the code-15
       current density, so the resistor's common mode no longer follows comp.
     - rows tail_headroom, source_headroom, gain_comp_low, gain_comp_high;
       make window
   * - 13
     - The NMOS-input amplifier could not take a 0.6 V buck reference. As a
       follower at ss_cold and 2.7 V its gain was 43.5 dB at ref 0.6 V, and at
       code 0 it fell to 43 dB at comp 2.4 V.
     - serious
     - PMOS input pair, ref from 0.6 to 1.2 V, comp from 0.5 V to
       vdd - 0.5 V.
     - rows gain_ref_low, gain_ref_high, phase_margin_ref_low,
       phase_margin_ref_high, gain_comp_low, gain_comp_high
   * - 14
     - Offset 9.31 mV at tt, code 15, and THD 1.006 % at ss_cold, code 1 and
       1.18 % with fast transistors, slow rppd, -40 C and 3.6 V. The PMOS
       reference array ran at half the tails' current per unit.
     - serious
     - Reference at the tails' current per unit, mirror error halved by
       structure (case 20), THD budget 0.8 % and the crossing as a corner.
     - rows offset and linearity, corner ff_cold_slowpassive
   * - 15
     - The start-up bench and every guard looked at v(rb) alone. At ss_cold,
       code 1, pref settled 15.2 us and taila 78.5 us after the ramp, and a
       core that never started still passed start-up, power, gain and phase
       margin.
     - serious
     - The start-up figure is the latest settling of Rb, the core's
       reference and cascode gates, pref, vcas and zref. Every guard also
       checks the core's reference and pref.
     - row startup; the start-up fault
   * - 16
     - The resistor carries at most 2 I0 (0.94 uA at code 1), so node zero
       settles tens of microseconds after power-up, and a fast comp step
       drives the resistor past its linear range.
     - moderate
     - The settling of zero is printed beside the start-up figure and the
       datasheet states the limit. The model carries the current limit.
     - startup bench, figure zero_settle_us; step bench; the model's
       current limit, the record of make zero-settling and the datasheet's
       large-signal table
   * - 17
     - After the reorder the function bench had no way to read the
       resistor's current: zref is internal, most of comp's current is the
       amplifier's, and .probe misses nested instances.
     - serious
     - R is read at 20 kHz from v(zero) - v(zref) and the current through
       the kit's 55 mOhm series resistor inside each cap_cmim of Cz. The same
       bench reads a kit rppd put in place of the core.
     - rows function_typical, function and known_answer
   * - 18
     - A follower puts comp at ref, so no follower sweep reaches
       comp = vdd - 0.5 V, and a PMOS pair's input ceiling at 2.7 V rules
       out the common 2.0 V that every bench used for ref.
     - serious
     - A DC level shift in the loop break sets comp = ref + shift. Every
       bench keeps ref (0.8 V) apart from the resistor's terminals, which
       sit at zref.
     - rows gain_comp_low and gain_comp_high
   * - 19
     - zero_ref must source or sink the resistor's limit current 2 I0, up
       to 18 uA with fast rppd, at power-up and on comp steps larger than
       2 I0 R15. A 10 uA class-A buffer would clip and zref would leave the
       window.
     - serious
     - Class-AB output stage.
     - rows zref_step, zref_impedance and zref_phase_margin
   * - 20
     - At fixed R1, THD falls as 1/I_u^2 and the mirror offset grows as
       I_u, so no unit current meets both budgets. Width alone would need
       about 80,000 um2 of NMOS mirror.
     - serious
     - The source-to-tail current error is lowered by structure. The
       attempts are listed in doc/failures.rst.
     - rows offset and linearity
   * - 21
     - Above the zero the amplifier's current flows through R, which limits
       once gm times the error at fb passes 2 I0 (12.5 mV at code 1). At
       codes 8 and up, 2 I0 exceeds the amplifier's own tail current.
     - moderate
     - 2 I0(code)/gm is stated per code in the datasheet and the model
       carries the limit. An output-current limit tied to I0 is a later
       mode.
     - the datasheet's large-signal table (make zero-settling) and the
       record of make load-step, where the resistor reaches its limit
   * - 22
     - The plan left about 0.5 dB of the flatness row on the schematic, with
       wire loads estimated at 20 fF on each terminal and 35 fF on each tail
       node. The first extraction of the drawn core put about 390 fF on each
       tail node, which the common-mode half of the signal charges, and read
       0.97 dB at ss_hot.
     - serious
     - The tail nodes and the terminals keep empty tracks and spines beside
       them, all tracks are at the least width, and the pairs sit right above
       the tail array (Design failures, Layout).
     - row flatness, on the extracted core

Review of the signed-off block
------------------------------

With every row of the specification met, the block was read three ways: in a
running buck (an averaged current-mode buck around the compensator on
transistors, with the code pins switched while it regulates, supply steps
and full comp swings), as a layout reviewer reads the drawn core, and as a
user of the model checks it against transistor runs at points its fit never
used. Cases 23 to 43 are those findings in the order the review gave them,
together with the revised plan's own second reading (cases 38 to 42) and the
code pins driven from a low-voltage logic supply (case 43). A case marked
"open" belongs to later work on the block and stands in signoff/pending as a
part not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A code change while a buck regulates threw comp by half a volt and
       vout by 3.7 % (15 to 1 and back at tt). Bits turning off cut the
       tails in tens of ns while the PMOS sources followed the
       multi-picofarad pref node in about 0.5 us, so up to 18 uA landed on
       zero. Bits turning on shared their gates' charge with iref, which
       fell to 0.12 V and fired the start-up kick.
     - serious
     - Every mirror gate stays on iref. Each bit's tail units and PMOS
       source fingers are steered on one edge by rail-driven switches,
       between the resistor and a node where the clear bits' sources feed
       the clear bits' tails, so pref and vcas are fixed and no bias node
       takes gate charge (Design failures, Code changes in a running buck).
     - rows code_step_vout, code_step_comp and code_step_kick at every
       corner
   * - 24
     - Headroom was judged as node voltages. At ss_hot_fastpassive, code
       15, the source cascodes sat in triode at rest while source_headroom
       passed, and zref's rhigh floor did not track the rppd core.
     - serious
     - open: saturation-margin rows and a floor that tracks rppd
     - signoff/pending
   * - 25
     - The drawn core's PMOS source row took vdd from one 0.2 um track fed
       from one end, which added 2.6 mV of systematic offset (9.23 mV in
       all with mismatch, on a resistance extraction).
     - serious
     - open: matched rows fed from their centre on wide straps, and a row
       of the systematic offset on a resistance extraction
     - signoff/pending
   * - 26
     - A full comp swing at code 1, with the resistor limited at 2 I0,
       coupled through Cz and drove zero to -0.87 V, forward-biasing
       terminal a's junctions, and recovery took 40 to 50 us.
     - serious
     - A clamp on zero that conducts only outside the resistor's window,
       its knees derived from zref.
     - rows zero_floor, zero_ceiling, clamp_load_low and clamp_load_high
       at every corner; row zero_settling, open at code 1 (signoff/pending)
   * - 27
     - ``make`` on a fresh clone failed, because the core's layout was not
       built before the sweep.
     - serious
     - ``make`` builds the layout first, and the code sweep it runs gives
       its transient fallback 60 us in steps of 20 ns, so every code
       converges on the extracted core (Design failures, Testbenches).
     - ``make`` and ``make test`` on a fresh clone before each landing
   * - 28
     - The ratio, THD and window benches averaged the currents of both
       terminals, which reads R up to 1.9 % low.
     - moderate
     - open: read the current into terminal a with b on zref
     - signoff/pending
   * - 29
     - At code 0 the loop has no zero, and a running buck oscillates from
       rail to rail. A code change that passed through 0 for 2 us moved
       vout by -5.2 and +8.4 %.
     - moderate
     - The datasheet states code 0 as off, for a stopped converter only,
       and that a change between two running codes never passes through 0.
       The code-step bench steps every pin on one edge.
     - the datasheet; rows code_step_vout and code_step_comp
   * - 30
     - The zero_ref bench could pass a wrong figure from a transient
       operating point (sense at 0 V, zref at vdd).
     - moderate
     - The loop is opened by voltage injection in series with sense, so it
       stays closed at DC and no solve falls back into the latched state.
       open: guards on zref's target and on the log
     - rows zref_phase_margin and zref_impedance; signoff/pending
   * - 31
     - The zref_step row never took the resistor to its limit: the peak
       current was 27 to 29 % of 2 I0.
     - moderate
     - open: a step that reaches 2 I0 at code 15
     - signoff/pending
   * - 32
     - A 3.6 to 2.7 V supply step in 1 us moved zref by up to 93 mV and vout
       by up to 0.9 %.
     - moderate
     - open: a supply-step row in the running buck and better rejection in
       zref
     - signoff/pending
   * - 33
     - The behavioural amplifier has one output resistance, so its DC gain
       does not fall toward the ends of the comp range, and its unity-gain
       frequency is 13 to 14 % high.
     - serious for system users
     - open: output resistance as a function of the output voltage and a
       fitted output capacitance
     - signoff/pending
   * - 34
     - The model's THD term is fitted at code 1 and reused at every code,
       and its 2 I0 limit is 6.1 % high at code 15.
     - moderate
     - open: THD per code group, sink and source limits fitted at codes 1
       and 15
     - signoff/pending
   * - 35
     - The buck loop's modulator gain is 1/Vramp, without the sensed slope
       and the sampling of peak current mode.
     - moderate
     - open: a peak-current-mode modulator with both slopes and the
       sampling gain
     - signoff/pending
   * - 36
     - The drawn core is 249 x 921 um with 17.8 % device fill and its
       terminals 40 um inside the cell, and 40 fF of route on a takes
       flatness from 0.77 to 0.89 dB.
     - serious for integration
     - open: a folded floorplan with pins on the boundary, flatness on the
       assembled block
     - signoff/pending
   * - 37
     - The datasheet stated power and offset at tt only, while the supply
       current reaches 171 uA and the offset 11.3 mV at
       ss_hot_fastpassive, code 15, and it gave no amplifier offset.
     - moderate
     - open: every figure over every corner with its run
     - signoff/pending
   * - 38
     - High range with quarter-width pairs doubles the pair's offset term
       and reaches about 9.3 mV.
     - serious
     - open: a quarter of the W/L at the same gate area
     - signoff/pending
   * - 39
     - The capacitance added on zero by the route, Cz's plate, the idle
       high-range resistor, the clamp and the trim switches would take
       flatness at code 1 to 1.14 to 1.33 dB.
     - serious
     - The clamp is held to its share of the 60 fF that the plan leaves on
       zero. open: the series switch of the high range and the trim
     - the clamp's capacitance in the datasheet; signoff/pending
   * - 40
     - High range at code 15 leaves the divider no room at
       ss_hot_fastpassive.
     - serious
     - open: high range at codes 1 to 8 only
     - signoff/pending
   * - 41
     - A step between the ranges in a running buck would sag zero by
       0.2 V, as an idle reference charges while the tails switch.
     - serious
     - open: both references biased, one edge, and the range crossing in
       the code-step bench
     - signoff/pending
   * - 42
     - The high range and a trimmed Cz bring the devices to about
       66,000 um2 in the core, more than the present floorplan holds.
     - serious
     - open: area rows of 200,000 um2 for the core and 240,000 um2 for the
       compensator
     - signoff/pending
   * - 43
     - Code pins driven from a 1.8 V logic supply left the bit inverters
       half on: 259 uA at code 15 (452 uA at ff_cold) against 104 uA. At a
       1.5 V high R read 9.9 MOhm at code 15, at 1.2 V 2.5 kOhm.
     - serious
     - An input stage per pin, an NMOS against a load limited by the bias,
       reads any high from 1.0 V to vdd and any low up to 0.3 V.
     - rows levels_r and levels_power at every corner
   * - 44
     - After 5 us at 0 V nbias held 0.5 V, and the bias settled 45.8 us
       after the ramp at ss_cold.
     - serious
     - Start-up pull-up gated by no bias node.
     - rows restart and restart_code15
   * - 45
     - The window record read R from the mean of both terminals' currents.
       From the current into zero, R at code 15 moved by more than 1 %
       100 mV below zref on ss_hot_fastpassive.
     - moderate
     - No wider window is stated.
     - signoff/pending (bench_repairs)
