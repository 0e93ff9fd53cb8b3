# Begonia-Zero

Begonia-Zero is a programmable type-II compensator for buck controllers on IHP
SG13G2, built from sg13_hv devices on one supply of 2.7 to 3.6 V. A
folded-cascode transconductance amplifier with a PMOS input pair drives the
node comp. A 20 pF cap_cmim Cz runs from comp to the node zero, and a
current-controlled floating resistor runs from zero to zref, a level held by
its own class-AB buffer. The resistor is two NMOS differential pairs with
rppd source degeneration and diode-connected devices on each terminal, so
R = Rs + 1/gm. Its bias current I0 comes from a constant-gm beta multiplier on
an rppd resistor Rb, which makes gm follow 1/Rb, so the ratio R/Rb holds over
process, supply and temperature. Four code pins step I0 in binary weights,
from R near 160 kOhm at code 1 to about 41 kOhm at code 15. They take logic
levels from 1.0 V to vdd through input stages of their own, and they may
change while the buck runs: every mirror unit stays on, and each bit's tail
units and PMOS source fingers are steered on one edge between the resistor
and an internal node, so no bias node moves. Code 0 opens the resistor and
is for a stopped converter only. zref tracks a replica of one pair device at
the code-15 current density, so the resistor keeps its headroom whatever ref
and comp do, and a clamp keeps node zero between the rails when comp swings
faster than the resistor's current can follow.

```
        vdd ----+-------------------+-------------------------------------+
                |                   |                                     |
           +----+-----+  iref  +----+--------------- core ----------------+
           |   bias   |------->| code_mirror: tail A, tail B, pref       |
           | rppd Rb, |        |   ^ code[3:0]     floating_resistor     |
           | start-up |        +---+------------------+-----------+------+
           +--+----+--+                               a           b
       izref  |    | ibias                            |           |
              |  +-v---------+                       zero        zref
              |  | error_amp |-- comp --||-----------+           |
       ref ------+  (PMOS    |          Cz 20 pF            +----+-----+
       fb -------+  input)   |          cap_cmim            | zero_ref |
              |  +-----------+                              +----^-----+
              +----------------------------------------------------+
```

## Results

