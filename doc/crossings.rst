Crossings and terminal window
=============================

The corners of the sign-off configuration pair slow transistors with slow
passives and fast with fast, plus two crossings that once broke a row
(ss_hot_fastpassive and ff_cold_slowpassive). Before the corners count as
closed we also run the shortest bench of each block once at the other
crossings that the specification's ranges allow, and we sweep the resistor's
terminal common mode around zref. Both runs are too long for CI. They are
make targets, and their output is kept in doc/records/ as generated tables.
The crossings record was made with the drawn core's extraction and the other
blocks' schematics.

Crossings
---------

``make crossings`` runs the benches startup, ratio, thd, amplifier, zref and
compensator at codes 1 and 15 at four crossings, each at its own temperature
and supply:

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - passives
     - temperature
     - supply
   * - ss_cold
     - slow
     - slow
     - -40 C
     - 2.7 V
   * - ff_hot_low
     - fast
     - typical
     - 125 C
     - 2.7 V
   * - ss_hot_fastpassive
     - slow
     - fast
     - 125 C
     - 2.7 V
   * - ff_cold_slowpassive
     - fast
     - slow
     - -40 C
     - 3.6 V

What we found, from the run recorded in doc/records/crossings.rst:

* Every block works at every crossing, and every row of the configuration
  holds there except function_typical and ratio_table, whose limits apply at
  tt alone (R at code 1 reads 141 to 175 kOhm at the crossings, 158 kOhm at
  tt), and the stretch row of THD at 120 mV (2.25 % at ss_cold and 2.66 % at
  ff_cold_slowpassive, code 1).
* THD at 60 mV is worst with fast transistors, slow rppd and -40 C
  (0.637 % at code 1), as the constant-gm bias predicts. The same crossing
  is a corner of the configuration.
* The start-up settles within the plan's 8 us at codes 1 and 15 at every
  crossing, 6.1 us at worst (ss_cold, code 1). Code 15 is the slower code at
  hot corners, because the reference node then carries the gates of all 95
  mirror units. After 5 us and 50 us at 0 V the bias settles within 7.7 us of
  the ramp's end at every crossing.
* The amplifier keeps 67 dB or more over ref from 0.6 to 1.2 V and over comp
  from 0.5 V to vdd - 0.5 V, and 87 degrees or more of phase margin.
* zref keeps the lower tail node at 0.45 to 0.48 V at code 15 at every
  crossing, and at least 0.50 V across the PMOS sources at 2.7 V.

.. include:: records/crossings.rst

Terminal window
---------------

``make window`` sweeps the terminals' common mode from 0.6 V below to 0.6 V
above zref, in 50 mV steps, with a 20 mV differential step at each point. The
window is the span around zref over which R stays within 1 % of its value at
zref, and the margins below are the distances from zref to its edges. A
margin of 600 mV reaches the end of the sweep.

* The record reads R from the mean of both terminals' currents, so its
  margins overstate the window. Read from the current into zero with zref
  held, R moves by more than 1 % inside them, at code 15 100 mV below zref on
  ss_hot_fastpassive and 250 mV below zref at tt, and at code 1 250 mV above
  zref on ss_hot and ss_hot_fastpassive.

.. include:: records/window.rst
