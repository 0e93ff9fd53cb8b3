#!/usr/bin/env python3
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import model_fit as fit  # noqa: E402

CODES = range(1, 16)
FIT_CODES = (1, 4, 15)
REF = 0.8
OSDI = ROOT / "build" / "model" / "begonia.osdi"
DECKS = Path(__file__).resolve().parent / "model"
# read_table takes the first line of every wrdata file for the vector names.
CONTROL_START = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def fit_temperatures(corner_temp):
    """An even grid from -40 C to 125 C or beyond that holds the corner's own temperature."""
    if not -40.0 <= corner_temp <= 125.0:
        raise BenchError(f"the corner's temperature {corner_temp} C is outside -40 to 125 C")
    span = corner_temp + 40.0
    steps = max(1, round(span / 33.0)) if span > 0 else 0
    step = span / steps if steps else 33.0
    temps = [-40.0 + k * step for k in range(steps + 1)]
    while temps[-1] < 125.0 - 1e-9:
        temps.append(temps[-1] + step)
    return temps


# NGSPICE
def run_deck(workdir, name, body, includes):
    """Runs one deck in batch mode and returns its log. Any error is fatal."""
    lines = body.rstrip().split("\n")
    deck = [lines[0]] + [f".include {path}" for path in includes] + lines[1:] + [".end", ""]
    path = workdir / f"{name}.sp"
    path.write_text("\n".join(deck))
    # The kit's .spiceinit finds its OSDI models through PDK.
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal"))
              or "simulation(s) aborted" in line.lower() or "no convergence" in line.lower()]
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {name}: {failed[:3] or result.returncode}")
    return log


def read_table(workdir, name):
    path = workdir / name
    if not path.exists():
        raise BenchError(f"ngspice wrote no {name}")
    rows = path.read_text().split("\n")
    if not any(character.isalpha() for character in rows[0]):
        raise BenchError(f"{name} has no line of vector names (set wr_vecnames)")
    try:
        data = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise BenchError(f"{name} is garbled: {error}") from None
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise BenchError(f"{name} is empty or not finite")
    return data


def small_signal_r(data, points):
    """R from pairs of points at -1 mV and +1 mV, one pair for each temperature."""
    vab, iab = data[:, 1], data[:, 2]
    if len(vab) != 2 * points:
        raise BenchError(f"expected {2 * points} points, got {len(vab)}")
    r = (vab[1::2] - vab[0::2]) / (iab[1::2] - iab[0::2])
    if not np.all(r > 0):
        raise BenchError(f"R is not positive: {r}")
    return r


# TRANSISTOR RUNS
def transistor_control(vdd, corner_temp, fit_temps):
    step = fit_temps[1] - fit_temps[0]
    lines = CONTROL_START + [
        f"option temp={corner_temp}", "op",
        "wrdata op.txt v(zref) v(iref)",
        "",
        "* ZREF OUTPUT IMPEDANCE",
        "dc iz -1u 1u 2u",
        "wrdata zref.txt v(zref)",
        "",
        "* AMPLIFIER",
        f"dc vn {REF - 0.3:.3f} {REF + 0.3:.3f} 2m",
        "let iout = i(vo)",
        "wrdata amp_gm.txt iout",
        f"dc vo 0 {vdd} 10m vn {REF - 0.2:.3f} {REF + 0.25:.3f} 0.4",
        "let iout = i(vo)",
        "wrdata amp_range.txt iout",
        f"alter vn dc = {REF:.3f}",
        f"dc vo {vdd / 2 - 0.1:.3f} {vdd / 2 + 0.1:.3f} 10m",
        "let iout = i(vo)",
        "wrdata amp_ro.txt iout",
        "ac dec 20 1k 10g",
        "let iout = i(vo)",
        "wrdata amp_ac.txt iout",
        "",
        "* RESISTOR, EVERY CODE OVER TEMPERATURE"]
    # A new code needs a full operating point, a new temperature does not.
    for code in CODES:
        lines += [f"alter vcode dc = {code}",
                  f"dc vd -1m 1m 2m temp {fit_temps[0]} {fit_temps[-1] + step / 2} {step}",
                  "let vab = v(a) - v(b)",
                  "let iab = (i(va) + i(vb)) / 2",
                  f"wrdata code_{code}.txt vab iab"]
    lines += ["", "* RESISTOR, LARGE SIGNAL",
              "alter vcode dc = 1",
              f"option temp={corner_temp}",
              "dc vd -0.45 0.45 5m",
              "let vab = v(a) - v(b)",
              "let iab = (i(va) + i(vb)) / 2",
              "wrdata large_1.txt vab iab",
              ".endc"]
    return "\n".join(lines)


