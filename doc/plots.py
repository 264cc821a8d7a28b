#!/usr/bin/env python3
"""The datasheet's curves as small PNGs, from a finished signoff run folder and the model's sweeps.

Every input of the chosen plots is read before anything is drawn, and a missing or garbled one
stops the script with its path and exit code 1. Each title says model, schematic or extracted
core; the netlist of a run comes from the cells.spice that signoff left in its folder.
"""
import argparse
import csv
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "benches", "post")]
import dcsearch  # noqa: E402
import waves  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE_IN = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    """An input of a plot is missing, garbled or not what the plot needs."""


def netlist_kind(folder):
    """'extracted core' or 'schematic', from the header of the cells that signoff simulated."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as f:
            head = f.read(4000)
    except OSError as e:
        raise PlotError(f"{path}: {e}") from e
    return "extracted core" if re.search(r"(?m)^\*.*extracted", head) else "schematic"


def one_kind(kinds):
    return kinds[0] if len(set(kinds)) == 1 else "extracted core and schematic"


def read_table(path, columns):
    """A CSV file with a header line: the named columns as arrays."""
    try:
        with open(path, newline="") as f:
            rows = [r for r in csv.reader(f)
                    if any(c.strip() for c in r) and not r[0].lstrip().startswith("#")]
    except OSError as e:
        raise PlotError(f"{path}: {e}") from e
    if not rows:
        raise PlotError(f"{path}: empty")
    header = [c.strip() for c in rows[0]]
    missing = [c for c in columns if c not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} in its header {header}")
    try:
        data = np.array([[float(r[header.index(c)]) for c in columns] for r in rows[1:]])
    except (ValueError, IndexError) as e:
        raise PlotError(f"{path}: {e}") from e
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: fewer than two rows, or a value that is not finite")
    return {c: data[:, i] for i, c in enumerate(columns)}


def read_columns(path, names):
    """A wrdata file under a line of vector names, which must begin with names."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise PlotError(f"{path}: {e}") from e
    header = lines[0].lower().split() if lines else []
    if header[:len(names)] != names:
        raise PlotError(f"{path}: expected the columns {' '.join(names)}, found {header}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as e:
        raise PlotError(f"{path}: {e}") from e
    if data.shape[0] < 2 or data.shape[1] < len(names) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: fewer than two rows, or a value that is not finite")
    return {n: data[:, i] for i, n in enumerate(names)}


def bench_folder(run, bench, corner):
    return os.path.join(run, "spec", bench, corner)


def run_temperature(folder):
    """The .temp of a deck bench's run.sp, or None."""
    try:
        with open(os.path.join(folder, "run.sp")) as f:
            found = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)", f.read())
    except OSError:
        return None
    return float(found[-1]) if found else None


def load_vref_temp(run, sweeps, read):
    curves, kinds = {}, []
    for corner in CORNERS:
        folder = bench_folder(run, "tc", corner)
        path = os.path.join(folder, "tc_check.dat")
        try:
            temps, vref = dcsearch.read_sweep(path)
        except dcsearch.BenchError as e:
            raise PlotError(str(e)) from e
        kinds.append(netlist_kind(folder))
        model_path = os.path.join(sweeps, f"vref_temp_{corner}.csv")
        model = read_table(model_path, ["temp", "vref"])
        curves[corner] = (temps, vref, model["temp"], model["vref"])
        read += [(path, kinds[-1]), (model_path, "model")]
    return {"curves": curves, "kind": one_kind(kinds)}


def draw_vref_temp(data, ax):
    for corner, (temps, vref, model_temps, model_vref) in data["curves"].items():
        ax.plot(temps, vref * 1e3, color=COLORS[corner], label=corner)
        ax.plot(model_temps, model_vref * 1e3, color=COLORS[corner], linestyle="--", linewidth=1)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("V_REF (mV)")
    ax.set_title(f"V_REF at the best trim code ({data['kind']}; model dashed)")


def load_psrr(run, sweeps, read):
    curves, kinds = {}, []
    for corner in CORNERS:
        folder = bench_folder(run, "psrr", corner)
        path = os.path.join(folder, "psrr_ac.dat")
        table = read_columns(path, ["frequency", "psrr_curve"])
        curves[corner] = (table["frequency"], table["psrr_curve"])
        kinds.append(netlist_kind(folder))
        read.append((path, kinds[-1]))
    return {"curves": curves, "kind": one_kind(kinds)}


