Begonia-Zero datasheet
======================

Begonia-Zero is the type-II compensator of a current-mode buck controller,
on IHP SG13G2 with sg13_hv devices and one supply of 2.7 to 3.6 V. A
transconductance error amplifier compares the divided output fb with the
reference ref and drives comp. From comp, Cz (20 pF of cap_cmim) runs to the
node zero, and a floating resistor R runs from zero to zref, a level held by
its own buffer. The compensator's impedance at comp is then::

    Zc(s) = (1 + s R Cz) / (s Cz)

in parallel with the amplifier's output resistance and whatever capacitance
the controller puts on comp (the PWM comparator and a high-frequency pole
capacitor Cp, 2 pF in our benches). The zero sits at 1/(2 pi R Cz). Four
static code pins set R from about 160 kOhm at code 1 (zero at 50 kHz) to
41 kOhm at code 15 (194 kHz), so one controller can serve several inductor
and capacitor choices. Code 0 opens the resistor.

R comes from two NMOS differential pairs with rppd source degeneration
(R = Rs + 1/gm), biased by a current I0 from a constant-gm beta multiplier
on an rppd resistor Rb. gm then follows 1/Rb, and R/Rb holds within 8 % over
process, supply and temperature. The amplifier takes its tail from the same bias, so
the mid-band gain gm R of the compensator holds as well.

We use it in a buck as follows:

* ref is the controller's reference (0.6 to 1.2 V) and fb is the output
  divider's tap.
* comp feeds the PWM comparator. Its DC level sets the peak inductor current
  and may sit anywhere from 0.5 V to vdd - 0.5 V.
* The code is chosen with the output filter, so that the zero lies below the
  loop's crossover. An example is given under Buck loop.

Pins
----

The IP is the subcircuit compensator (spice/compensator.spice). Cz is
inside. Cp is the user's.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd
     - supply
     - 2.7 to 3.6 V
   * - vss
     - supply
     - ground, also the substrate
   * - ref
     - input
     - reference of the error amplifier, 0.6 to 1.2 V
   * - fb
     - input
     - feedback from the output divider
   * - comp
     - output
     - amplifier output and top of Cz, 0.5 V to vdd - 0.5 V
   * - code0 to code3
     - input
     - CMOS levels from a logic supply of 1.0 V to vdd, code0 is the least
       significant bit, see Pin levels

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
     - notes
   * - supply vdd
     - 2.7 to 3.6 V
     -
   * - temperature
     - -40 to 125 C
     -
   * - ref
     - 0.6 to 1.2 V
     - PMOS input pair, gain and phase margin rows at 0.6, 0.8 and 1.2 V
   * - comp
     - 0.5 V to vdd - 0.5 V
     - DC gain of 60 dB or more across this range
   * - zero against zref
     - see below
     - the resistor's terminal window
   * - code
     - 0 to 15
     - static, 0 opens the resistor

zref sits between 1.69 V (fast transistors, cold) and 2.19 V (slow
transistors, hot, fast rppd), and the resistor's terminals must stay within a
window around it. In normal operation no DC current flows through Cz, so zero
sits at zref and only the signal (at most 2 I0 R, see below) moves it. The
rows hold with the terminals at zref, where its buffer holds them. The record
Terminal window around zref reads R from the mean of both terminals' currents,
which hides current that leaves through the tails. Read from the current into
zero with zref held, R at code 15 already moves by more than 1 % 100 mV below
zref on ss_hot_fastpassive and 250 mV below zref at tt, so no wider terminal
window is stated. Past the window the resistor leaves its law but conducts no
more than its limit.

Code table
----------

R between the terminals at every code, small signal, from the model bench on
the extracted core (run M below). The typical column is at tt and 27 C. The
spread is the least and greatest value over the six corners, each at its own
temperature and supply. The zero is 1/(2 pi R Cz) with Cz at its nominal
20 pF.

