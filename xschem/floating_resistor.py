import sys
from pathlib import Path

from sheet import Sheet

PAIR = dict(w="4.5u", l="7.5u")
DEGENERATION = dict(w="1e-6", l="35e-6")
UNIT = dict(w="78u", l="6.5u", ng=6)
CASCODE = dict(w="100u", l="1u", ng=10)

PORTS = ("vdd", "vss", "taila", "tailb", "pref", "a", "b", "vcas")

sheet = Sheet("floating_resistor", [(name, "inout") for name in PORTS])

# PAIRS
sheet.section("PAIRS")
sheet.nmos("MA1", "a", "a", "sa1", **PAIR,
           note="4.5u/7.5u with Rs sets R at code 1 for I_u = iref / 3, 34 um2 keeps the pair offset near 1.2 mV")
sheet.nmos("MA2", "b", "b", "sa2", **PAIR, note="same as MA1, pair A on b")
sheet.nmos("MB1", "a", "a", "sb1", **PAIR, note="same as MA1, pair B on a")
sheet.nmos("MB2", "b", "b", "sb2", **PAIR, note="same as MA1, pair B on b")
sheet.column()
sheet.rppd("RA1", "sa1", "taila", **DEGENERATION,
           note="Rs about 9.1 k, as wide as Rb so R = Rs + 1/gm tracks it and the span sits near 3.9")
sheet.rppd("RA2", "sa2", "taila", **DEGENERATION, note="same as RA1")
sheet.rppd("RB1", "sb1", "tailb", **DEGENERATION, note="same as RA1")
sheet.rppd("RB2", "sb2", "tailb", **DEGENERATION, note="same as RA1")

# REFERENCE AND SOURCES
sheet.section("REFERENCE AND SOURCES")
sheet.pmos("MPR1", "xr", "pref", "vdd", **UNIT,
           note="unit 78u/6.5u (507 um2), its match to the tail currents sets most of the offset")
sheet.pmos("MPR2", "xr", "pref", "vdd", **UNIT,
           note="two units at 2 I0 like a source, so the reference error falls by sqrt(2)")
sheet.pmos("MCR1", "pref", "vcas", "xr", **CASCODE,
           note="reference cascodes hold the units at the same VSD as the sources")
sheet.pmos("MCR2", "pref", "vcas", "xr", **CASCODE, note="same as MCR1")
sheet.column()
sheet.pmos("MPA1", "xa", "pref", "vdd", **UNIT, note="unit, two per source for 2 I0")
sheet.pmos("MPA2", "xa", "pref", "vdd", **UNIT, note="unit")
sheet.pmos("MCA1", "a", "vcas", "xa", **CASCODE,
           note="wide cascode for low Vdsat, the source stays saturated at 2.12 V with vdd at 2.7 V")
sheet.pmos("MCA2", "a", "vcas", "xa", **CASCODE, note="same as MCA1")
sheet.column()
sheet.pmos("MPB1", "xb", "pref", "vdd", **UNIT, note="unit")
sheet.pmos("MPB2", "xb", "pref", "vdd", **UNIT, note="unit")
sheet.pmos("MCB1", "b", "vcas", "xb", **CASCODE, note="same as MCA1")
sheet.pmos("MCB2", "b", "vcas", "xb", **CASCODE, note="same as MCA1")

# CASCODE BIAS
sheet.section("CASCODE BIAS")
sheet.pmos("MPC", "nc", "pref", "vdd", "19.5u", "6.5u", ng=2,
           note="quarter unit copies I0/4, so vcas follows the code")
sheet.nmos("MN1", "nc", "nc", "vss", "2u", "4u", note="small sink mirror, its mismatch only moves vcas")
sheet.nmos("MN2", "vcas", "nc", "vss", "2u", "4u", note="same as MN1")
sheet.pmos("MPD", "vcas", "vcas", "vdd", "4u", "4u",
           note="bias diode at I0/4, its VSG less the cascode VSG is the unit VSD")

# SYMBOL
sheet.symbol(160, 200, {"vdd": (-40, -120), "vss": (0, 120), "taila": (-40, 120), "tailb": (40, 120),
                        "pref": (40, -120), "a": (-100, 0), "b": (100, 0), "vcas": (100, 40)})

sheet.write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
