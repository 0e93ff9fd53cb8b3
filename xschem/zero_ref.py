import sys
from pathlib import Path

from sheet import Sheet

# PAIR OF THE FLOATING RESISTOR
PAIR_W = 4.5            # um, pair device width
PAIR_L = 7.5            # um, pair device length
SOURCE_L = 35           # um, pair degeneration, rppd 1 um wide
CODE_UNITS = 20         # I0 per pair device at code 15 (15 iref / 3), in bias units of Iref / 10

# REPLICA
SCALE = 5               # replica is 1/SCALE of a pair device at 1/SCALE of its current
FLOOR_SQUARES = 150     # rhigh floor under the replica, 1 um wide

REPLICA_UNITS = CODE_UNITS // SCALE

NMOS_UNIT = dict(w="2u", l="8u")
NMOS_HALF = dict(w="2u", l="16u")
PMOS_UNIT = dict(w="2u", l="8u")
PMOS_HALF = dict(w="2u", l="16u")
PAIR = dict(w="8u", l="1u", ng=2)
LOAD = dict(w="2u", l="1u")
CC = dict(w="10.5u", l="10.5u")
RZ_L = "150e-6"


sheet = Sheet("zero_ref", [("vdd", "inout"), ("vss", "inout"), ("ibias", "in"), ("zref", "out"),
                           ("sense", "in")],
              note="zref = tail floor + VGS + I0 Rs of a pair device at code 15, buffered class AB")

# MIRRORS
sheet.section("MIRRORS", "2u/8u units at the bias unit Iref / 10, izref is one unit")
sheet.units("n", "MNR", 1, "ibias", "ibias", "vss", **NMOS_UNIT, note="MNR: izref diode, long L for matching")
sheet.units("n", "MNP", 1, "pmirror", "ibias", "vss", **NMOS_UNIT, note="MNP: feeds the PMOS diode")
sheet.units("p", "MPP", 1, "pmirror", "pmirror", "vdd", **PMOS_UNIT, note="MPP: PMOS diode, same unit as the bias")

# REPLICA
sheet.section("REPLICA", f"one pair device at 1/{SCALE} width and current, on an rhigh floor")
sheet.units("p", "MPR", REPLICA_UNITS, "target", "pmirror", "vdd", **PMOS_UNIT,
            note=f"MPR: {REPLICA_UNITS} units, the code-15 I0 / {SCALE}")
sheet.nmos("MR", "target", "target", "rs", f"{PAIR_W / SCALE:g}u", f"{PAIR_L:g}u",
           note=f"pair device at 1/{SCALE} width, diode-connected like the pair on its terminal")
sheet.rppd("RS", "rs", "floor", "1e-6", f"{SOURCE_L * SCALE}e-6",
           note=f"pair degeneration {SCALE} times longer, same I Rs as the pair")
sheet.column()
sheet.rhigh("RF", "floor", "vss", "1e-6", f"{FLOOR_SQUARES}e-6",
            note="floor of rhigh, whose negative TC offsets the hot rise of the replica current, "
                 "so the tail node stays near 0.4 to 0.5 V at every corner")

# INPUT STAGE
sheet.section("INPUT STAGE")
sheet.nmos("M1", "dm", "sense", "tail", **PAIR,
           note="NMOS pair in weak inversion for gm, zref sits 1.4 to 2.2 V, too high for PMOS at 2.7 V")
sheet.nmos("M2", "gp", "target", "tail", **PAIR, note="matched to M1, target on the non-inverting side")
sheet.pmos("ML1", "dm", "dm", "vdd", **LOAD, note="small load, keeps the mirror pole above 150 MHz")
sheet.pmos("ML2", "gp", "dm", "vdd", **LOAD)
sheet.units("n", "MT", 6, "tail", "ibias", "vss", **NMOS_UNIT, note="MT: tail, 6 units set gm1 and the bandwidth")

# CLASS AB CONTROL
sheet.section("CLASS AB CONTROL")
sheet.units("p", "MPI", 1, "gp", "pmirror", "vdd", **PMOS_UNIT, note="MPI: one unit through the floating pair")
sheet.pmos("MABP", "gn", "vbp", "gp", "2u", "1u", note="floating pair, about half a unit each")
sheet.nmos("MABN", "gp", "vbn", "gn", "1u", "1u", note="equal gm in both halves, so gn follows gp")
sheet.units("n", "MNI", 1, "gn", "ibias", "vss", **NMOS_UNIT, note="MNI: returns the unit")
sheet.column()
sheet.pmos("DP1", "sp", "sp", "vdd", "1.05u", "0.5u",
           note="MP / 28 in width, set by simulation for 6 uA in MP at tt, drain-induced lowering in MP")
sheet.pmos("DP2", "vbp", "vbp", "sp", "2u", "1u", note="copy of MABP at its current")
sheet.nmos("MNS", "vbp", "ibias", "vss", **NMOS_HALF, note="half unit, L doubled")
sheet.column()
sheet.pmos("MPS", "vbn", "pmirror", "vdd", **PMOS_HALF, note="half unit, L doubled")
sheet.nmos("DN2", "vbn", "vbn", "sn", "1u", "1u", note="copy of MABN at its current")
sheet.nmos("DN1", "sn", "sn", "vss", "1.1u", "0.5u", note="MN / 14.5 in width, set by simulation like DP1")

# OUTPUT
sheet.section("OUTPUT")
sheet.pmos("MP", "zref", "gp", "vdd", "30u", "0.5u", ng=3,
           note="6 uA quiescent at tt, short L for a small gp capacitance, sources 18 uA with 0.3 V more VSG")
sheet.nmos("MN", "zref", "gn", "vss", "16u", "0.5u", ng=4, note="6 uA quiescent at tt, wide for gm near 130 uS")
sheet.cmim("CC", "cc", "gp", **CC,
           note="about 0.17 pF Miller capacitor, with the 6-unit tail it keeps 55 deg on b at ss_hot_fastpassive "
               "and the loop fast enough for 400 Ohm at ff_cold_slowpassive")
sheet.rppd("RZ", "zref", "cc", "1e-6", RZ_L,
           note="about 39 kOhm, puts the Miller zero in the left half plane near the output pole, rppd tracks 1/gm")

sheet.wire_loads([("zref", "20f"), ("target", "10f"), ("gp", "5f"), ("gn", "5f"), ("tail", "5f"),
                  ("ibias", "10f"), ("pmirror", "10f")])

# SYMBOL
sheet.symbol(160, 160, {"vdd": (0, -100), "vss": (0, 100), "ibias": (-100, -40), "sense": (-100, 40),
                        "zref": (100, 0)})

sheet.write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
