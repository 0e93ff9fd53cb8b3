import sys
from pathlib import Path

from sheet import Sheet

UNIT = dict(w="2u", l="8u")    # PMOS mirror unit on pbias

sheet = Sheet("bias", [("vdd", "inout"), ("vss", "inout"), ("iref", "out"), ("ibias", "out"), ("izref", "out"),
                      ("iclamp", "out"), ("ilogic", "out")],
              note="constant-gm reference, K = 4, Rb = rppd")

# PMOS MIRROR
sheet.section("PMOS MIRROR", "2u/8u units on pbias (M4 = 10, M3 = 10, iref out = 4, ibias out = 5, izref, iclamp, ilogic out = 1 each)")
sheet.units("p", "M3", 10, "p3", "pbias", "vdd", **UNIT)
sheet.units("p", "M4", 10, "p4", "pbias", "vdd", **UNIT)
sheet.note("M3, M4: 10 units each, 1:1 core mirror; long L for matching with the outputs")
sheet.units("p", "MO", 4, "po", "pbias", "vdd", **UNIT, note="MO: 4 of 10 units, iref = 0.4 x Iref")
sheet.units("p", "MB", 5, "pb", "pbias", "vdd", **UNIT, note="MB: 5 of 10 units, ibias = 0.5 x Iref")
sheet.units("p", "MZ", 1, "pz", "pbias", "vdd", **UNIT, note="MZ: 1 of 10 units, izref = 0.1 x Iref for zero_ref")
sheet.units("p", "MQ", 1, "pq", "pbias", "vdd", **UNIT, note="MQ: 1 of 10 units, iclamp = 0.1 x Iref for the clamp on zero")
sheet.units("p", "ML", 1, "pl", "pbias", "vdd", **UNIT, note="ML: 1 of 10 units, ilogic = 0.1 x Iref for the pin inputs")

# PMOS CASCODES
sheet.section("PMOS CASCODES")
sheet.pmos("M3C", "ncas", "pcas", "p3", "20u", "1u", ng=4, note="same density as M4C, so M3 sees the Vds of M4")
sheet.pmos("M4C", "pbias", "pcas", "p4", "20u", "1u", ng=4,
           note="wide-swing diode: pbias is taken at the cascode drain")
sheet.pmos("MOC", "iref", "pcas", "po", "8u", "1u", ng=2, note="4/10 of the M4C width")
sheet.pmos("MBC", "ibias", "pcas", "pb", "10u", "1u", ng=2, note="5/10 of the M4C width")
sheet.pmos("MZC", "izref", "pcas", "pz", "2u", "1u", note="1/10 of the M4C width")
sheet.pmos("MQC", "iclamp", "pcas", "pq", "2u", "1u", note="1/10 of the M4C width")
sheet.pmos("MLC", "ilogic", "pcas", "pl", "2u", "1u", note="1/10 of the M4C width")

# CASCODE BIAS
sheet.section("CASCODE BIAS")
sheet.pmos("MPD", "pcas", "pcas", "vdd", "1.5u", "8u",
           note="pcas diode, sets about 0.2 to 0.4 V across the PMOS units")
sheet.nmos("MPS", "pcas", "nbias", "vss", "0.5u", "8u", note="about Iref / 9 for the pcas diode")

# NMOS CORE
sheet.section("NMOS CORE")
sheet.nmos("MNC", "ncas", "ncas", "nbias", "24u", "0.5u", ng=4,
           note="level shift on M1, copy of M2C, so M2 drain tracks nbias")
sheet.nmos("M2C", "pbias", "ncas", "n2", "24u", "0.5u", ng=4, note="M2 cascode, takes the supply swing off M2")
sheet.nmos("M1", "nbias", "nbias", "vss", "2u", "4u", note="M1: beta-multiplier diode")
sheet.units("n", "M2", 4, "n2", "nbias", "rb", "2u", "4u", note="M2: four repeated M1 units, K = 4")
sheet.rppd("Rb", "rb", "vss", "1e-6", "150e-6", note="Rb: 150 squares, about 38.6 kOhm at tt")

# START-UP
sheet.section("START-UP", "st is high while M1 carries less than twice the pull-up current")
sheet.pmos("MUD", "su", "su", "vdd", "0.5u", "4u", note="drops a Vsg, so the pull-up current grows slowly with vdd")
sheet.pmos("MPU", "st", "vss", "su", "0.3u", "25u",
           note="always on at 0.09 to 0.5 uA, since a bias node on its gate can hold charge")
sheet.nmos("MDN", "st", "nbias", "vss", "1u", "4u", note="sinks up to half of M1's current, so st stays below 50 mV when running")
sheet.nmos("MST", "pbias", "st", "vss", "1u", "1u", note="pulls pbias down, M4 and M3 then feed M1")
sheet.nmos("MSC", "pcas", "st", "vss", "1u", "1u", note="pulls pcas down so the PMOS cascodes conduct")

sheet.wire_loads([("nbias", "20f"), ("pbias", "40f"), ("pcas", "20f"), ("ncas", "10f"),
                  ("rb", "10f"), ("st", "5f")])

# SYMBOL
sheet.symbol(160, 240, {"vdd": (0, -140), "vss": (0, 140), "iref": (100, -80), "ibias": (100, -40),
                        "izref": (100, 0), "iclamp": (100, 40), "ilogic": (100, 80)})

sheet.write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
