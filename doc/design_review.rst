Design review
=============

The plan was read against the specification before any circuit was drawn, by
readers who had no part in it. They worked concrete cases through the plan by
reading and arithmetic, and reported only faults that they could show. A
second reading of the plan added cases 9 to 11. Each fault is listed with its
failing case, the fix taken in the plan or the circuit, and the row or run
that covers it.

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
       2 I0/gm at code 15 under 0.8 V at tt. The crossing is run before the
       corners count as closed.
     - crossings run, listed until it is a row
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