.. list-table::
   :header-rows: 1

   * - code
     - R at tt, kOhm
     - least, kOhm
     - greatest, kOhm
     - zero at tt, kHz
   * - 1
     - 158.5
     - 141.3
     - 176.1
     - 50.2
   * - 2
     - 107.4
     - 96.1
     - 120.0
     - 74.1
   * - 3
     - 86.6
     - 77.2
     - 97.3
     - 91.9
   * - 4
     - 74.7
     - 66.4
     - 84.4
     - 106.5
   * - 5
     - 66.9
     - 59.3
     - 75.8
     - 118.9
   * - 6
     - 61.3
     - 54.2
     - 69.7
     - 129.9
   * - 7
     - 57.0
     - 50.3
     - 65.0
     - 139.6
   * - 8
     - 53.6
     - 47.2
     - 61.4
     - 148.5
   * - 9
     - 50.8
     - 44.6
     - 58.3
     - 156.6
   * - 10
     - 48.5
     - 42.5
     - 55.8
     - 164.0
   * - 11
     - 46.6
     - 40.7
     - 53.7
     - 170.9
   * - 12
     - 44.9
     - 39.2
     - 51.8
     - 177.4
   * - 13
     - 43.4
     - 37.9
     - 50.2
     - 183.4
   * - 14
     - 42.1
     - 36.7
     - 48.8
     - 189.1
   * - 15
     - 40.9
     - 35.6
     - 47.6
     - 194.4

The spread follows the kit's rppd corners, which R tracks by design. The
ratio row judges R/Rb, which takes Rb's spread out.

.. image:: r_code.png

Runs
----

Every figure below names one of these runs.

.. list-table::
   :header-rows: 1

   * - run
     - what was run
   * - CI
     - ``bash .ci/run`` on a clean clone of commit 6465335 with an empty
       HOME (2026-12-26, 27 minutes, 203 CPU-minutes), which ran
       ``signoff run`` on signoff/begonia.toml and signoff/core.toml.
       Verdicts SIGNOFF OPEN (only the settling of zero at code 1 is open)
       and SIGNOFF PASS.
   * - M
     - ``signoff sim signoff/begonia.toml model --corner
       tt,ss_hot,ss_cold,ff_cold,ss_hot_fastpassive,ff_cold_slowpassive -j 6``
       on this tree
   * - D
     - ``make datasheet`` on this tree, which runs the model, ratio, thd,
       flat, amplifier and startup benches with ``signoff sim`` and draws
       the plots
   * - records
     - the make targets named in Records, on this tree

Electrical characteristics
--------------------------

