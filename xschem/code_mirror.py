import sys
from pathlib import Path

from sheet import Sheet

UNIT = dict(w="10u", l="10u")                 # 100 um2 unit at the longest L of the model range
DEGENERATION = dict(w="0.5e-6", l="400e-6")   # about 200 k, 0.13 V at tt under every unit
FINGER = 8                                    # 8u/4u of cascode per unit
REFERENCE = 3
BITS = 4

sheet = Sheet("code_mirror",
              [("vdd", "inout"), ("vss", "inout"), ("iref", "in")]
              + [(f"code{bit}", "in") for bit in range(BITS)]
              + [("taila", "out"), ("tailb", "out"), ("pref", "out"), ("vc", "out")],
              note="I_u = iref / 3, taila = tailb = pref = 2 x code x I_u")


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

# SWITCHES
sheet.section("SWITCHES", "bit k drives the unit gates g_k to iref or to vss")
for bit in range(BITS):
    if bit:
        sheet.column()
    sheet.pmos(f"MIP{bit}", f"cb{bit}", f"code{bit}", "vdd", "1u", "0.4u")
    sheet.nmos(f"MIN{bit}", f"cb{bit}", f"code{bit}", "vss", "0.5u", "0.45u")
    sheet.nmos(f"MSW{bit}", "iref", f"code{bit}", f"g{bit}", "1u", "0.45u")
    sheet.nmos(f"MSZ{bit}", f"g{bit}", f"cb{bit}", "vss", "0.5u", "0.45u")
sheet.note("static switches on the gates carry no current, so they take no headroom from the tails")

# TAIL ARRAYS
for name, output in [("A", "taila"), ("B", "tailb")]:
    sheet.section(output.upper(), "bit k has 2 x 2^k degenerated units, drains straight on the tail")
    for bit in range(BITS):
        if bit:
            sheet.column()
        degenerated("n", f"M{name}{bit}", 2 << bit, output, f"g{bit}", f"s{name.lower()}{bit}")

# PREF ARRAY
sheet.section("PREF", "bit k has 2 x 2^k degenerated units under one cascode, the same as a tail")
for bit in range(BITS):
    if bit:
        sheet.column()
    degenerated("n", f"MP{bit}", 2 << bit, "xp", f"g{bit}", f"sp{bit}")
sheet.column()
sheet.nmos("MPC", "pref", "vc", "xp", f"{30 * FINGER}u", "4u", ng=30,
           note="one finger per unit at code 15, keeps the units near the tail drain voltage instead of pref")

# SYMBOL
sheet.symbol(200, 240, {"vdd": (0, -140), "vss": (0, 140), "iref": (-120, -60),
                        "code0": (-120, -20), "code1": (-120, 0), "code2": (-120, 20), "code3": (-120, 40),
                        "taila": (120, -40), "tailb": (120, 0), "pref": (120, 40), "vc": (120, 80)})

sheet.write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