def fit_amplifier(workdir, vdd):
    gm_curve = read_table(workdir, "amp_gm.txt")
    vin = REF - gm_curve[:, 0]
    iout = gm_curve[:, 1]
    gm = fit.slope_at(vin, iout, 0.0)
    if gm <= 0:
        raise BenchError(f"the amplifier's gm is not positive: {gm}")
    imax = (iout.max() - iout.min()) / 2

    # Two sweeps of the held output, sourcing then sinking.
    both = read_table(workdir, "amp_range.txt")
    half = len(both) // 2
    source, sink = both[:half], both[half:]
    # The output range ends where the current at vdd/2 halves.
    upper = source[:, 0] >= vdd / 2
    vhi = fit.edge(source[upper, 0], source[upper, 1], source[upper, 1][0] / 2, rising=True)
    lower = sink[:, 0] <= vdd / 2
    vlo = fit.edge(sink[lower, 0], -sink[lower, 1], -sink[lower, 1][-1] / 2, rising=False)

    held = read_table(workdir, "amp_ro.txt")
    conductance = -fit.slope_at(held[:, 0], held[:, 1], vdd / 2)
    if conductance <= 0:
        raise BenchError(f"the amplifier's output conductance is not positive: {conductance}")

    ac = read_table(workdir, "amp_ac.txt")
    fp = fit.pole_frequency(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
    return {"gm": gm, "imax": imax, "ro": 1 / conductance, "vmid": vdd / 2,
            "fp": fp, "vlo": vlo, "vhi": vhi}


def fit_resistor(workdir, transistors, corner_temp, fit_temps):
    laws = [fit.code_law(*(transistors[code, temp] for code in FIT_CODES)) for temp in fit_temps]
    rs, rk, p = (fit.cubic_in_temperature(fit_temps, [law[n] for law in laws]) for n in range(3))

    large = read_table(workdir, "large_1.txt")
    r1 = fit.code_law_r(fit.cubic_value(rs, corner_temp), fit.cubic_value(rk, corner_temp),
                        fit.cubic_value(p, corner_temp), 1)
    ilim1, c3, sharpness = fit.large_signal(large[:, 1], large[:, 2], float(r1))
    return {"rs": rs, "rk": rk, "p": p, "ilim1": ilim1, "c3": c3, "sharpness": sharpness}


def transistor_r(workdir, fit_temps):
    result = {}
    for code in CODES:
        r = small_signal_r(read_table(workdir, f"code_{code}.txt"), len(fit_temps))
        result.update({(code, temp): float(value) for temp, value in zip(fit_temps, r)})
    return result


def fit_zref(workdir):
    zref = read_table(workdir, "zref.txt")
    vz = float(read_table(workdir, "op.txt")[0, 1])
    # iz pulls current out of zref.
    zout = -(zref[-1, 1] - zref[0, 1]) / (zref[-1, 0] - zref[0, 0])
    if zout <= 0:
        raise BenchError(f"zref's output impedance is not positive: {zout}")
    return {"vz": vz, "zout": zout}


# MODEL RUNS
def model_cards(params):
    resistor = params["resistor"]
    values = [f"rs{n}={resistor['rs'][n]:.6e} rk{n}={resistor['rk'][n]:.6e} p{n}={resistor['p'][n]:.6e}"
              for n in range(4)]
    amp = params["amplifier"]
    zref = params["zref"]
    return "\n".join(
        [".model resistormodel begonia_r"]
        + [f"+ {value}" for value in values]
        + [f"+ ilim1={resistor['ilim1']:.6e} c3={resistor['c3']:.6e} sharpness={resistor['sharpness']:.6e}",
           ".model ampmodel begonia_amp"
           + "".join(f" {key}={amp[key]:.6e}" for key in ("gm", "imax", "ro", "vmid", "fp", "vlo", "vhi")),
           f".model zrefmodel begonia_zref vz={zref['vz']:.6e} zout={zref['zout']:.6e}"])


def model_control():
    """The start of a control block that loads the compiled model."""
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is not built (make model)")
    return [".control", f"pre_osdi {OSDI}"] + CONTROL_START[1:]


def model_r(workdir, params, temps):
    body = (DECKS / "models.sp").read_text()
    for code in CODES:
        body += f"vm{code} d m{code} 0\nnr{code} m{code} 0 resistormodel code={code}\n"
    body += model_cards(params) + "\n"
    control = model_control()
    for number, temp in enumerate(temps):
        control += [f"option temp={temp}", "dc vd -1m 1m 2m"]
        control += [f"let i{code} = i(vm{code})" for code in CODES]
        control.append(f"wrdata model_{number}.txt " + " ".join(f"i{code}" for code in CODES))
    control.append(".endc")
    run_deck(workdir, "models", body + "\n".join(control), [])

    result = {}
    for number, temp in enumerate(temps):
        data = read_table(workdir, f"model_{number}.txt")
        for column, code in enumerate(CODES, start=1):
            result[(code, temp)] = float((data[1, 0] - data[0, 0]) / (data[1, column] - data[0, column]))
    return result


def buck_loop(workdir, params, corner_temp):
    body = (DECKS / "buck.sp").read_text() + model_cards(params) + "\n"
    control = "\n".join(model_control() + [
        f"option temp={corner_temp}", "op", "wrdata buck_op.txt v(comp) v(out)",
        "ac dec 50 100 100meg",
        "let loop = -v(fbd) / v(fb)",
        "wrdata buck_ac.txt loop", ".endc"])
    run_deck(workdir, "buck", body + control, [])
    comp, vout = read_table(workdir, "buck_op.txt")[0, 1:3]
    if not 1.7 < vout < 1.9:
        raise BenchError(f"the buck does not regulate: out {vout:.3f} V, comp {comp:.3f} V")
    ac = read_table(workdir, "buck_ac.txt")
    return fit.phase_margin(ac[:, 0], ac[:, 1] + 1j * ac[:, 2]) + (comp,)


def main():
    env = environment()
    workdir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    corner_temp = float(env["SIGNOFF_TEMP"])
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, workdir / ".spiceinit")

    fit_temps = fit_temperatures(corner_temp)
    body = (DECKS / "transistors.sp").read_text() + transistor_control(vdd, corner_temp, fit_temps)
    run_deck(workdir, "transistors", body, [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]])

    transistors = transistor_r(workdir, fit_temps)
    params = {"corner": {"name": env["SIGNOFF_CORNER"], "vdd": vdd, "temp": corner_temp},
              "resistor": fit_resistor(workdir, transistors, corner_temp, fit_temps),
              "amplifier": fit_amplifier(workdir, vdd),
              "zref": fit_zref(workdir)}
    (workdir / "model_params.json").write_text(json.dumps(params, indent=1))

    model = model_r(workdir, params, fit_temps)
    errors = {key: 100 * (model[key] / transistors[key] - 1) for key in transistors}
    with open(workdir / "model_r.csv", "w") as table:
        table.write("code,temp_c,r_transistors_ohm,r_model_ohm,error_pct\n")
        for (code, temp), error in sorted(errors.items()):
            table.write(f"{code},{temp:g},{transistors[code, temp]:.6g},{model[code, temp]:.6g},{error:.4f}\n")
    worst = max(errors, key=lambda key: abs(errors[key]))
    print(f"worst model error at code {worst[0]}, {worst[1]:g} C: {errors[worst]:+.3f} %")
    nearest = min(fit_temps, key=lambda temp: abs(temp - corner_temp))
    print(f"R at code 1 on the transistors: {transistors[1, nearest] / 1e3:.2f} kOhm at {nearest:g} C")
    print(f"r_error_pct = {abs(errors[worst]):.4g}")

    margin, crossover, comp = buck_loop(workdir, params, corner_temp)
    print(f"buck crossover {crossover / 1e3:.1f} kHz, comp {comp:.3f} V")
    print(f"buck_pm_deg = {margin:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