Every row of signoff/begonia.toml and signoff/core.toml. Source says what was
simulated: "extracted" is the drawn core from its Magic extraction with the
other blocks from their schematics, "model" is model/begonia.va as fitted by
the model bench. The worst figure is over every corner and condition that the
row names. The first thirteen rows are the specification's, the last two of
them stretch rows that gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 24 9 9

   * - row
     - limit
     - worst
     - where
     - source
     - run
   * - ratio: R/Rb within 8 % of its typical-corner value, untrimmed, extracted core
     - max 8 %
     - 4.72 %
     - ss_hot_fastpassive code=15 temp=125 vdd=3.3
     - extracted
     - CI
   * - offset: zero-current voltage across the resistor, mean and 3 sigma of 30 samples
     - min -8, max 8 mV
     - 5.79 mV
     - tt code=15, 3sigma of 30 samples
     - extracted
     - CI
   * - linearity: THD of the current for 60 mV peak at 100 kHz across the resistor
     - max 1 %
     - 0.637 %
     - ff_cold_slowpassive amp_mv=60 code=1
     - extracted
     - CI
   * - flatness: \|Z\| within 1 dB of its DC value up to 1 MHz, code 1, extracted core
     - max 1 dB
     - 0.588 dB
     - ss_hot code=1
     - extracted
     - CI
   * - gain: error amplifier DC gain, loaded with the network and 2 pF
     - min 60 dB
     - 81 dB
     - ff_cold code=0
     - extracted
     - CI
   * - phase_margin: unity-gain follower loaded with the network and 2 pF
     - min 55 deg
     - 81 deg
     - ff_cold code=0
     - extracted
     - CI
   * - startup: bias within 1 % after a 10 us ramp from 0 to 2.7 V, time after the ramp
     - max 20 us
     - 6.12 us
     - ss_hot temp=-40 vdd=2.7
     - extracted
     - CI
   * - power: supply current at code 15
     - max 120 uA
     - 106 uA
     - tt code=15
     - extracted
     - CI
   * - function_typical: R at code 1 in the whole compensator
     - min 152, max 168 kOhm
     - 158 kOhm
     - tt
     - extracted
     - CI
   * - function: R at code 1 over R at code 15 in the whole compensator
     - min 3.5, max 4.3
     - 3.67
     - ss_hot_fastpassive
     - extracted
     - CI
   * - model: behavioural model R against the transistors, every code
     - max 3 %
     - 0.27 %
     - ff_cold_slowpassive
     - model and extracted
     - CI, M
   * - linearity_120mv (stretch): THD of the current for 120 mV peak at 100 kHz
     - max 1 %
     - 2.66 % (missed)
     - ff_cold_slowpassive amp_mv=120 code=1
     - extracted
     - CI
   * - buck_loop (stretch): phase margin of an averaged buck loop closed by the model
     - min 45 deg
     - 50.7 deg
     - ss_hot_fastpassive
     - model
     - CI, M
   * - ratio_table: R/Rb at tt, 27 C and 3.3 V against the committed table of tt values, so that a stale table fails
     - max 0.2 %
     - 0.0029 %
     - tt code=1 temp=27 vdd=3.3
     - extracted
     - CI
   * - tail_headroom: lower tail node of the resistor at code 15 with the terminals at zref, the room left to the code mirror
     - min 0.3 V
     - 0.395 V
     - ff_cold
     - extracted
     - CI
   * - source_headroom: vdd less the higher terminal at code 15, the room left to the PMOS sources
     - min 0.3 V
     - 0.504 V
     - ss_hot_fastpassive
     - extracted
     - CI
   * - known_answer: the function bench reading a kit rppd in place of the core, against that rppd's own resistance
     - max 0.5 %
     - 0.00021 %
     - ff_cold
     - extracted
     - CI
   * - gain_ref_low: amplifier DC gain as a follower at ref 0.6 V
     - min 60 dB
     - 78.7 dB
     - ff_cold code=0 ref=0.6
     - extracted
     - CI
   * - phase_margin_ref_low: follower phase margin at ref 0.6 V
     - min 55 deg
     - 80.9 deg
     - ff_cold code=0 ref=0.6
     - extracted
     - CI
   * - gain_ref_high: amplifier DC gain as a follower at ref 1.2 V
     - min 60 dB
     - 82.9 dB
     - ss_hot code=0 ref=1.2
     - extracted
     - CI
   * - phase_margin_ref_high: follower phase margin at ref 1.2 V
     - min 55 deg
     - 81.1 deg
     - ff_cold code=0 ref=1.2
     - extracted
     - CI
   * - gain_comp_low: amplifier DC gain with comp at 0.5 V, set by a level shift in the loop break
     - min 60 dB
     - 75.3 dB
     - ss_hot_fastpassive code=0 shift=-0.3
     - extracted
     - CI
   * - gain_comp_high: amplifier DC gain with comp at vdd - 0.5 V, set by a level shift in the loop break
     - min 60 dB
     - 67 dB
     - ff_cold code=0 top=0.5
     - extracted
     - CI
   * - zref_impedance: closed-loop output impedance of zero_ref at 1 MHz, with the core on it
     - max 400 Ohm
     - 367 Ohm
     - ss_hot code=1
     - extracted
     - CI
   * - zref_phase_margin: zero_ref loop opened between zref and sense, with the core on it
     - min 55 deg
     - 58.1 deg
     - ss_hot_fastpassive code=15
     - extracted
     - CI
   * - zref_step: largest move of zref during a 1 V step of comp, up and back down, at code 15; half of the 50 mV that the terminal window leaves above zref at ss_hot_fastpassive
     - max 25 mV
     - 2.81 mV
     - ss_hot
     - extracted
     - CI
   * - offset_budget: zero-current voltage across the resistor against the plan's budget, mean and 3 sigma of 30 samples
     - min -6.5, max 6.5 mV
     - 5.79 mV
     - tt code=15, 3sigma of 30 samples
     - extracted
     - CI
   * - linearity_budget: THD for 60 mV peak at 100 kHz against the plan's budget
     - max 0.8 %
     - 0.637 %
     - ff_cold_slowpassive amp_mv=60 code=1
     - extracted
     - CI
   * - startup_budget: latest settling of every bias node after the ramp against the plan's budget, at code 1
     - max 8 us
     - 6.12 us
     - ss_hot temp=-40 vdd=2.7
     - extracted
     - CI
   * - startup_budget_code15: latest settling of every bias node after the ramp against the plan's budget, at code 15, where all 95 mirror gates hang on the reference
     - max 8 us
     - 6.5 us
     - ss_hot code=15 temp=125 vdd=2.7
     - extracted
     - CI
   * - restart: bias within 1 % after the supply falls to 0 V in 1 us, stays there for 5 us and then for 50 us, and ramps back to 2.7 V in 10 us, later time after the ramp, code 1
     - max 20 us
     - 7.63 us
     - ss_hot temp=125 vdd=2.7
     - extracted
     - CI
   * - restart_code15: bias within 1 % after the supply falls to 0 V in 1 us, stays there for 5 us and then for 50 us, and ramps back to 2.7 V in 10 us, later time after the ramp, code 15
     - max 20 us
     - 8.14 us
     - ss_hot code=15 temp=125 vdd=2.7
     - extracted
     - CI
   * - power_budget: supply current at code 15 against the plan's budget
     - max 108 uA
     - 106 uA
     - tt code=15
     - extracted
     - CI
   * - open_code0: current through the resistor at code 0 with 60 mV across it
     - max 1 nA
     - 0.00216 nA
     - ss_hot_fastpassive
     - extracted
     - CI
   * - levels_r: R with the code pins driven at highs of 1.2 V and 1.0 V while the lows rise to between 0.26 and 0.3 V, worst deviation from R at vdd levels
     - min -0.1, max 0.1 %
     - -0.0013 %
     - ss_hot code=15
     - extracted
     - CI
   * - levels_power: supply current at code 15 with the code pins at the same levels, worst deviation from the current at vdd levels
     - min -2, max 2 uA
     - 0 uA
     - tt code=15
     - extracted
     - CI
   * - code_step_vout: largest move of the buck's output beyond its settled value when the code steps from low to high and back while it regulates
     - max 0.5 %
     - 0.237 %
     - ff_cold_slowpassive high=15 low=1
     - extracted
     - CI
   * - code_step_comp: largest move of comp beyond its settled value when the code steps from low to high and back while the buck regulates
     - max 100 mV
     - 76.2 mV
     - ss_hot_fastpassive high=15 low=1
     - extracted
     - CI
   * - code_step_kick: highest level of the code mirror's start-up kick node during the code steps; it rests near 0 V, and the kick device conducts only above iref plus a threshold
     - max 0.5 V
     - 0.0114 V
     - ff_cold_slowpassive high=8 low=7
     - extracted
     - CI
   * - zero_floor: lowest zero while comp swings from the top of its range to the bottom and back as fast as the amplifier slews
     - min -0.2 V
     - 1.29 V
     - ff_cold code=1
     - extracted
     - CI
   * - zero_ceiling: vdd + 0.2 V less the highest zero during the same swings
     - min 0 V
     - 0.193 V
     - ss_hot_fastpassive code=1
     - extracted
     - CI
   * - zero_settling: settling of zero to within 1 % of zref after each swing ends, the later of the two
     - max 10 us
     - 16.5 us (missed)
     - ss_hot code=1
     - extracted
     - CI
   * - clamp_load_low: current of the clamp on zero held at zref - 100 mV, inside the resistor's window
     - max 0.1 nA
     - 0.00815 nA
     - ss_hot
     - extracted
     - CI
   * - clamp_load_high: current of the clamp on zero held at zref + 60 mV, inside the resistor's window
     - max 0.1 nA
     - 0.0271 nA
     - ss_hot
     - extracted
     - CI
   * - core alone: R at code 1 with the terminals at 1.9 V, the specification's 160 kOhm within the spread of the kit's rppd corners
     - min 128, max 192 kOhm
     - 142 kOhm
     - ff_cold
     - extracted
     - CI
   * - core alone: 20 um less the farthest distance from N+ in the substrate to a substrate tap (LU.b)
     - min 0 um
     - 7.33 um
     - tt
     - layout
     - CI
   * - core alone: space beside Metal1 wider than 0.3 um over a run above 1 um, less 0.22 um
     - min 0 um
     - 1 um
     - tt
     - layout
     - CI
   * - core alone: space beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, less 0.24 um
     - min 0 um
     - 0.76 um
     - tt
     - layout
     - CI
   * - core alone: space where width and run pass 10 um on Metal1 to Metal5, less 0.6 um
     - min 0 um
     - 1 um
     - tt
     - layout
     - CI
   * - core alone: space beside TopMetal2 wider than 5 um over a run above 50 um, less 5 um
     - min 0 um
     - 5 um
     - tt
     - layout
     - CI

