import sys
from pathlib import Path

from sheet import Sheet

NMOS_UNIT = dict(w="5u", l="2u")
PMOS_UNIT = dict(w="10u", l="1u")
PAIR = dict(w="24u", l="1.2u", ng=4)
PMOS_CASCODE = dict(w="20u", l="1u", ng=2)
NMOS_CASCODE = dict(w="10u", l="1u")

sheet = Sheet("error_amp", [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"),
                            ("out", "out"), ("ibias", "in")])

# BIAS
sheet.section("BIAS")
sheet.rppd("R1", "ibias", "nbias", "0.5e-6", "44e-6", b=4,
           note="R1 114k: 0.28 V above the diode for the NMOS cascode gates, rppd so IR tracks Rb")
sheet.nmos("M1", "nbias", "nbias", "vss", **NMOS_UNIT, note="ibias diode, mirror unit 5/2 in moderate inversion")
sheet.nmos("M2", "nbias", "nbias", "vss", **NMOS_UNIT, note="second diode unit, ibias/2 per unit")
sheet.column()
sheet.pmos("M7", "pbias", "pbias", "vdd", **PMOS_UNIT, note="PMOS reference diode, unit 10/1")
sheet.pmos("M6", "pbias", "pbias", "vdd", **PMOS_UNIT, note="second unit, same density as the folding sources")
sheet.rppd("R2", "pbias", "pcas", "0.5e-6", "36e-6", b=4,
           note="R2 94k: folding sources get about 0.2 V. Lower costs gain, higher costs swing at 2.7 V")
sheet.nmos("M5", "pcas", "ibias", "sink", **NMOS_CASCODE, note="cascode 10/1 holds the sink current over vdd")
sheet.nmos("M3", "sink", "nbias", "vss", **NMOS_UNIT, note="reference sink unit")
sheet.nmos("M4", "sink", "nbias", "vss", **NMOS_UNIT, note="second unit, sink = ibias")

# TAIL
sheet.section("TAIL")
sheet.nmos("M8", "tail", "nbias", "vss", **NMOS_UNIT, note="tail unit, six units = 3 x ibias")
for index in range(9, 14):
    sheet.nmos(f"M{index}", "tail", "nbias", "vss", **NMOS_UNIT, note="tail unit")

# INPUT PAIR
sheet.section("INPUT PAIR")
sheet.nmos("M14", "fold_left", "inp", "tail", **PAIR,
           note="24/1.2 ng=4 at 3.7 uA gives gm near 75 uS. WL 29 um2 for offset")
sheet.nmos("M15", "fold_right", "inn", "tail", **PAIR, note="matched to M14")

# FOLDING SOURCES
sheet.section("FOLDING SOURCES")
sheet.pmos("M16", "fold_left", "pbias", "vdd", **PMOS_UNIT,
           note="five units per side = 6.2 uA, 3.7 uA to the pair and 2.5 uA to the cascode")
for index in range(17, 21):
    sheet.pmos(f"M{index}", "fold_left", "pbias", "vdd", **PMOS_UNIT, note="folding unit")
sheet.column()
for index in range(21, 26):
    sheet.pmos(f"M{index}", "fold_right", "pbias", "vdd", **PMOS_UNIT, note="folding unit")

# CASCODES AND MIRROR
sheet.section("CASCODES AND MIRROR")
sheet.pmos("M26", "mirror", "pcas", "fold_left", **PMOS_CASCODE,
           note="20/1 ng=2, wide for a small Vsd,sat near vdd")
sheet.nmos("M28", "mirror", "ibias", "source_left", **NMOS_CASCODE, note="10/1, gate on the ibias pin")
sheet.nmos("M30", "source_left", "mirror", "vss", **NMOS_UNIT, note="mirror unit, two per side")
sheet.nmos("M31", "source_left", "mirror", "vss", **NMOS_UNIT, note="mirror unit")
sheet.column()
sheet.pmos("M27", "out", "pcas", "fold_right", **PMOS_CASCODE, note="matched to M26")
sheet.nmos("M29", "out", "ibias", "source_right", **NMOS_CASCODE, note="matched to M28")
sheet.nmos("M32", "source_right", "mirror", "vss", **NMOS_UNIT, note="mirror unit")
sheet.nmos("M33", "source_right", "mirror", "vss", **NMOS_UNIT, note="mirror unit")

sheet.wire_loads([("fold_left", "10f"), ("fold_right", "10f"), ("mirror", "10f"), ("out", "20f"),
                  ("tail", "10f"), ("source_left", "5f"), ("source_right", "5f"), ("pcas", "5f")],
                 note="wire loads on the high-impedance and folding nodes")

# SYMBOL
sheet.symbol(160, 200, {"vdd": (0, -120), "vss": (0, 120), "inp": (-100, -40), "inn": (-100, 40),
                        "out": (100, 0), "ibias": (-100, 80)},
             labels={"inp": "+", "inn": "-"})

sheet.write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
