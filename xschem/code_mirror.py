import sys
from pathlib import Path

from sheet import Sheet

UNIT = dict(w="10u", l="10u")                 # 100 um2 unit at the longest L of the model range
DEGENERATION = dict(w="0.5e-6", l="400e-6")   # about 200 k, 0.13 V at tt under every unit
FINGER = 8                                    # 8u/4u of cascode per unit
REFERENCE = 3
STEER = dict(w="2u", l="0.45u")
BITS = 4

sheet = Sheet("code_mirror",
              [("vdd", "inout"), ("vss", "inout"), ("iref", "in")]
              + [(f"code{bit}", "in") for bit in range(BITS)]
              + [("taila", "out"), ("tailb", "out"), ("pref", "out"), ("vc", "out")]
              + [(f"cb{bit}", "out") for bit in range(BITS)] + [("dump", "inout"), ("kick", "out")],
              note="I_u = iref / 3, taila = tailb = 2 x code x I_u, pref = 30 I_u")


def degenerated(kind, prefix, count, drain, gate, source, note=None):
    sheet.units(kind, prefix, count, drain, gate, source, **UNIT, note=note)
    sheet.column()
    for index in range(count):
        sheet.rppd(f"R{prefix[1:]}_{index}", source, "vss", **DEGENERATION)


# REFERENCE
sheet.section("REFERENCE", "3 units, wide-swing diode taken at the MRC drain (pin iref)")
degenerated("n", "MR", REFERENCE, "xr", "iref", "sr",
            note="one unit rppd per device on the group source, so the group error is near sigma(VT) / (I R)")
sheet.column()
sheet.nmos("MRC", "iref", "vc", "xr", f"{REFERENCE * FINGER}u", "4u", ng=REFERENCE,
           note="same finger as the pref cascode, so xr sits at the xp voltage")

# CASCODE GATE
sheet.section("CASCODE GATE", "vc: 2 I_u into a 2u/10u diode on a unit rppd")
degenerated("n", "MG", 2, "gd", "iref", "sg",
            note="MG: no cascode on purpose, a cascode gated by vc would allow a state with vc = 0")
sheet.column()
sheet.pmos("MGP", "gd", "gd", "vdd", "4u", "8u")
sheet.pmos("MGM", "vc", "gd", "vdd", "4u", "8u")
sheet.nmos("MGB", "vc", "vc", "sgb", "2u", "10u",
           note="long diode, its Vgs rises with temperature like the unit saturation voltage")
sheet.rppd("RGB", "sgb", "vss", **DEGENERATION,
           note="one unit resistor at 2 I_u lifts xr and xp to about 0.55 V, the tail level at zref")

# START-UP
sheet.section("START-UP", "kick is high only while iref is below the trip of MKS")
sheet.pmos("MKP", "kick", "vss", "vdd", "0.5u", "80u", note="weak pull-up, about 0.5 uA while running")
sheet.nmos("MKS", "kick", "iref", "vss", "4u", "1u", note="trips below the running iref at every corner")
sheet.nmos("MKI", "vdd", "kick", "iref", "2u", "1u",
           note="charges the 95 mirror gates on iref, which iref alone takes 11.6 us to do at ss_cold")

# INVERTERS
sheet.section("INVERTERS", "cb k is the complement of code k, for the dump switches and the cascode gates")
for bit in range(BITS):
    if bit:
        sheet.column()
    sheet.pmos(f"MIP{bit}", f"cb{bit}", f"code{bit}", "vdd", "4u", "0.4u")
    sheet.nmos(f"MIN{bit}", f"cb{bit}", f"code{bit}", "vss", "2u", "0.45u")
sheet.note("strong enough that cb follows the pin within a few ns, as the tails and sources switch on both edges")

# TAIL ARRAYS
for name, output in [("A", "taila"), ("B", "tailb")]:
    sheet.section(output.upper(), "bit k has 2 x 2^k degenerated units on iref, steered into the tail or the dump")
    for bit in range(BITS):
        if bit:
            sheet.column()
        drain = f"d{name.lower()}{bit}"
        degenerated("n", f"M{name}{bit}", 2 << bit, drain, "iref", f"s{name.lower()}{bit}")
        sheet.column()
        sheet.units("n", f"MT{name}{bit}", 1 << bit, output, f"code{bit}", drain, **STEER,
                    note="one 2u/0.45u switch per two units, so every bit drops the same few mV")
        sheet.units("n", f"MD{name}{bit}", 1 << bit, "dump", f"cb{bit}", drain, **STEER)

# DUMP
sheet.section("DUMP", "the clear bits' tail units sink the clear bits' PMOS sources here, near the tail level")
sheet.nmos("MDC", "vdd", "vc", "dump", "24u", "1u", ng=3,
           note="supplies the mismatch when the sinks win, dump sits about a Vgs below vc")
sheet.pmos("MDS", "vss", "vss", "dump", "2u", "1u",
           note="sinking follower, off at rest, takes the mismatch when the sources win")
sheet.note("a balance of two large currents alone left dump without a DC operating point that the solver could find")

# PREF ARRAY
sheet.section("PREF", "30 degenerated units on iref under one cascode, pref is a fixed bias at the code-15 current")
for bit in range(BITS):
    if bit:
        sheet.column()
    degenerated("n", f"MP{bit}", 2 << bit, "xp", "iref", f"sp{bit}")
sheet.column()
sheet.nmos("MPC", "pref", "vc", "xp", f"{30 * FINGER}u", "4u", ng=30,
           note="one finger per unit, keeps the units near the tail drain voltage instead of pref")

# SYMBOL
sheet.symbol(200, 280, {"vdd": (0, -160), "vss": (0, 160), "iref": (-120, -60),
                        "code0": (-120, -20), "code1": (-120, 0), "code2": (-120, 20), "code3": (-120, 40),
                        "taila": (120, -100), "tailb": (120, -60), "pref": (120, -20), "vc": (120, 20),
                        "cb0": (120, 60), "cb1": (120, 80), "cb2": (120, 100), "cb3": (120, 120),
                        "dump": (-120, 100), "kick": (-120, 120)})

sheet.write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