One row stays open: the settling of zero after a full comp swing reads
16.5 us at code 1 against 10 us (Node zero clamp below, and Design failures,
Clamp on zero). The offset now meets the plan's 6.5 mV budget as well
(5.79 mV). THD at 120 mV is a stretch row and reads 2.66 % at the fast, cold
corner with slow rppd, because THD grows as the square of the amplitude over
2 I0 R and 1 % at 60 mV leaves no room for 120 mV at code 1.

Core sign-off (signoff/core.toml, run CI): zero DRC errors in the kit's deck,
an LVS match, and the planted layout fault caught by LVS.

Large-signal limits
-------------------

The resistor carries at most 2 I0 per code, the current steered by its
tails. Above the zero the amplifier's output current flows through R, so the
resistor limits once gm times the error at fb passes 2 I0. Beyond that the
surplus charges Cp alone and zero recovers at 2 I0/Cz. The figures are from
``make zero-settling`` (record Node zero settling and large-signal limits),
model fitted at tt:

.. list-table::
   :header-rows: 1

   * - code
     - 2 I0, uA
     - error at fb where R limits (2 I0 / gm), mV
     - zero settling from ground, us
     - zero settling from vdd, us
   * - 1
     - 1.27
     - 16.9
     - 36.1
     - 29.6
   * - 2
     - 2.54
     - 33.8
     - 19.9
     - 16.7
   * - 3
     - 3.82
     - 50.7
     - 14.3
     - 12.2
   * - 4
     - 5.09
     - 67.6
     - 11.5
     - 9.9
   * - 5
     - 6.36
     - 84.5
     - 9.8
     - 8.5
   * - 6
     - 7.63
     - 101.4
     - 8.5
     - 7.5
   * - 7
     - 8.90
     - 118.3
     - 7.7
     - 6.8
   * - 8
     - 10.18
     - 135.2
     - 7.0
     - 6.2
   * - 9
     - 11.45
     - 152.1
     - 6.5
     - 5.8
   * - 10
     - 12.72
     - 169.0
     - 6.2
     - 5.5
   * - 11
     - 13.99
     - 185.9
     - 5.8
     - 5.1
   * - 12
     - 15.27
     - 202.8
     - 5.5
     - 4.9
   * - 13
     - 16.54
     - 219.7
     - 5.2
     - 4.7
   * - 14
     - 17.81
     - 236.7
     - 5.0
     - 4.5
   * - 15
     - 19.08
     - 253.6
     - 4.9
     - 4.4

