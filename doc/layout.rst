Core layout
===========

The core (code_mirror and floating_resistor) is drawn as one cell by
layout/core.tcl, a Magic script that `make layout` runs. The script places
the kit's sg13_hv devices and rppd resistors from Magic's own generators,
draws every strap itself and writes build/layout/core.gds. Magic leaves the
EXTBlock layer off rppd, so layout/extblock.py draws it over each resistor's
pSD afterwards. `make layout-plot` draws doc/core_layout.png from the GDS
(turned a quarter, the resistor bank on the left).

.. image:: core_layout.png

Floorplan
---------

The cell is a stack of rows, 213 um wide and 1073 um tall. From the bottom:

* The bank of degeneration resistors (rppd 0.5 um by 400 um) with dummies
  at each end. The two middle places hold the sgb resistor and one
  reference unit; every other place has its mirror partner about the centre
  in the same group. The extra sink unit of dump sits in the bank too.
* The tail array: 11 by 9 units of 10 um by 10 um in a ring of dummies. The
  centre unit and its nearest pair are the three reference units, the next
  pair is the gate reference, and the remaining pairs go to the bits of
  tail A, tail B and the pref array in proportion to their size over the
  distance from the centre. Every pair is point-symmetric, so each bit's
  centroid is the array's centre. Every unit's gate is on iref.
* The pair degeneration resistors in ABBA order between dummies, then the two
  pairs as a cross-quad (MA1 and MB2 over MB1 and MA2) between dummies. The
  devices on terminal a share one column.
* Two rows of PMOS cascodes, one cascode a source finger, with the switches
  to the terminals at their right ends: b's in the row next to the pairs and
  a's in the row above, next to the spines, as the length of the terminal
  tracks sets the load on zref and on zero.
* Four rows of twelve PMOS source fingers (10.4 um by 6.5 um), the upper two
  the lower two turned about the centre, so that every bit of a, b and the
  reference has the block's centroid. Bit 0 of a and b take mirrored places
  beside the centre, where the reference's bit 0 and a dummy sit.
* The mirror cascodes, the start-up kick, the bit inverters, the dump
  follower MDS, and a row of the source fingers' dump switches.
* The pref cascode (240 um by 4 um), drawn as two devices of 15 fingers so
  that no part of it lies more than 20 um from a tap, the remaining NMOS
  bias devices, and the row of tail steering switches, one switch to the
  tail and one to dump for every two units, bit by bit.

The rows are aligned on their right, where the spines run.

Wiring
------

Each device terminal rises on Metal2 into a channel above its row (below it
for a resistor's lower end and for the 0.4 and 0.45 um devices, whose gate
via leaves no room beside it). A channel holds one Metal3 track per net,
and every track ends on that net's Metal2 spine right of the rows. The taps
run on Metal1 to the vdd and vss spines. Tracks and spines are 0.2 um wide on
a 0.7 and 0.8 um pitch. The terminals a and b take the two ends of every
channel and of the spine column, and the tail nodes keep an empty track or
spine on each side, because their capacitance sets the flatness at 1 MHz.
Terminal b takes the first track of every channel and the first spine,
because its load sets zref's phase margin.

Every transistor row has a tap strip below it and another above its channel,
on the substrate for NMOS and in the NWell for PMOS. Ports are labelled on their spines.
taila, tailb, pref, vc, vcas and kick are labelled too, so that the
extraction keeps the names that the testbenches probe. The per-bit source
nodes are named xs* in the script, apart from the pair source nets xa1 to
xb2.

Checks
------

signoff/core.toml runs the kit's DRC, the LVS match and the extraction on the
core alone, with the row r_code1 on benches/core.sp, which holds the core
with its reference current from the bench at each corner. It also plants
tests/faults/tail_drain_open.patch, which leaves one tail A unit's drain
without its riser, and LVS must refuse that layout. signoff/begonia.toml
simulates the extracted core in every testbench that holds it.

layout/rules.py measures two of the kit's rules on the GDS as well: the
distance from every N+ area in the substrate to a substrate tap (LU.b) and
the space beside wide lines on Metal1 to Metal5 and TopMetal2. The bench
rules in signoff/core.toml prints the worst margin of each, and rows of the
project's own hold each at zero or more.