def draw_psrr(data, ax):
    for corner, (freq, psrr) in data["curves"].items():
        ax.semilogx(freq, psrr, color=COLORS[corner], label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.set_title(f"Supply rejection, loop closed after calibration ({data['kind']})")


def load_noise(run, sweeps, read):
    curves, kinds = {}, []
    for corner in CORNERS:
        folder = bench_folder(run, "noise", corner)
        path = os.path.join(folder, dcsearch.DENSITY_FILE)
        try:
            curves[corner] = dcsearch.read_density(path)
        except dcsearch.BenchError as e:
            raise PlotError(str(e)) from e
        kinds.append(netlist_kind(folder))
        read.append((path, kinds[-1]))
    return {"curves": curves, "kind": one_kind(kinds)}


def draw_noise(data, ax):
    for corner, (freq, density) in data["curves"].items():
        ax.loglog(freq, density * 1e9, color=COLORS[corner], label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise density (nV/sqrt(Hz))")
    ax.set_title(f"V_REF noise, estimate from .noise ({data['kind']})")


STARTUP_TRACES = (("vdd", "VDD"), ("vref", "V_REF"), ("cal", "CAL"), ("ready", "READY"))


def load_startup(run, sweeps, read, folder_name="tt"):
    folder = bench_folder(run, "startup", folder_name)
    path = os.path.join(folder, "startup.dat")
    try:
        table = waves.read_wrdata(path, needed=["time"] + [n for n, _ in STARTUP_TRACES])
    except waves.WaveError as e:
        raise PlotError(str(e)) from e
    kind = netlist_kind(folder)
    read.append((path, kind))
    return {"table": table, "kind": kind, "folder": folder_name,
            "temp": run_temperature(folder)}


def draw_startup(data, ax):
    table = data["table"]
    for name, label in STARTUP_TRACES:
        ax.plot(table["time"] * 1e6, table[name], label=label)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("voltage (V)")
    where = data["folder"] + (f", {data['temp']:g} C" if data["temp"] is not None else "")
    ax.set_title(f"Start-up and calibration, {where} ({data['kind']})")


def load_trim(run, sweeps, read):
    curves = {}
    for corner in CORNERS:
        path = os.path.join(sweeps, f"trim_transfer_{corner}.csv")
        curves[corner] = read_table(path, ["code", "vref_m40", "vref_27", "vref_125"])
        read.append((path, "model"))
    return {"curves": curves}


def draw_trim(data, ax):
    styles = (("vref_m40", ":", "-40 C"), ("vref_27", "-", "27 C"), ("vref_125", "--", "125 C"))
    for corner, table in data["curves"].items():
        for column, style, temp in styles:
            label = corner if column == "vref_27" else None
            ax.plot(table["code"], table[column] * 1e3, color=COLORS[corner], linestyle=style,
                    linewidth=1, label=label)
    ax.set_xlabel("TRIM code")
    ax.set_ylabel("V_REF (mV)")
    ax.set_title("Trim transfer at 27 C, -40 C dotted, 125 C dashed (model)")


def load_offset(run, sweeps, read):
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise PlotError(f"{path}: {e}") from e
    samples = {}
    for row in rows:
        if row.get("row") != "offset_cal":
            continue
        corner = (row.get("where") or "").split(" ")[0]
        try:
            value = float(row["value"])
        except (TypeError, ValueError) as e:
            raise PlotError(f"{path}: offset_cal at {row.get('where')!r}: {e}") from e
        if not np.isfinite(value):
            raise PlotError(f"{path}: offset_cal at {row.get('where')!r} is {value}")
        samples.setdefault(corner, []).append(value)
    if not samples:
        raise PlotError(f"{path}: no offset_cal values")
    kinds = []
    for corner in samples:
        folders = sorted(glob.glob(os.path.join(run, "spec", "startup", f"{corner}_sample_*")))
        if not folders:
            raise PlotError(f"{os.path.join(run, 'spec', 'startup', corner + '_sample_1')}: "
                            "no sample folder of the offset_cal runs")
        kinds.append(netlist_kind(folders[0]))
    read.append((path, one_kind(kinds)))
    return {"samples": samples, "kind": one_kind(kinds)}


def draw_offset(data, ax):
    corners = [c for c in CORNERS if c in data["samples"]] + \
        sorted(c for c in data["samples"] if c not in CORNERS)
    values = [np.array(data["samples"][c]) for c in corners]
    edges = np.linspace(0, max(1.0, max(v.max() for v in values)), 21)
    ax.hist(values, bins=edges, stacked=True, label=corners, edgecolor="white", linewidth=0.5,
            color=[COLORS.get(c, "tab:gray") for c in corners])
    ax.axvline(1.0, color="black", linestyle=":", linewidth=1)
    count = sum(len(v) for v in values)
    ax.set_xlabel("|offset| after calibration (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"Amplifier offset after calibration, {count} samples ({data['kind']})")


def load_spread(run, sweeps, read):
    curves = {}
    for corner in CORNERS:
        path = os.path.join(sweeps, f"spread_{corner}.csv")
        curves[corner] = read_table(path, ["draw", "vref", "offset_mv"])
        read.append((path, "model"))
    return {"curves": curves}


def draw_spread(data, ax):
    counts = sorted({len(t["vref"]) for t in data["curves"].values()})
    for corner, table in data["curves"].items():
        ax.hist(table["vref"] * 1e3, bins=30, histtype="step", color=COLORS[corner], label=corner)
    ax.set_xlabel("V_REF after calibration, TRIM 32 (mV)")
    ax.set_ylabel("draws")
    draws = "/".join(str(c) for c in counts)
    ax.set_title(f"V_REF spread over {draws} mismatch draws per corner (model)")


def load_tc_code(run, sweeps, read):
    curves = {}
    for corner in CORNERS:
        path = os.path.join(sweeps, f"tc_by_code_{corner}.csv")
        curves[corner] = read_table(path, ["code", "tc_ppm"])
        read.append((path, "model"))
    return {"curves": curves}


def draw_tc_code(data, ax):
    for corner, table in data["curves"].items():
        ax.semilogy(table["code"], table["tc_ppm"], color=COLORS[corner], label=corner)
    ax.axhline(80, color="black", linestyle=":", linewidth=1)
    ax.set_xlabel("TRIM code")
    ax.set_ylabel("box TC, -40 to 125 C (ppm/C)")
    ax.set_title("Temperature coefficient at each trim code (model)")


PLOTS = {
    "vref_temp": (load_vref_temp, draw_vref_temp),
    "psrr": (load_psrr, draw_psrr),
    "startup": (load_startup, draw_startup),
    "trim_transfer": (load_trim, draw_trim),
    "offset_cal": (load_offset, draw_offset),
    "noise": (load_noise, draw_noise),
    "vref_spread": (load_spread, draw_spread),
    "tc_by_code": (load_tc_code, draw_tc_code),
}


def make_plots(run, sweeps, out, names, startup_folder="tt"):
    """Read every input of the named plots, then write NAME.png for each into out. Returns the
    (path, netlist) pairs that were read."""
    read, loaded, errors = [], {}, []
    for name in names:
        load = PLOTS[name][0]
        try:
            if name == "startup":
                loaded[name] = load(run, sweeps, read, startup_folder)
            else:
                loaded[name] = load(run, sweeps, read)
        except PlotError as e:
            errors.append(f"{name}: {e}")
    if errors:
        raise PlotError("\n".join(errors))
    os.makedirs(out, exist_ok=True)
    for name in names:
        fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
        PLOTS[name][1](loaded[name], ax)
        ax.title.set_fontsize(9)
        ax.grid(True, which="both", linewidth=0.3)
        if ax.get_legend_handles_labels()[0]:
            ax.legend(fontsize=8)
        fig.tight_layout()
        fig.savefig(os.path.join(out, f"{name}.png"), dpi=DPI)
        plt.close(fig)
    return read


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="a finished signoff run folder, such as build/signoff/girder_vref")
    ap.add_argument("--sweeps", default=os.path.join("build", "model", "sweeps"),
                    help="the model's sweeps (default build/model/sweeps)")
    ap.add_argument("--out", default=os.path.join("doc", "img"), help="default doc/img")
    ap.add_argument("--only", help=f"some of: {', '.join(PLOTS)}, with commas between them")
    ap.add_argument("--startup", default="tt",
                    help="the startup run's folder under spec/startup (default tt)")
    args = ap.parse_args(argv)
    names = list(PLOTS) if not args.only else [n.strip() for n in args.only.split(",")]
    unknown = [n for n in names if n not in PLOTS]
    if unknown:
        print(f"plots: no plot named {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        read = make_plots(args.run, args.sweeps, args.out, names, args.startup)
    except PlotError as e:
        print(f"plots: nothing written, inputs missing or unreadable:\n{e}", file=sys.stderr)
        return 1
    for path, kind in read:
        print(f"read {path} ({kind})")
    for name in names:
        print(f"wrote {os.path.join(args.out, name + '.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