The tables are the ones that `signoff run` wrote into
build/signoff/begonia/spec/table.md and build/signoff/core/spec/table.md
when `bash .ci/run` ran on a clean clone of commit 6465335 with an empty
HOME on 2026-12-26, in 27 minutes and 203 CPU-minutes (user and
system). signoff/begonia.toml ended SIGNOFF OPEN, as the one row it missed
stands in `signoff/pending`, and signoff/core.toml ended SIGNOFF PASS.
Every testbench holds the core, and signoff simulates the core from the
extraction of its drawn layout (Magic, capacitance only) and the other
blocks from their schematics, so the Source column says "extracted core"
for those rows. The model rows compare the behavioural model, fitted at each
corner by the model bench, with the extracted core (model) and close a buck
loop around the model alone (buck_loop). The Status column is signoff's own
wording. It says "on the schematic" for every row, although the run
simulated the extracted core (`signoff sim` names only the other blocks as
schematics). The first rows are the specification's, the rest are the
project's own. doc/datasheet.rst lists every row with its source and run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| R/Rb within 8 % of its typical-corner value, untrimmed, extracted core | at most 8 | 4.7193 | % | ss_hot_fastpassive code=15 temp=125 vdd=3.3 | 0.0008 | 4.7193 | met on the schematic | extracted core |
| zero-current voltage across the resistor, mean and 3 sigma of 30 samples | at least -8, at most 8 | 5.792 | mV | tt code=15, 3sigma of 30 samples | -4.6344 | 5.792 | met on the schematic | extracted core |
| THD of the current for 60 mV peak at 100 kHz across the resistor | at most 1 | 0.63726 | % | ff_cold_slowpassive amp_mv=60 code=1 | 0.04696 | 0.63726 | met on the schematic | extracted core |
| \|Z\| within 1 dB of its DC value up to 1 MHz, code 1, extracted core | at most 1 | 0.588 | dB | ss_hot code=1 | 0.588 | 0.588 | met on the schematic | extracted core |
| error amplifier DC gain, loaded with the network and 2 pF | at least 60 | 80.99 | dB | ff_cold code=0 | 80.99 | 81.767 | met on the schematic | extracted core |
| unity-gain follower loaded with the network and 2 pF | at least 55 | 80.991 | deg | ff_cold code=0 | 80.991 | 104.31 | met on the schematic | extracted core |
| bias within 1 % after a 10 us ramp from 0 to 2.7 V, time after the ramp | at most 20 | 6.1158 | us | ss_hot temp=-40 vdd=2.7 | 3.3566 | 6.1158 | met on the schematic | extracted core |
| supply current at code 15 | at most 120 | 106.4 | uA | tt code=15 | 106.4 | 106.4 | met on the schematic | extracted core |
| R at code 1 in the whole compensator | at least 152, at most 168 | 158.44 | kOhm | tt | 158.44 | 158.44 | met on the schematic | extracted core |
| R at code 1 over R at code 15 in the whole compensator | at least 3.5, at most 4.3 | 3.6673 |  | ss_hot_fastpassive | 3.6673 | 4.0377 | met on the schematic | extracted core |
| behavioural model R against the transistors, every code | at most 3 | 0.27 | % | ff_cold_slowpassive | 0.1464 | 0.27 | met on the schematic | model against the extracted core |
| THD of the current for 120 mV peak at 100 kHz | at most 1 | 2.6572 | % | ff_cold_slowpassive amp_mv=120 code=1 | 0.1123 | 2.6572 | missed on the schematic (stretch) | extracted core |
| phase margin of an averaged buck loop closed by the model | at least 45 | 50.68 | deg | ss_hot_fastpassive | 50.68 | 53.02 | met on the schematic (stretch) | model |
| R/Rb at tt, 27 C and 3.3 V against the committed table of tt values, so that a stale table fails | at most 0.2 | 0.0029 | % | tt code=1 temp=27 vdd=3.3 | 0.0008 | 0.0029 | met on the schematic | extracted core |
| lower tail node of the resistor at code 15 with the terminals at zref, the room left to the code mirror | at least 0.3 | 0.39464 | V | ff_cold | 0.39464 | 0.50928 | met on the schematic | extracted core |
| vdd less the higher terminal at code 15, the room left to the PMOS sources | at least 0.3 | 0.50358 | V | ss_hot_fastpassive | 0.50358 | 1.9083 | met on the schematic | extracted core |
| the function bench reading a kit rppd in place of the core, against that rppd's own resistance | at most 0.5 | 0.00020703 | % | ff_cold | 4.7111e-05 | 0.00020703 | met on the schematic | extracted core |
| amplifier DC gain as a follower at ref 0.6 V | at least 60 | 78.681 | dB | ff_cold code=0 ref=0.6 | 78.681 | 79.944 | met on the schematic | extracted core |
| follower phase margin at ref 0.6 V | at least 55 | 80.94 | deg | ff_cold code=0 ref=0.6 | 80.94 | 104.28 | met on the schematic | extracted core |
| amplifier DC gain as a follower at ref 1.2 V | at least 60 | 82.911 | dB | ss_hot code=0 ref=1.2 | 82.911 | 83.955 | met on the schematic | extracted core |
| follower phase margin at ref 1.2 V | at least 55 | 81.096 | deg | ff_cold code=0 ref=1.2 | 81.096 | 104.39 | met on the schematic | extracted core |
| amplifier DC gain with comp at 0.5 V, set by a level shift in the loop break | at least 60 | 75.313 | dB | ss_hot_fastpassive code=0 shift=-0.3 | 75.313 | 78.772 | met on the schematic | extracted core |
| amplifier DC gain with comp at vdd - 0.5 V, set by a level shift in the loop break | at least 60 | 67.015 | dB | ff_cold code=0 top=0.5 | 67.015 | 82.268 | met on the schematic | extracted core |
| closed-loop output impedance of zero_ref at 1 MHz, with the core on it | at most 400 | 366.94 | Ohm | ss_hot code=1 | 198.81 | 366.94 | met on the schematic | extracted core |
| zero_ref loop opened between zref and sense, with the core on it | at least 55 | 58.124 | deg | ss_hot_fastpassive code=15 | 58.124 | 80.811 | met on the schematic | extracted core |
| largest move of zref during a 1 V step of comp, up and back down, at code 15; half of the 50 mV that the terminal window leaves above zref at ss_hot_fastpassive | at most 25 | 2.8122 | mV | ss_hot | 1.8613 | 2.8122 | met on the schematic | extracted core |
| zero-current voltage across the resistor against the plan's budget, mean and 3 sigma of 30 samples | at least -6.5, at most 6.5 | 5.792 | mV | tt code=15, 3sigma of 30 samples | -4.6344 | 5.792 | met on the schematic | extracted core |
| THD for 60 mV peak at 100 kHz against the plan's budget | at most 0.8 | 0.63726 | % | ff_cold_slowpassive amp_mv=60 code=1 | 0.04696 | 0.63726 | met on the schematic | extracted core |
| latest settling of every bias node after the ramp against the plan's budget, at code 1 | at most 8 | 6.1158 | us | ss_hot temp=-40 vdd=2.7 | 3.3566 | 6.1158 | met on the schematic | extracted core |
| latest settling of every bias node after the ramp against the plan's budget, at code 15, where all 95 mirror gates hang on the reference | at most 8 | 6.5014 | us | ss_hot code=15 temp=125 vdd=2.7 | 1.8033 | 6.5014 | met on the schematic | extracted core |
| bias within 1 % after the supply falls to 0 V in 1 us, stays there for 5 us and then for 50 us, and ramps back to 2.7 V in 10 us, later time after the ramp, code 1 | at most 20 | 7.6278 | us | ss_hot temp=125 vdd=2.7 | 5.1259 | 7.6278 | met on the schematic | extracted core |
| bias within 1 % after the supply falls to 0 V in 1 us, stays there for 5 us and then for 50 us, and ramps back to 2.7 V in 10 us, later time after the ramp, code 15 | at most 20 | 8.141 | us | ss_hot code=15 temp=125 vdd=2.7 | 5.4477 | 8.141 | met on the schematic | extracted core |
| supply current at code 15 against the plan's budget | at most 108 | 106.4 | uA | tt code=15 | 106.4 | 106.4 | met on the schematic | extracted core |
| current through the resistor at code 0 with 60 mV across it | at most 1 | 0.0021604 | nA | ss_hot_fastpassive | 1.0589e-05 | 0.0021604 | met on the schematic | extracted core |
| R with the code pins driven at highs of 1.2 V and 1.0 V while the lows rise to between 0.26 and 0.3 V, worst deviation from R at vdd levels | at least -0.1, at most 0.1 | -0.0012634 | % | ss_hot code=15 | -0.0012634 | 0.00095418 | met on the schematic | extracted core |
| supply current at code 15 with the code pins at the same levels, worst deviation from the current at vdd levels | at least -2, at most 2 | 0 | uA | tt code=15 | 0 | 0 | met on the schematic | extracted core |
| largest move of the buck's output beyond its settled value when the code steps from low to high and back while it regulates | at most 0.5 | 0.2375 | % | ff_cold_slowpassive high=15 low=1 | 0.017451 | 0.2375 | met on the schematic | extracted core |
| largest move of comp beyond its settled value when the code steps from low to high and back while the buck regulates | at most 100 | 76.166 | mV | ss_hot_fastpassive high=15 low=1 | 15.661 | 76.166 | met on the schematic | extracted core |
| highest level of the code mirror's start-up kick node during the code steps; it rests near 0 V, and the kick device conducts only above iref plus a threshold | at most 0.5 | 0.011391 | V | ff_cold_slowpassive high=8 low=7 | 0.0041032 | 0.011391 | met on the schematic | extracted core |
| lowest zero while comp swings from the top of its range to the bottom and back as fast as the amplifier slews | at least -0.2 | 1.2909 | V | ff_cold code=1 | 1.2909 | 1.9661 | met on the schematic | extracted core |
| vdd + 0.2 V less the highest zero during the same swings | at least 0 | 0.19332 | V | ss_hot_fastpassive code=1 | 0.19332 | 1.9385 | met on the schematic | extracted core |
| settling of zero to within 1 % of zref after each swing ends, the later of the two | at most 10 | 16.472 | us | ss_hot code=1 | 1.8864 | 16.472 | missed on the schematic | extracted core |
| current of the clamp on zero held at zref - 100 mV, inside the resistor's window | at most 0.1 | 0.0081481 | nA | ss_hot | 0.00029823 | 0.0081481 | met on the schematic | extracted core |
| current of the clamp on zero held at zref + 60 mV, inside the resistor's window | at most 0.1 | 0.027058 | nA | ss_hot | 0.0029068 | 0.027058 | met on the schematic | extracted core |

