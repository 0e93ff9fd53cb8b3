import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import zfit  # noqa: E402
from meas.runlog import read_columns, read_figure  # noqa: E402

CONFIG = "signoff/begonia.toml"
COMMANDS = {
    "model": "model --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_fastpassive,ff_cold_slowpassive",
    "ratio": "ratio --corner tt,ss_hot,ss_cold,ff_cold --at code=1,15",
    "thd": "thd --corner tt",
    "flat": "flat --corner ss_hot,tt --at code=1",
    "amplifier": "amplifier --corner tt --at code=1",
    "startup": "startup --corner tt --at code=1 --at temp=27 --at vdd=2.7",
}
MODEL_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_fastpassive", "ff_cold_slowpassive")
RATIO_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RATIO_TEMPS = (-40, 27, 125)
RATIO_SUPPLIES = (2.7, 3.3, 3.6)
THD_ROWS = {"linearity": 60, "linearity_120mv": 120}
CODES = range(1, 16)
STARTUP_RAMP_US = 10
STARTUP_WINDOW = 30e-6
RESTART_FALL_US = 40         # the bench's first power-down: 1 us fall, 5 us at 0 V, 10 us ramp
RESTART_RAMP_END_US = 56
STARTUP_NODES = ("vdd", "rb", "iref", "vc", "pref", "vcas", "zref", "nbias")  # in the order of the bench's wrdata

plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})


class PlotError(Exception):
    pass


# RUN FOLDERS
def run_folder(build, bench, name):
    folder = Path(build) / bench / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing, so the {bench} run did not happen")
    return folder


def source(build, bench):
    """Which netlist the transistors came from, read from the netlists signoff used."""
    core = Path(build) / bench / "netlists" / "core.spice"
    if core.exists() and "extracted" in core.read_text().split("\n", 1)[0]:
        return "extracted core, other cells from their schematics"
    return "transistors on the schematic"


def values(build, bench):
    """Rows of values.csv as (row, corner, conditions, value). A run that failed leaves no row."""
    path = Path(build) / bench / "spec" / "values.csv"
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows or "where" not in rows[0] or "value" not in rows[0]:
        raise PlotError(f"{path} holds no rows of row,where,value")
    entries = []
    for row in rows:
        corner, *pairs = row["where"].split()
        try:
            conditions = {key: float(text) for key, text in (pair.split("=") for pair in pairs)}
            value = float(row["value"])
        except ValueError:
            raise PlotError(f"{path}: garbled row {row}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: {row['row']} at {row['where']} is not finite")
        entries.append((row["row"], corner, conditions, value))
    return entries


def pick(entries, bench, row, corner, **conditions):
    for name, where, held, value in entries:
        matched = all(held.get(key) == level for key, level in conditions.items())
        if name == row and where == corner and matched:
            return value
    wanted = " ".join([corner] + [f"{key}={level:g}" for key, level in conditions.items()])
    raise PlotError(f"{bench}: no {row} value at {wanted}, see the log of that run")


def wrdata(path, count, rows):
    """The scale and count vectors, with or without wr_singlescale."""
    try:
        data = read_columns(path, count + 1, rows)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] == count + 1:
        return data[:, 0], data[:, 1:]
    if data.shape[1] == 2 * count:
        return data[:, 0], data[:, 1::2]
    raise PlotError(f"{path}: expected {count} vectors, got {data.shape[1]} columns")


# FIGURES
def figure(rows=1, sharex=True, height=4.2):
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, height), dpi=100, sharex=sharex)
    fig.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.21 * 4.2 / height,
                        hspace=0.1 if sharex else 0.3)
    return fig, axes


