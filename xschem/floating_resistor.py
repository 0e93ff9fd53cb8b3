import sys
from pathlib import Path

from sheet import Sheet

PAIR = dict(w="4.5u", l="7.5u")
DEGENERATION = dict(w="1e-6", l="35e-6")
SOURCE_W = 10.4
SOURCE_L = "6.5u"
CASCODE_W = 13.3
SWITCH_W = 1
BITS = 4

PORTS = ("vdd", "vss", "taila", "tailb", "pref", "a", "b", "vcas", "dump")

sheet = Sheet("floating_resistor", [(name, "inout") for name in PORTS]
              + [(f"{net}{bit}", "in") for net in ("code", "cb") for bit in range(BITS)])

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
# Bit k of each terminal has 2^k source fingers that always run under a
# cascode on vcas. A pair of rail-driven switches below the cascode steers
# them into the terminal (gate cb k) or into dump (gate code k), so no bias
# node takes gate charge on a code change.
sheet.section("REFERENCE", "all 15 fingers on vcas at the code-15 current, so pref is a fixed bias")
for bit in range(BITS):
    if bit:
        sheet.column()
    fingers = 1 << bit
    sheet.pmos(f"MPR{bit}", "xr", "pref", "vdd", f"{SOURCE_W * fingers:g}u", SOURCE_L, ng=fingers,
               note=None if bit else "10.4u/6.5u fingers, 15 per terminal at the area of two 78u/6.5u units")
    sheet.pmos(f"MCR{bit}", "pref", "vcas", "xr", f"{CASCODE_W * fingers:g}u", "1u", ng=fingers,
               note=None if bit else "13.3u/1u per finger, the W/L of the former 100u/1u cascode")

for name, output in [("A", "a"), ("B", "b")]:
    sheet.section(f"SOURCE {name}", f"bit k: 2^k fingers under a fixed cascode, steered into {output} or dump")
    for bit in range(BITS):
        if bit:
            sheet.column()
        fingers = 1 << bit
        node = f"x{name.lower()}{bit}"
        steer = f"y{name.lower()}{bit}"
        sheet.pmos(f"MP{name}{bit}", node, "pref", "vdd", f"{SOURCE_W * fingers:g}u", SOURCE_L, ng=fingers)
        sheet.pmos(f"MC{name}{bit}", steer, "vcas", node, f"{CASCODE_W * fingers:g}u", "1u", ng=fingers)
        sheet.pmos(f"MS{name}{bit}", output, f"cb{bit}", steer, f"{SWITCH_W * fingers:g}u", "0.4u", ng=fingers,
                   note=None if bit else "1u/0.4u per finger, as the switch and its cascode drain load zref's output and 4u cost 5 deg of its margin")
        sheet.pmos(f"MN{name}{bit}", "dump", f"code{bit}", steer, f"{SWITCH_W * fingers:g}u", "0.4u", ng=fingers,
                   note=None if bit else "same as MSA0")

# CASCODE BIAS
sheet.section("CASCODE BIAS")
sheet.pmos("MPC", "nc", "pref", "vdd", "10.4u", "6.5u",
           note="one source finger, 2 I_u at every code, as every running finger carries its code-15 share")
sheet.nmos("MN1", "nc", "nc", "vss", "2u", "4u", note="small sink mirror, its mismatch only moves vcas")
sheet.nmos("MN2", "vcas", "nc", "vss", "2u", "4u", note="same as MN1")
sheet.pmos("MPD", "vcas", "vcas", "vdd", "2u", "4u",
           note="bias diode at 2 I_u, its VSG less the cascode VSG is the unit VSD")

# SYMBOL
sheet.symbol(160, 280, {"vdd": (-40, -160), "vss": (0, 160), "taila": (-40, 160), "tailb": (40, 160),
                        "pref": (40, -160), "a": (-100, -40), "b": (100, -40), "vcas": (100, 0),
                        "code0": (-100, 20), "code1": (-100, 40), "code2": (-100, 60), "code3": (-100, 80),
                        "cb0": (100, 40), "cb1": (100, 60), "cb2": (100, 80), "cb3": (100, 100), "dump": (-100, 120)})

sheet.write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