The drawn core alone is judged by `signoff run signoff/core.toml` in the same
CI run: zero DRC errors in the kit's deck, an LVS match, the planted layout
fault caught, and these rows, on the extracted core and on its GDS:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| R at code 1 with the terminals at 1.9 V, the specification's 160 kOhm within the spread of the kit's rppd corners | at least 128, at most 192 | 141.54 | kOhm | ff_cold | 141.54 | 176.52 | met |
| 20 um less the farthest distance from N+ in the substrate to a substrate tap (LU.b) | at least 0 | 7.325 | um | tt | 7.325 | 7.325 | met |
| space beside Metal1 wider than 0.3 um over a run above 1 um, less 0.22 um | at least 0 | 1 | um | tt | 1 | 1 | met |
| space beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, less 0.24 um | at least 0 | 0.76 | um | tt | 0.76 | 0.76 | met |
| space where width and run pass 10 um on Metal1 to Metal5, less 0.6 um | at least 0 | 1 | um | tt | 1 | 1 | met |
| space beside TopMetal2 wider than 5 um over a run above 50 um, less 5 um | at least 0 | 5 | um | tt | 5 | 5 | met |

Corners: tt (3.3 V, 27 C), ss_hot (2.7 V, 125 C, slow rppd and MIM),
ss_cold (2.7 V, -40 C, slow passives), ff_cold (3.6 V, -40 C, fast
passives), and two crossings of the project's own: ss_hot_fastpassive
(2.7 V, 125 C, slow transistors and fast passives, the least headroom) and
ff_cold_slowpassive (3.6 V, -40 C, fast transistors and slow passives, the
least linear pairs). The ratio row also runs at -40, 27 and 125 C and at
2.7, 3.3 and 3.6 V on each corner, and the start-up rows at both
temperature ends at 2.7 V. What is not met stands in `signoff/pending`,
which CI prints: the settling of node zero after a full comp swing at code
1, and the parts of the plan not built yet. The stretch row of THD at 120 mV
is missed (2.66 %) and gates nothing. Both planted circuit faults are caught
in the same run: startup_disabled by the start-up row, and unit_weight (one
unit short on bit 2 of both tails) by the model row, at 6.49 to 6.64 % over
the six corners.

