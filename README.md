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
process, supply and temperature. Four static code pins step I0 in binary
weights, from R near 160 kOhm at code 1 to about 41 kOhm at code 15. Code 0
opens the resistor. zref tracks a replica of one pair device at the code-15
current density, so the resistor keeps its headroom whatever ref and comp do.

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

RESULTS

## Blocks

| cell | source | pins |
|---|---|---|
| bias | xschem/bias.sch, typed out by xschem/bias.py | vdd vss iref ibias izref |
| code_mirror | xschem/code_mirror.sch, typed out by xschem/code_mirror.py | vdd vss iref code0 code1 code2 code3 taila tailb pref |
| floating_resistor | xschem/floating_resistor.sch, typed out by xschem/floating_resistor.py | vdd vss taila tailb pref a b |
| core | xschem/core.sch, hand-written | vdd vss iref code0 code1 code2 code3 a b |
| error_amp | xschem/error_amp.sch, typed out by xschem/error_amp.py | vdd vss inp inn out ibias |
| zero_ref | xschem/zero_ref.sch, typed out by xschem/zero_ref.py | vdd vss ibias zref sense |
| compensator | spice/compensator.spice, hand-written | vdd vss ref fb comp code0 code1 code2 code3 |

The leaf schematics are written by short Python scripts on xschem/sheet.py,
so edit a script and run it again rather than the schematic. `make test`
checks that the committed schematics equal freshly written ones. The sense
pin of zero_ref is its buffer's feedback input, tied to zref inside the
compensator, so that a testbench can open the loop there.

## Using it

The project needs ngspice 45, xschem, Python 3, the IHP SG13G2 PDK under
`$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`, which judges every
row. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`.

Set-up:

```
export PDK_ROOT=/opt/pdk
python3 -m pip install -r requirements.txt
```

Then:

- `make` netlists every cell and runs the whole compensator at tt, printing R
  at every code (bench `sweep`).
- `make test` runs the pytest tests of the measurement scripts and then
  `signoff run` on every configuration in `signoff/`, and fails on
  `SIGNOFF FAIL` or `SIGNOFF ERROR`.
- `make ratio-table` remakes `meas/ratio_tt.csv`, the tt values of R/Rb that
  the ratio bench compares with.
- `make window` and `make crossings` make the records in `doc/records/`, which
  are too long for CI (see doc/crossings.rst).

CI runs `.ci/run`, which installs what is missing, runs `make test` and prints
`signoff/pending`.

Begonia-Zero holds no logic: the code pins are static CMOS levels that switch
mirror gates, and nothing is synthesised. The specification's logic checks
(self-checking bench, Icarus reset test, OpenROAD flow and slack, and the
logic fault) therefore do not apply.

## Documents

- doc/design_review.rst: the faults found in the plan and in the first cut,
  their fixes and the rows that cover them.
- doc/failures.rst: design failures met on the way, with cause and fix.
- doc/crossings.rst: the crossings and the terminal window, run outside CI.
