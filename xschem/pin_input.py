import sys
from pathlib import Path

from sheet import Sheet

PINS = 4
UNIT = dict(w="2u", l="8u")         # mirror unit of the bias block
SINK_UNITS = 4                      # ilogic diode, one unit of it feeds the PMOS diode
LOAD_UNITS = 2                      # PMOS diode, one unit of it per pin
INPUT = dict(w="0.5u", l="2u")
INVERTER_P = dict(w="1u", l="0.4u")
INVERTER_N = dict(w="0.5u", l="0.45u")

sheet = Sheet("pin_input",
              [("vdd", "inout"), ("vss", "inout"), ("ilogic", "in")]
              + [(f"in{pin}", "in") for pin in range(PINS)]
              + [(f"out{pin}", "out") for pin in range(PINS)],
              note="out = in at vdd swing, reads 1.0 V to vdd high and up to 0.3 V low")

# LOAD BIAS
sheet.section("LOAD BIAS", f"one unit is ilogic / {SINK_UNITS}, a load is half a unit")
sheet.units("n", "MS", SINK_UNITS, "ilogic", "ilogic", "vss", **UNIT, note="MS: ilogic diode")
sheet.nmos("MF", "pload", "ilogic", "vss", **UNIT, note="one unit feeds the PMOS diode")
sheet.units("p", "MD", LOAD_UNITS, "pload", "pload", "vdd", **UNIT, note="MD: PMOS diode")


# PIN STAGES
def stage(pin):
    sheet.section(f"PIN {pin}")
    sheet.nmos(f"MI{pin}", f"n{pin}", f"in{pin}", f"s{pin}", **INPUT,
               note="W/L 1/4 puts the trip at 0.53 V (ff, 125 C) to 0.73 V (ss, -40 C), the small gate keeps s light")
    sheet.nmos(f"MT{pin}", f"s{pin}", "ilogic", "vss", **UNIT,
               note="sinks twice the load, so n falls as fast as the load lifts it and the bits move together")
    sheet.pmos(f"ML{pin}", f"n{pin}", "pload", "vdd", **UNIT,
               note="load, the only current of the stage and drawn only while the pin is high")
    sheet.pmos(f"MP{pin}", f"out{pin}", f"n{pin}", "vdd", **INVERTER_P)
    sheet.nmos(f"MN{pin}", f"out{pin}", f"n{pin}", "vss", **INVERTER_N,
               note="n swings rail to rail, so the inverter draws no static current")


for pin in range(PINS):
    stage(pin)

sheet.wire_loads([("ilogic", "10f"), ("pload", "10f")]
                 + [(f"n{pin}", "2f") for pin in range(PINS)]
                 + [(f"s{pin}", "2f") for pin in range(PINS)]
                 + [(f"out{pin}", "10f") for pin in range(PINS)])

# SYMBOL
sheet.symbol(160, 240, {"vdd": (0, -140), "vss": (0, 140), "ilogic": (-100, -80),
                        **{f"in{pin}": (-100, -20 + 30 * pin) for pin in range(PINS)},
                        **{f"out{pin}": (100, -20 + 30 * pin) for pin in range(PINS)}})

sheet.write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