2 I0 scales with the code, since every branch of the mirror steps I0. From
code 4 up, 2 I0 exceeds the most that the amplifier itself can deliver
(imax, 4.25 uA at tt), so there the amplifier limits first and the resistor
never reaches its own limit. Across the corners 2 I0 at code 1 runs from 0.89 uA (ff_cold_slowpassive) to 2.24 uA
(ss_hot_fastpassive), and gm from 66 to 89 uS.

Node zero settles after power-up from ground, and after code 0, where the
resistor is open and zero drifts, from anywhere between the rails. It slews
Cz at 2 I0 and then settles with R Cz (3.2 us at code 1). The times are to
within 10 mV of the final value with comp held still. In a closed loop the
controller's soft-start usually outlasts them. The record holds ss_hot and
ff_cold as well, and the longest is 36.9 us (code 1, ss_hot, from ground).

Behaviour in a running buck
---------------------------

Code changes
~~~~~~~~~~~~

The code may change while the converter regulates. Every mirror unit stays
on iref at every code, and each bit's tail units and PMOS source fingers are
steered, on one edge, between the resistor and an internal node (dump) where
the clear bits' sources feed the clear bits' tail units. The supply current
therefore does not depend on the code, and no gate charge is taken from
iref. The code-step bench closes the buck of Buck loop below around the
compensator on transistors and steps all four pins on one 5 ns edge through
1 kOhm, from a low code to a high one and back (1 and 8, 1 and 15, 7 and 8,
7 and 15). Over the six corners (the CI run of commit 18b3580, extracted
core), all 24 runs gave:

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
     - worst
     - where
   * - vout beyond its settled value
     - 0.5 %
     - 0.237 %
     - ff_cold_slowpassive, 1 and 15
   * - comp beyond its settled value
     - 100 mV
     - 76.2 mV
     - ss_hot_fastpassive, 1 and 15
   * - highest level of the start-up kick node
     - 0.5 V
     - 0.011 V
     - ff_cold_slowpassive, 7 and 8

