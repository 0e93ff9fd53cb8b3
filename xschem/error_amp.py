import sys
from pathlib import Path

from sheet import Sheet

NMOS_UNIT = dict(w="10u", l="2u")
PMOS_UNIT = dict(w="10u", l="2u")
MIRROR_UNIT = dict(w="5u", l="1u")
PAIR = dict(w="80u", l="1u", ng=8)
NMOS_CASCODE = dict(w="20u", l="2u")
PMOS_CASCODE = dict(w="20u", l="1u", ng=2)
TAIL_CASCODE = dict(w="60u", l="1u", ng=6)

sheet = Sheet("error_amp", [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"),
                            ("out", "out"), ("ibias", "in")])

# BIAS
sheet.section("BIAS", "every current is a multiple of ibias, units carry ibias/2")
sheet.rppd("R1", "ibias", "nbias", "0.5e-6", "32e-6", b=4,
           note="R1 85k: the ibias pin sits 0.2 V above the diode and biases the NMOS cascodes")
sheet.units("n", "MD", 2, "nbias", "nbias", "vss", **NMOS_UNIT, note="ibias diode, 10/2 units in moderate inversion")
sheet.units("n", "MS", 2, "sink", "nbias", "vss", **NMOS_UNIT, note="PMOS reference sink, ibias")
sheet.nmos("MSC", "pcas", "ibias", "sink", **NMOS_CASCODE, note="holds the reference current over vdd")
sheet.column()
sheet.units("p", "MP", 2, "pbias", "pbias", "vdd", **PMOS_UNIT, note="PMOS reference diode, 10/2 units")
sheet.rppd("R2", "pbias", "pcas", "0.5e-6", "30e-6", b=4,
           note="R2 80k: 0.2 V for the tail and mirror units under their cascodes")

# TAIL
sheet.section("TAIL")
sheet.units("p", "MT", 7, "tail_top", "pbias", "vdd", **PMOS_UNIT, note="seven units, 3.5 x ibias")
sheet.pmos("MTC", "tail", "pcas", "tail_top", **TAIL_CASCODE,
           note="60/1 at the cascode density, keeps the tail current flat over ref")

# INPUT PAIR
sheet.section("INPUT PAIR")
sheet.pmos("M1", "fold_left", "inp", "tail", **PAIR,
           note="80/1 ng=8 near weak inversion: gm near 75 uS and a low VSG for ref at 1.2 V")
sheet.pmos("M2", "fold_right", "inn", "tail", **PAIR, note="matched to M1")

# FOLDING SINKS AND CASCODES
sheet.section("FOLDING SINKS AND CASCODES",
              "avalanche in MCR at 2.9 V VDS (3.6 V, -40 C) sets the gain at the top, so the branch runs at 0.75 x ibias")
sheet.units("n", "MFL", 5, "fold_left", "nbias", "vss", **NMOS_UNIT,
            note="2.5 x ibias: half the tail and 0.75 x ibias to the cascode")
sheet.nmos("MCL", "mirror", "ibias", "fold_left", **NMOS_CASCODE,
           note="20/2 for output resistance, a 10/1 lost 2 to 8 dB. Gate on the ibias pin")
sheet.column()
sheet.units("n", "MFR", 5, "fold_right", "nbias", "vss", **NMOS_UNIT, note="matched to MFL")
sheet.nmos("MCR", "out", "ibias", "fold_right", **NMOS_CASCODE, note="matched to MCL")

# PMOS MIRROR
sheet.section("PMOS MIRROR")
sheet.units("p", "MML", 2, "top_left", "mirror", "vdd", **MIRROR_UNIT,
            note="5/1, the W/L of the 10/2 units at a quarter of the gate, keeps the mirror pole far out")
sheet.pmos("MKL", "mirror", "pcas", "top_left", **PMOS_CASCODE, note="20/1 ng=2, wide for a small VSD,sat near vdd")
sheet.column()
sheet.units("p", "MMR", 2, "top_right", "mirror", "vdd", **MIRROR_UNIT, note="matched to MML")
sheet.pmos("MKR", "out", "pcas", "top_right", **PMOS_CASCODE, note="matched to MKL")

sheet.wire_loads([("fold_left", "10f"), ("fold_right", "10f"), ("mirror", "10f"), ("out", "20f"),
                  ("tail", "10f"), ("top_left", "5f"), ("top_right", "5f"), ("pcas", "10f")],
                 note="wire loads on the high-impedance and folding nodes")

# SYMBOL
sheet.symbol(160, 200, {"vdd": (0, -120), "vss": (0, 120), "inp": (-100, -40), "inn": (-100, 40),
                        "out": (100, 0), "ibias": (-100, 80)},
             labels={"inp": "+", "inn": "-"})

sheet.write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