## Blocks

| cell | source | pins |
|---|---|---|
| bias | xschem/bias.sch, typed out by xschem/bias.py | vdd vss iref ibias izref iclamp ilogic |
| pin_input | xschem/pin_input.sch, typed out by xschem/pin_input.py | vdd vss ilogic in0 in1 in2 in3 out0 out1 out2 out3 |
| code_mirror | xschem/code_mirror.sch, typed out by xschem/code_mirror.py | vdd vss iref code0 code1 code2 code3 taila tailb pref vc cb0 cb1 cb2 cb3 dump kick |
| floating_resistor | xschem/floating_resistor.sch, typed out by xschem/floating_resistor.py | vdd vss taila tailb pref a b vcas dump code0 code1 code2 code3 cb0 cb1 cb2 cb3 |
| core | xschem/core.sch, hand-written; drawn by layout/core.tcl | vdd vss iref code0 code1 code2 code3 a b |
| error_amp | xschem/error_amp.sch, typed out by xschem/error_amp.py | vdd vss inp inn out ibias |
| zero_ref | xschem/zero_ref.sch, typed out by xschem/zero_ref.py | vdd vss ibias zref sense |
| clamp | xschem/clamp.sch, typed out by xschem/clamp.py | vdd vss iclamp zref zero |
| compensator | spice/compensator.spice, hand-written | vdd vss ref fb comp code0 code1 code2 code3 |

