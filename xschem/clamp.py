import sys
from pathlib import Path

from sheet import Sheet

# CLAMP DEVICES
NMOS_CLAMP = dict(w="8u", l="0.5u")    # wide for a low VGS, gl sits near vdd at 2.7 V with zref near 2.2 V
PMOS_CLAMP = dict(w="4u", l="0.5u")    # small, its source junction is on zero

# KNEE OFFSET
# One unit of iclamp through rppd gives an offset that grows with temperature,
# about 0.3 V cold and 0.45 to 0.6 V hot, where the subthreshold slope is
# widest. RH is longer because MCH sits above its replica and sees less body
# effect, so it turns on earlier. The lower side needs less rise with
# temperature, so part of its offset is rhigh, which keeps the coldest knee
# 3 sigma of mismatch clear of the load limit.
OFFSET_W = "0.5e-6"
HIGH_L = "1900e-6"
LOW_L = "1300e-6"
LOW_FLAT_L = "84e-6"

NMOS_UNIT = dict(w="2u", l="8u")
PMOS_UNIT = dict(w="2u", l="8u")

sheet = Sheet("clamp", [("vdd", "inout"), ("vss", "inout"), ("iclamp", "in"), ("zref", "in"), ("zero", "inout")],
              note="holds zero within a knee on each side of zref, off inside the resistor's window")

# MIRRORS
sheet.section("MIRRORS", "2u/8u units at iclamp, the bias unit Iref / 10")
sheet.units("n", "MNR", 1, "iclamp", "iclamp", "vss", **NMOS_UNIT, note="MNR: iclamp diode")
sheet.units("n", "MNP", 1, "pmirror", "iclamp", "vss", **NMOS_UNIT, note="MNP: feeds the PMOS diode")
sheet.units("p", "MPP", 1, "pmirror", "pmirror", "vdd", **PMOS_UNIT, note="MPP: PMOS diode")

# UPPER KNEE
sheet.section("UPPER KNEE", "gh = zref less one PMOS VSG plus one unit times RH")
sheet.pmos("MRH", "base", "base", "zref", **PMOS_CLAMP,
           note="replica of MCH at its knee current, source on zref so it keeps its room at 2.7 V")
sheet.units("p", "MPH", 1, "gh", "pmirror", "vdd", **PMOS_UNIT, note="MPH: one unit through RH")
sheet.rppd("RH", "gh", "base", OFFSET_W, HIGH_L, note="knee offset above zref")
sheet.units("n", "MNH", 2, "base", "iclamp", "vss", **NMOS_UNIT, note="MNH: two units, one from RH and one from MRH")

# LOWER KNEE
sheet.section("LOWER KNEE", "low = zref less one unit times RL, gl one NMOS VGS above it")
sheet.units("p", "MPL", 1, "gl", "pmirror", "vdd", **PMOS_UNIT, note="MPL: feeds the replica")
sheet.nmos("MRL", "gl", "gl", "low", **NMOS_CLAMP, note="replica of MCL at its knee current")
sheet.rppd("RL", "zref", "mid", OFFSET_W, LOW_L, note="knee offset below zref")
sheet.rhigh("RLF", "mid", "low", OFFSET_W, LOW_FLAT_L, note="part of the offset that does not grow hot")
sheet.units("n", "MNL", 2, "low", "iclamp", "vss", **NMOS_UNIT, note="MNL: two units, one from RL and one from MRL")

# CLAMPS
sheet.section("CLAMPS")
sheet.pmos("MCH", "vss", "gh", "zero", **PMOS_CLAMP, note="sinks from zero above the upper knee")
sheet.nmos("MCL", "vdd", "gl", "zero", **NMOS_CLAMP, note="sources into zero below the lower knee")

sheet.wire_loads([("gh", "5f"), ("gl", "5f"), ("base", "5f"), ("low", "5f"), ("iclamp", "5f"),
                  ("pmirror", "5f")])

# SYMBOL
sheet.symbol(160, 160, {"vdd": (0, -100), "vss": (0, 100), "iclamp": (-100, -40), "zref": (-100, 40),
                        "zero": (100, 0)})

sheet.write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
