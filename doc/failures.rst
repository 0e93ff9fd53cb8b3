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
  2.1 mV sigma and 8.0 mV for |mean| + 3 sigma at code 8. Units of 507 um2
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
* **Dead cascode bias.** A cascoded sink under the code mirror's cascode gate
  had a second solution with vc = 0, seen at ss_cold and code 15. The sink is
  now a single device.

Error amplifier
---------------

* **Gain at the top of the range.** At 2.7 V and 125 C the gain at an output of
  2.2 V was 62 dB. Wider folding sources (5/1 to 10/1 um) and PMOS cascodes
  (10/1 to 20/1 um), with the PMOS cascode bias resistor cut from 114 to
  94 kOhm, raised it to 65.6 dB.
* **gm too high.** A 24/1 um input pair gave 81 uS. A length of 1.2 um gives
  76 uS.

Testbenches
-----------

* **Loop break loaded the output.** A 1 GH break inductor has 630 MOhm at
  0.1 Hz, which loaded the amplifier's output and put +21 degrees on the loop
  at the lowest frequency, so no margin was printed. The inductor is now
  1e15 H.
* **No operating point at code 0.** With the resistor open, node zero has no
  DC path and the operating point fell back to a transient one with comp at
  the rail. The amplifier bench gives every node 1 TOhm to ground.