Where KLU's operating point fails and ngspice's fallback leaves the buck out
of regulation (in that run the two runs from code 7 at tt), the bench solves
the operating point again on Sparse.

The pins must change together, as one word from the controller's register.
A change between two running codes must never pass through code 0.

Code 0
~~~~~~

Code 0 opens the resistor, and the loop is left without its zero. It is
meant for a stopped converter only. In a running buck the loop breaks into
a sustained oscillation, which only the clamp on zero bounds: with the code
held at 0 for 30 us between two stretches at code 15, comp swung from 1.27
to 2.08 V and vout from 1.74 to 1.86 V, a steady swing after the first
12 us (``signoff sim signoff/begonia.toml code_step --corner tt --at low=15
--at high=0``, extracted core). After code 0, node zero has drifted
and settles through R as it does after power-up (Large-signal limits).

Pin levels
~~~~~~~~~~

Each code pin drives the gate of a small NMOS input device against a load of
about 60 nA mirrored from the bias, followed by an inverter on vdd, so a pin
draws no current and the stage draws its load current only while the pin
is high, at any high level. A pin reads any high from 1.0 V to vdd and any
low up to 0.3 V at every corner (its switching point runs from 0.53 V, fast
and hot, to 0.73 V, slow and cold). The stage takes 185 to 230 ns from a pin
edge to the core at tt, equal for both edges, so the bits of one word change
together. The levels rows (run CI) hold R at codes 1 and 15 within 0.1 % and
the supply current at code 15 within 2 uA of their values at vdd levels,
with highs of 1.2 V and 1.0 V while the lows rise to between 0.26 and 0.3 V,
all on one DC sweep that starts from vdd levels. In the CI run of commit
6465335 R moved by -0.0013 to 0.00095 % and the supply current by less than
the 0.001 uA that the bench resolves.

Node zero clamp
~~~~~~~~~~~~~~~

The resistor carries at most 2 I0, so a fast swing of comp couples through
Cz onto zero. A clamp holds zero between the rails: a PMOS to vss and an
NMOS to vdd, both with their sources on zero and their gates set from zref
by replicas at one clamp bias unit through long rppd offsets. Their knees
(1 uA) lie 0.37 to 0.66 V below and 0.31 to 0.48 V above zref over the
corners, outside the resistor's terminal window, and their growth with
temperature follows the subthreshold slope. Inside the window the clamp
draws 0.027 nA at most (at zref - 100 mV and + 60 mV) and adds about 7 fF
on zero. With comp driven from the top of its range to the bottom and back
as fast as the amplifier slews (the CI run of commit 18b3580):

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
     - worst
     - where
   * - lowest zero
     - -0.2 V
     - 1.29 V
     - ff_cold, code 1
   * - vdd + 0.2 V less the highest zero
     - 0 V
     - 0.193 V
     - ss_hot_fastpassive, code 1
   * - settling of zero within 1 % of zref, code 15
     - 10 us
     - 2.85 us
     - ff_cold_slowpassive
   * - settling of zero within 1 % of zref, code 1
     - 10 us
     - 16.5 us
     - ss_hot (10.2 us at ff_cold)

