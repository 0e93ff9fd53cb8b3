import sys
from pathlib import Path

from sheet import Sheet

UNIT = dict(w="5u", l="10u")    # 50 um2 unit, longest L of the model range
FINGER = 8                      # one 8u/4u cascode finger per unit keeps every cascode at the same density
BITS = 4

sheet = Sheet("code_mirror",
              [("vdd", "inout"), ("vss", "inout"), ("iref", "in")]
              + [(f"code{bit}", "in") for bit in range(BITS)]
              + [("taila", "out"), ("tailb", "out"), ("pref", "out")],
              note="I_u = iref / 4, taila = tailb = 2 x code x I_u, pref = code x I_u")

# REFERENCE
sheet.section("REFERENCE", "4 units, wide-swing diode taken at the MRC drain (pin iref)")
sheet.units("n", "MR", 4, "xr", "iref", "vss", **UNIT)
sheet.nmos("MRC", "iref", "vc", "xr", f"{4 * FINGER}u", "4u", ng=4,
           note="same finger as the tail cascodes, so xr sits at the tail drain voltage")

# CASCODE GATE
sheet.section("CASCODE GATE", "vc: 2 I_u into a 2u/10u diode, about 0.2 to 0.35 V across the units")
sheet.units("n", "MG", 2, "gd", "iref", "vss", **UNIT,
            note="MG: no cascode on purpose, a cascode gated by vc would allow a state with vc = 0")
sheet.pmos("MGP", "gd", "gd", "vdd", "4u", "8u")
sheet.pmos("MGM", "vc", "gd", "vdd", "4u", "8u")
sheet.nmos("MGB", "vc", "vc", "vss", "2u", "10u",
           note="long diode, its Vgs rises with temperature like the unit saturation voltage")

# SWITCHES
sheet.section("SWITCHES", "bit k drives the cascode gates g_k to vc or to vss")
for bit in range(BITS):
    if bit:
        sheet.column()
    sheet.pmos(f"MIP{bit}", f"cb{bit}", f"code{bit}", "vdd", "1u", "0.4u")
    sheet.nmos(f"MIN{bit}", f"cb{bit}", f"code{bit}", "vss", "0.5u", "0.45u")
    sheet.nmos(f"MSW{bit}", "vc", f"code{bit}", f"g{bit}", "1u", "0.45u")
    sheet.nmos(f"MSZ{bit}", f"g{bit}", f"cb{bit}", "vss", "0.5u", "0.45u")
sheet.note("static switches, minimum size, no current once settled")

# TAIL ARRAYS
for name, output, weight in [("A", "taila", 2), ("B", "tailb", 2), ("P", "pref", 1)]:
    sheet.section(output.upper(), f"bit k has {weight} x 2^k units")
    for bit in range(BITS):
        units = weight << bit
        node = f"x{name.lower()}{bit}"
        sheet.units("n", f"M{name}{bit}", units, node, "iref", "vss", **UNIT)
        sheet.nmos(f"M{name}C{bit}", output, f"g{bit}", node, f"{units * FINGER}u", "4u", ng=units)

sheet.wire_loads([("iref", "20f"), ("vc", "20f"), ("g0", "10f"), ("g1", "10f"), ("g2", "15f"), ("g3", "20f"),
                  ("taila", "10f"), ("tailb", "10f"), ("pref", "10f")])

# SYMBOL
sheet.symbol(200, 240, {"vdd": (0, -140), "vss": (0, 140), "iref": (-120, -60),
                        "code0": (-120, -20), "code1": (-120, 0), "code2": (-120, 20), "code3": (-120, 40),
                        "taila": (120, -40), "tailb": (120, 0), "pref": (120, 40)})

sheet.write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