The core is drawn (doc/layout.rst), and every testbench that holds it
simulates its extraction. The other blocks are simulated from their
schematics. The pins vc, vcas and kick of the leaves only name the nets that
the testbenches probe. The pin input stage sits in the compensator between
its code pins and the core, and the clamp between zref and zero.

The leaf schematics are written by short Python scripts on xschem/sheet.py,
so edit a script and run it again rather than the schematic. `make test`
checks that the committed schematics equal freshly written ones. The sense
pin of zero_ref is its buffer's feedback input, tied to zref inside the
compensator, so that a testbench can open the loop there.

## Using it

The project needs ngspice 45, xschem, Magic, OpenVAF, Python 3, the IHP SG13G2 PDK under
`$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`, which judges every
row. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`.

Set-up:

```
export PDK_ROOT=/opt/pdk
python3 -m pip install -r requirements.txt
```

Then:

- `make` netlists every cell, draws the core and runs the whole compensator
  at tt, printing R at every code (bench `sweep`).
- `make layout` draws the core into build/layout/core.gds, and
  `make layout-plot` draws doc/core_layout.png from it.
- `make test` runs the pytest tests of the measurement and layout scripts and
  then `signoff run` on every configuration in `signoff/`, and fails on
  `SIGNOFF FAIL` or `SIGNOFF ERROR`. signoff/core.toml holds the drawn core
  alone (DRC, LVS, extraction, its own rows), signoff/begonia.toml every
  row of the specification.
- `make ratio-table` remakes `meas/ratio_tt.csv`, the tt values of R/Rb that
  the ratio bench compares with.
- `make window` and `make crossings` make the records in `doc/records/`, which
  are too long for CI (see doc/crossings.rst).
- `make model` compiles the behavioural model model/begonia.va with OpenVAF
  into build/model/begonia.osdi. The model bench (benches/model.py) fits it
  at every corner from its own transistor runs.
- `make thd-amplitude`, `make load-step` and `make zero-settling` make the
  records of the model in `doc/records/` (THD against amplitude, the buck's
  load step, node zero's settling and the large-signal limits).
- `make datasheet` runs the benches behind the datasheet's plots and draws
  them into doc/.

CI runs `.ci/run`, which installs what is missing, runs `make test` and prints
`signoff/pending`.

Begonia-Zero holds no logic: each code pin passes through an analog input
stage to switches that steer mirror units, and nothing is synthesised. The
specification's logic checks (self-checking bench, Icarus reset test,
OpenROAD flow and slack, and the logic fault) therefore do not apply.

## Documents

- doc/datasheet.rst: pins, operating conditions, the code table, every row
  with its worst figure, source and run, the large-signal limits, the model
  and the buck loop.
- doc/design_review.rst: the faults found in the plan and in the first cut,
  their fixes and the rows that cover them.
- doc/failures.rst: design failures met on the way, with cause and fix.
- doc/crossings.rst: the crossings and the terminal window, run outside CI.
  The crossings record was made with the drawn core's extraction, the window
  record on the schematic, before the core was drawn.
- doc/layout.rst: the drawn core, its floorplan, wiring and checks.