At code 1 zero settles in more than 10 us. After the swing it returns
through R, first at 2 I0 and then with R Cz (3.2 us at tt, up to about
4.3 us on the slow corners), so settling within 10 us would need a knee
near 0.14 V, well inside the terminal window. The row stays open in
signoff/pending (Design failures, Clamp on zero).

Behavioural model
-----------------

model/begonia.va is compiled by OpenVAF (``make model``) into
build/model/begonia.osdi. It is continuous-time only and holds three modules:

* begonia_r(a, b): R(code, T) = Rs(T) + Rk(T) code^-p(T), each of Rs, Rk and p
  a cubic in t = (T - 27 C)/100 C. The current is
  I = code Ilim1 u / (1 + \|u\|^n)^(1/n), with u = x + c3 x^3 exp(-x^2) and
  x = V/(R code Ilim1). c3 sets the cubic term that makes the THD, and n sets
  how abruptly the current limits at 2 I0.
* begonia_zref(zref): a level vz behind zout.
* begonia_amp(inp, inn, out): gm into one pole fp, limited to imax by tanh,
  an output resistance ro to vmid, and soft clamps at vlo and vhi.

The model bench (benches/model.py) fits every parameter at each corner from
transistor runs that it makes itself, with the extracted core. R is read at
+1 and -1 mV at every code and at six temperatures from -40 C to at least
125 C that include the corner's own. The code law is solved through codes 1,
4 and 15 at each temperature, and Rs, Rk and p are fitted as cubics in
temperature. The current limit, c3 and n come from a sweep of +-0.45 V at
code 1, cut where the terminal window ends. The amplifier's gm, imax, ro, fp
and output range come from runs with its output held. The model's R is then
compared with the transistors at all 15 codes and six temperatures, and the
worst error is the model row. A weight error in the mirror shows there,
because the code law assumes binary weights: the planted fault unit_weight
(7 units in place of 8 on bit 2 of tails A and B) reads 6.49 to 6.64 % over
the six corners and fails the row at every one of them (run CI).

Parameters fitted in run M, at 27 C for tt and at each corner's own
temperature otherwise:

.. list-table::
   :header-rows: 1

   * - corner
     - R code 1, kOhm
     - 2 I0 code 1, uA
     - c3
     - n
     - gm, uS
     - imax, uA
     - ro, MOhm
     - fp, MHz
     - vz, V
     - zout, Ohm
     - worst R error, %
   * - tt
     - 158.5
     - 1.27
     - -0.22
     - 5.3
     - 75.3
     - 4.25
     - 217
     - 40.7
     - 1.857
     - 43
     - 0.207
   * - ss_hot
     - 176.1
     - 1.48
     - -0.20
     - 4.8
     - 66.2
     - 4.66
     - 222
     - 35.7
     - 2.102
     - 55
     - 0.229
   * - ss_cold
     - 175.4
     - 0.95
     - -0.23
     - 5.5
     - 69.2
     - 3.28
     - 222
     - 36.9
     - 1.864
     - 47
     - 0.230
   * - ff_cold
     - 142.1
     - 1.24
     - -0.23
     - 5.6
     - 89.0
     - 4.33
     - 191
     - 46.7
     - 1.690
     - 37
     - 0.181
   * - ss_hot_fastpassive
     - 141.3
     - 2.24
     - -0.18
     - 4.1
     - 88.4
     - 6.62
     - 188
     - 45.9
     - 2.192
     - 46
     - 0.154
   * - ff_cold_slowpassive
     - 174.4
     - 0.89
     - -0.23
     - 5.4
     - 68.9
     - 3.15
     - 239
     - 37.0
     - 1.697
     - 46
     - 0.265

The amplifier's output range, where the current it can deliver at vdd/2
halves, reaches from 0.03 to 0.07 V up to within 0.07 V of vdd at every
corner. The gain rows hold it to 60 dB between 0.5 V and vdd - 0.5 V. The
model carries no dependence of R on the terminal common mode. That is
recorded on the transistors by ``make window``.

Buck loop
---------