def save(fig, path, title, bench, origin):
    fig.suptitle(title, fontsize=9)
    command = f"signoff sim {CONFIG} {COMMANDS[bench]} -j 3"
    caption = f"Source: {origin}.\nMade by make datasheet, which runs {command}"
    fig.text(0.01, 0.01, caption, fontsize=6.5, va="bottom", wrap=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def operating_point(deck):
    """Temperature and supply that signoff wrote into a run's deck or header."""
    text = Path(deck).read_text()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd=(\S+)", text, re.MULTILINE)
    if not (temp and vdd):
        raise PlotError(f"{deck} gives no .temp or vdd")
    return float(temp.group(1)), float(vdd.group(1))


# PLOTS
def r_code(build, doc):
    entries = values(build, "model")
    fig, ax = figure()
    for corner in MODEL_CORNERS:
        pick(entries, "model", "model", corner)
        folder = run_folder(build, "model", corner)
        temp, vdd = operating_point(folder / "header.spice")
        table = np.genfromtxt(folder / "model_r.csv", delimiter=",", names=True)
        if not all(np.all(np.isfinite(table[name])) for name in table.dtype.names):
            raise PlotError(f"{folder}/model_r.csv holds a field that is not a number")
        rows = table[np.abs(table["temp_c"] - temp) < 0.01]
        if sorted(rows["code"]) != list(CODES):
            raise PlotError(f"{folder}/model_r.csv lacks codes 1 to 15 at {temp:g} C")
        if not (np.all(rows["r_transistors_ohm"] > 0) and np.all(rows["r_model_ohm"] > 0)):
            raise PlotError(f"{folder}/model_r.csv holds an R that is not positive")
        line, = ax.plot(rows["code"], rows["r_model_ohm"] / 1e3, label=f"{corner} ({temp:g} C, {vdd:g} V)")
        ax.plot(rows["code"], rows["r_transistors_ohm"] / 1e3, "o", color=line.get_color(), markersize=3.5)
    ax.plot([], [], "ko", markersize=3.5, label="transistors")
    ax.plot([], [], "k-", label="model")
    ax.set_xlabel("code")
    ax.set_ylabel("R (kOhm)")
    ax.set_xticks(list(CODES))
    ax.legend(fontsize=7, ncol=2)
    origin = f"transistors ({source(build, 'model')}) as markers, begonia.va model fitted per corner as lines"
    return save(fig, Path(doc) / "r_code.png", "R against code, each corner at its own temperature",
                "model", origin)


def ratio_temp(build, doc):
    entries = values(build, "ratio")

    # Corners that differ only in temperature and supply give the same curves
    # here, so they share one line and one label.
    curves = {}
    for corner in RATIO_CORNERS:
        for code in (1, 15):
            worst = tuple(max(pick(entries, "ratio", "ratio", corner, code=code, temp=temp, vdd=vdd)
                              for vdd in RATIO_SUPPLIES) for temp in RATIO_TEMPS)
            curves.setdefault((code, worst), []).append(corner)

    fig, ax = figure()
    colors = {}
    for (code, worst), corners in curves.items():
        color = colors.setdefault(corners[0], f"C{len(colors)}")
        ax.plot(RATIO_TEMPS, worst, "-" if code == 1 else "--", marker="o", markersize=3.5, color=color,
                label=f"{' = '.join(corners)}, code {code}")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("R/Rb deviation from the tt table (%)")
    ax.set_xticks(RATIO_TEMPS)
    ax.legend(fontsize=7, ncol=2)
    title = "R/Rb deviation (magnitude), worst of vdd 2.7, 3.3 and 3.6 V"
    return save(fig, Path(doc) / "ratio_temp.png", title, "ratio", source(build, "ratio"))


def thd_code(build, doc):
    entries = values(build, "thd")
    fig, ax = figure()
    for row, amplitude in THD_ROWS.items():
        thd = [pick(entries, "thd", row, "tt", amp_mv=amplitude, code=code) for code in CODES]
        ax.plot(list(CODES), thd, marker="o", markersize=3.5, label=f"{amplitude} mV peak")
    ax.set_yscale("log")
    ax.set_xlabel("code")
    ax.set_ylabel("THD of the current (%)")
    ax.set_xticks(list(CODES))
    ax.legend(fontsize=7)
    return save(fig, Path(doc) / "thd_code.png", "THD at 100 kHz against code, tt, 27 C, 3.3 V",
                "thd", source(build, "thd"))


def z_freq(build, doc):
    entries = values(build, "flat")
    fig, ax = figure()
    for corner in ("ss_hot", "tt"):
        pick(entries, "flat", "flatness", corner, code=1)
        folder = run_folder(build, "flat", f"{corner}_code_1.0")
        temp, vdd = operating_point(folder / "run.sp")
        try:
            frequency, magnitude = zfit.load(folder / "z.dat")
        except ValueError as error:
            raise PlotError(f"{folder}/z.dat: {error}") from None
        ax.semilogx(frequency, magnitude / 1e3, label=f"{corner} ({temp:g} C, {vdd:g} V)")
    ax.axvline(zfit.BAND_EDGE, color="grey", linestyle=":", label="1 MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Z| (kOhm)")
    ax.legend(fontsize=7)
    return save(fig, Path(doc) / "z_freq.png", "|Z| across the terminals at code 1",
                "flat", source(build, "flat"))


def loop_gain(build, doc):
    folder = run_folder(build, "amplifier", "tt_code_1.0")
    margin = read_figure(folder / "run.log", "pm_deg")
    unity = read_figure(folder / "run.log", "ugf_mhz")
    temp, vdd = operating_point(folder / "run.sp")
    frequency, loop = wrdata(folder / "loop.dat", 2, 50)
    fig, (upper, lower) = figure(2)
    upper.semilogx(frequency, loop[:, 0])
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    lower.semilogx(frequency, loop[:, 1])
    lower.axvline(unity * 1e6, color="grey", linestyle=":",
                  label=f"unity gain {unity:.2f} MHz, margin {margin:.1f} deg")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.legend(fontsize=7)
    title = f"Follower loop gain with 2 pF on comp, tt, {temp:g} C, {vdd:g} V, code 1"
    return save(fig, Path(doc) / "loop_gain.png", title, "amplifier", source(build, "amplifier"))


def startup(build, doc):
    folder = run_folder(build, "startup", "tt_code_1.0_temp_27.0_vdd_2.7")
    settle = read_figure(folder / "run.log", "settle_us")
    restart = read_figure(folder / "run.log", "restart_short_us")
    temp, vdd = operating_point(folder / "run.sp")
    time, voltage = wrdata(folder / "startup.dat", len(STARTUP_NODES), 1000)
    time_us = time * 1e6
    fig, (cold, warm) = figure(2, sharex=False, height=6.4)
    windows = ((cold, 0, STARTUP_WINDOW * 1e6, STARTUP_RAMP_US + settle),
               (warm, RESTART_FALL_US - 2, RESTART_RAMP_END_US + 20, RESTART_RAMP_END_US + restart))
    for ax, start, stop, settled in windows:
        shown = (time_us >= start) & (time_us <= stop)
        for column, node in enumerate(STARTUP_NODES):
            ax.plot(time_us[shown], voltage[shown, column], label=node)
        ax.axvline(settled, color="grey", linestyle=":", label=f"within 1 % at {settled:.1f} us")
        ax.set_ylabel("voltage (V)")
        ax.set_ylim(-0.1, 1.3 * vdd)
        ax.legend(fontsize=7, ncol=5, loc="upper right")
    cold.set_title("from cold", fontsize=8)
    warm.set_title("after 5 us at 0 V", fontsize=8)
    warm.set_xlabel("time (us)")
    title = f"Start-up, {STARTUP_RAMP_US} us ramps to {vdd:g} V, tt, {temp:g} C, code 1"
    return save(fig, Path(doc) / "startup.png", title, "startup", source(build, "startup"))


def main(argv):
    if len(argv) != 2:
        print("usage: plots.py BUILD DOC", file=sys.stderr)
        return 2
    build, doc = argv
    try:
        for plot in (r_code, ratio_temp, thd_code, z_freq, loop_gain, startup):
            print(f"wrote {plot(build, doc)}")
        return 0
    except (PlotError, OSError, ValueError, KeyError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