The stretch row closes an averaged current-mode buck around the model
(benches/model/buck.sp), at each corner with that corner's fit:

.. list-table::
   :header-rows: 1

   * - part
     - value
   * - input, output
     - 5 V to 1.8 V, switching at 2 MHz (the averaged model carries no
       sampling)
   * - inductor
     - 1 uH
   * - output capacitor
     - 10 uF
   * - load
     - 1.8 Ohm (1 A)
   * - PWM gain
     - duty = (comp - 1.0 V - 0.5 Ohm x iL) / 0.5 V, limited to 0 to 1
   * - divider
     - 200 kOhm over 100 kOhm to ref = 0.6 V
   * - compensator
     - code 1, Cz = 20 pF, Cp = 2 pF

The loop is broken for AC between the divider and fb. It crosses over at 116
to 128 kHz with the zero at 45 to 56 kHz, and the phase margin is 50.7 to
53.0 deg over the six corners (run M), against the stretch row's 45 deg. The
inner current loop's own bandwidth (about 800 kHz with this sense gain and
ramp) and Cp's pole at 1/(2 pi R Cp) take most of the phase. The margin on
silicon will be lower by the sampling delay of the PWM, which the averaged
model leaves out.

A load step from 1 to 2 A (``make load-step``, record Load step of the
averaged buck) drives the resistor into its limit: the peak current through
it reaches 2 I0, the output dips by about 100 mV and settles within 1 % in
about 10 us.

.. image:: load_step.png

Records
-------

Runs too long for CI are make targets whose output stays in doc/records/,
failures included:

* ``make thd-amplitude``: THD against amplitude from 10 to 200 mV on the
  model at tt and ff_cold_slowpassive, codes 1, 4, 8 and 15. At code 1 the
  model reads 0.45 % at 60 mV and 1.58 % at 120 mV at tt, against 0.38 % and
  1.54 % on the transistors (run D), and 0.75 % and 2.53 % at
  ff_cold_slowpassive, against the transistors' 0.64 % and 2.66 % (run CI).
* ``make load-step``: the buck load step above, at tt, ss_hot and ff_cold.
* ``make zero-settling``: the large-signal table above, at tt, ss_hot and
  ff_cold.
* ``make window``: R against the terminal common mode around zref, from the
  mean of both terminals' currents, which overstates the window, on the
  transistors (schematic netlists), because the model has no such term.
* ``make crossings``: the shortest bench of each block at the crossings.

Plots
-----

``make datasheet`` runs the benches behind these plots (run D) and draws
them into doc/ with meas/plots.py. Each plot's caption names its source and
command. Every transistor figure in them is from the extracted core with the
other blocks from their schematics.

R/Rb deviation from the table of tt values against temperature, at codes 1
and 15 and the worst of the three supplies. The worst here is 3.55 % (ss_hot,
code 15, 125 C, 2.7 V). The ratio row's worst, 4.72 %, is at
ss_hot_fastpassive, which this plot leaves out.

.. image:: ratio_temp.png

THD against code at tt for 60 and 120 mV peak: 0.38 % and 1.54 % at code 1,
falling to 0.053 % and 0.122 % at code 15.

.. image:: thd_code.png

\|Z\| against frequency at code 1. At 1 MHz it has fallen 0.59 dB at ss_hot
and 0.49 dB at tt, from a fitted pole near 3.0 and 3.3 MHz.

.. image:: z_freq.png

Loop gain of the amplifier as a unity-gain follower with the network and
2 pF, tt, code 1: 81.4 dB at DC, unity gain at 4.9 MHz, 89 deg of phase
margin.

.. image:: loop_gain.png

Start-up with 10 us ramps to 2.7 V at tt, 27 C, code 1. From cold, every
judged bias node is within 1 % at 11.5 us, 1.5 us after the ramp ends. Node
zero, which the start-up row does not judge, settles 14.1 us after the ramp.
When the supply falls to 0 V in 1 us, stays there for 5 us and ramps back,
the bias is within 1 % 6.1 us after the ramp ends (6.2 us after 50 us at
0 V).

.. image:: startup.png

The drawn core (``make layout-plot``), 249 by 921 um.

.. image:: core_layout.png
