"""Curves of the datasheet from the benches' run folders.

usage: python3 doc/plots.py [--model CSV] [--corners tt,ss_cold,ff_hot] [--out doc] [RUNS ...]

Each RUNS folder is a signoff run root (build/signoff/channel, holding
spec/BENCH/CORNER), a folder written by signoff sim --out, or a bench's own
folder holding CORNER/ directly. A bench is taken from the first folder that
has it, so the benches may come from separate runs. A file that a figure needs
and that is missing is an error naming it, except the model's TOT curve, which
is drawn when its CSV exists and named as absent in the legend otherwise.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FormatStrFormatter, LogLocator, NullFormatter

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
DPI = 100


class Missing(Exception):
    pass


# run folders

def bench_folders(roots, bench):
    folders = []
    for root in roots:
        candidates = [root / "spec" / bench, root / bench]
        if root.name == bench:
            candidates.append(root)
        folders += [candidate for candidate in candidates if candidate.is_dir()]
    return folders


def corner_runs(roots, bench, corner, samples=False):
    """The plain run of a bench at a corner from the first folder that has it,
    or else, where samples are allowed, that folder's mismatch samples."""
    folders = bench_folders(roots, bench)
    for folder in folders:
        if (folder / corner).is_dir():
            return [folder / corner]
        found = sorted(folder.glob(f"{corner}_sample_*"),
                       key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if samples and found:
            return found
    where = ", ".join(str(folder) for folder in folders) or \
        ", ".join(str(root) for root in roots) + " (no folder of that bench)"
    raise Missing(f"no run of the {bench} bench at {corner} in {where}")


def corner_folder(roots, bench, corner):
    return corner_runs(roots, bench, corner)[0]


def need(path):
    if not path.is_file():
        raise Missing(f"missing file {path}")
    return path


def figures(run, log):
    text = need(run / log).read_text(errors="replace")
    return {name: float(value) for name, value in FIGURE.findall(text)}


def figure(values, name, path):
    if name not in values:
        raise Missing(f"{path} prints no {name}")
    return values[name]


def wrdata(path, columns, single=False):
    """Columns of an ngspice wrdata file, each vector after its own copy of the
    scale, or all after one scale with wr_singlescale set."""
    try:
        data = np.loadtxt(need(path), ndmin=2)
    except ValueError as error:
        raise Missing(f"{path}: {error}")
    width = len(columns) + 1 if single else 2 * len(columns)
    if data.shape[1] != width or data.shape[0] < 2:
        raise Missing(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                      f"not {width} columns")
    result = {"scale": data[:, 0]}
    for index, name in enumerate(columns):
        result[name] = data[:, index + 1 if single else 2 * index + 1]
    return result


def vdd(run):
    text = need(run / "header.spice").read_text()
    match = re.search(r"^\.param vdd=([-+0-9.eE]+)", text, re.M)
    if not match:
        raise Missing(f"{run / 'header.spice'} sets no vdd")
    return float(match.group(1))


def crossing(times, values, level, direction, start=0.0):
    """First crossing of level after start, by linear interpolation."""
    above = values >= level
    if direction == "rise":
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in edges:
        t0, t1 = times[index], times[index + 1]
        v0, v1 = values[index], values[index + 1]
        time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if time >= start:
            return time
    return None


# Figures are written only once every one of them is drawn, so that a missing
# file leaves the committed set whole.
drawn = []


def save(fig, out, name):
    drawn.append((fig, out / name))


# TOT width against PE

def read_model(path):
    """PE and the model's width in ns, the first two columns unless a header
    names the model's column."""
    points = []
    column = 1
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.reader(handle)):
            if not row or not row[0].strip():
                continue
            if number == 0 and not re.match(r"^[-+0-9.]", row[0].strip()):
                named = [index for index, name in enumerate(row) if "model" in name.lower()]
                column = named[0] if named else 1
                continue
            try:
                points.append((float(row[0]), float(row[column])))
            except (ValueError, IndexError):
                raise Missing(f"{path}: unreadable row {number + 1}: {','.join(row)}")
    if not points:
        raise Missing(f"{path} holds no points")
    return np.array(points)


def tot_widths(run):
    """Pulse sizes and TOT widths in ns as the tot bench prints them."""
    values = figures(run, "command.log")
    sizes = sorted(int(name[6:-5]) for name in values
                   if name.startswith("width_") and name.endswith("pe_ns"))
    if not sizes:
        raise Missing(f"{run / 'command.log'} prints no width_NNpe_ns")
    return sizes, [values[f"width_{pe}pe_ns"] for pe in sizes]


def plot_tot(roots, out, model):
    sizes, widths = tot_widths(corner_folder(roots, "tot", "tt"))

    fig = Figure(figsize=(6.4, 4.0))
    axis = fig.subplots()
    if model.is_file():
        curve = read_model(model)
        axis.plot(curve[:, 0], curve[:, 1], color="tab:gray", label="model")
    else:
        axis.plot([], [], " ", label=f"model: absent, no {model}")
    axis.plot(sizes, widths, "o", color=COLOURS["tt"], label="transistors, tot bench")
    axis.set_xscale("log")
    axis.set_xlabel("Pulse size (PE)")
    axis.set_ylabel("TOT width (ns)")
    axis.set_ylim(bottom=0)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper left")
    fig.tight_layout()
    save(fig, out, "tot_width.png")


# DAC current, DNL and INL against code

def dac_codes(run):
    data = wrdata(run / "dac_codes.txt", ["idac", "inl"])
    if len(data["scale"]) != 64:
        raise Missing(f"{run / 'dac_codes.txt'} has {len(data['scale'])} codes, not 64")
    idac = data["idac"]
    lsb = (idac[63] - idac[0]) / 63
    return idac, np.diff(idac) / lsb - 1, data["inl"]


def plot_dac(roots, out, corners):
    codes = np.arange(64)
    fig = Figure(figsize=(6.4, 5.6))
    top, bottom = fig.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for corner in corners:
        runs = corner_runs(roots, "dac", corner, samples=True)
        width = 1.5 if len(runs) == 1 else 0.5
        name = corner if len(runs) == 1 else f"{corner}, {len(runs)} seeds"
        errors = []
        for index, run in enumerate(runs):
            idac, dnl, inl = dac_codes(run)
            top.plot(codes, idac * 1e6, color=COLOURS[corner], linewidth=width,
                     label=name if index == 0 else None)
            errors.append((dnl, inl))
        if corner != "tt":
            continue
        dnl = np.array([pair[0] for pair in errors])
        inl = np.array([pair[1] for pair in errors])
        if len(runs) == 1:
            bottom.plot(codes[1:], dnl[0], color="tab:purple", label="DNL")
            bottom.plot(codes, inl[0], color="tab:orange", label="INL")
        else:
            # the seeds' spread at each code, which stays readable for 40 seeds
            bottom.fill_between(codes[1:], dnl.min(axis=0), dnl.max(axis=0), step="mid",
                                color="tab:purple", alpha=0.5, label="DNL, seeds' range")
            bottom.fill_between(codes, inl.min(axis=0), inl.max(axis=0), color="tab:orange",
                                alpha=0.5, label="INL, seeds' range")
    top.set_ylabel("DAC current (µA)")
    top.grid(True, alpha=0.3)
    top.legend(loc="upper left")
    bottom.set_xlabel("Code")
    bottom.set_ylabel("DNL, INL at tt (LSB)")
    bottom.set_xlim(0, 63)
    bottom.grid(True, alpha=0.3)
    bottom.legend(loc="upper right", ncol=2)
    fig.tight_layout()
    save(fig, out, "dac_code.png")


# delay and time walk against PE

def threshold_drop(run):
    """INP's fall at the threshold: the delay bench's threshold fraction of its 1 PE peak."""
    values = figures(run, "command.log")
    fraction = figure(values, "threshold_fraction", run / "command.log")
    data = wrdata(run / "delay.txt", ["inp", "a", "tot", "pm0"])
    times, inp = data["scale"], data["inp"]
    rest = np.searchsorted(times, 190e-9)
    return fraction * (inp[rest] - inp[rest:].min()), figure(values, "delay_ns", run / "command.log")


def edges(run, pe, drop, half):
    """INP crossing the threshold and TOT's rise, for one pulse of the tot bench."""
    path = run / f"tot_{pe}pe.txt"
    data = wrdata(path, ["tot", "inp", "clamp", "din"])
    times = data["scale"]
    rest = data["inp"][np.searchsorted(times, 190e-9)]
    t_inp = crossing(times, data["inp"], rest - drop, "fall", 190e-9)
    t_tot = crossing(times, data["tot"], half, "rise", 190e-9)
    if t_inp is None or t_tot is None:
        raise Missing(f"{path}: no threshold crossing at INP or no rise of TOT")
    return t_inp, t_tot


def plot_delay(roots, out, corners):
    fig = Figure(figsize=(6.4, 5.6))
    top, bottom = fig.subplots(2, 1, sharex=True)
    for corner in corners:
        run = corner_folder(roots, "tot", corner)
        drop, bench_delay = threshold_drop(corner_folder(roots, "delay", corner))
        sizes = tot_widths(run)[0]
        half = 0.5 * vdd(run)
        found = [edges(run, pe, drop, half) for pe in sizes]
        delays = [(t_tot - t_inp) * 1e9 for t_inp, t_tot in found]
        walk = [(t_tot - found[-1][1]) * 1e9 for _, t_tot in found]
        colour = COLOURS[corner]
        top.plot(sizes, delays, "o-", color=colour, markersize=4, label=corner)
        top.plot([1], [bench_delay], "s", color=colour, markerfacecolor="none", markersize=8)
        print(f"delay at 1 PE, {corner}: {delays[0]:.3f} ns from the tot bench's pulse, "
              f"{bench_delay:.3f} ns from the delay bench")
        bottom.plot(sizes, walk, "o-", color=colour, markersize=4, label=corner)
    top.plot([], [], "s", color="black", markerfacecolor="none", label="delay bench, 1 PE")
    top.set_ylabel("Delay (ns)")
    top.set_ylim(bottom=0)
    top.grid(True, which="both", alpha=0.3)
    top.legend(loc="lower left", ncol=2)
    bottom.set_xscale("log")
    bottom.set_xlabel("Pulse size (PE)")
    bottom.set_ylabel(f"Walk against {sizes[-1]} PE (ns)")
    bottom.set_ylim(bottom=0)
    bottom.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    save(fig, out, "delay_walk.png")


# input-referred noise

def noise_power(frequency, density):
    """Integral of a noise power density, taken as a power law between points as ngspice does."""
    total = np.zeros(len(frequency))
    for index in range(1, len(frequency)):
        f0, f1 = frequency[index - 1], frequency[index]
        s0, s1 = density[index - 1], density[index]
        exponent = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(exponent + 1) < 1e-6:
            part = s0 * f0 * math.log(f1 / f0)
        else:
            part = s0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
        total[index] = total[index - 1] + part
    return total


def plot_noise(roots, out):
    run = corner_folder(roots, "noise", "tt")
    values = figures(run, "run.log")
    gain = figure(values, "gain_inp_din", run / "run.log")
    peak_mv = figure(values, "peak_1pe_inp_mv", run / "run.log")
    data = wrdata(run / "noise_din.txt", ["onoise"])
    frequency = data["scale"]
    density = data["onoise"] / gain
    running = np.sqrt(noise_power(frequency, density ** 2)) / (peak_mv * 1e-3) * 100

    fig = Figure(figsize=(6.4, 4.0))
    axis = fig.subplots()
    axis.loglog(frequency, density * 1e9, color="tab:blue")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel(r"Noise at INP (nV/$\sqrt{\mathrm{Hz}}$)", color="tab:blue")
    axis.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.grid(True, which="both", alpha=0.3)
    total = axis.twinx()
    total.semilogx(frequency, running, color="tab:red")
    total.axhline(10, color="tab:red", linestyle=":", linewidth=1)
    total.set_ylabel("rms from 10 kHz (% of 1 PE peak)", color="tab:red")
    total.set_ylim(0, 12)
    fig.tight_layout()
    save(fig, out, "noise.png")
    print(f"noise at tt integrates to {running[-1]:.3f}% of the 1 PE peak, "
          f"bench prints {figure(values, 'noise_pct_of_pe', run / 'run.log'):.3f}%")


# calibration

def plot_calibration(roots, out):
    run = corner_folder(roots, "channel", "tt")
    names = ["a", "vtgt", "tf", "cal", "cmp", "done", "rstn",
             "code0", "code1", "code2", "code3", "code4", "code5"]
    path = run / "search.txt"
    data = wrdata(path, names, single=True)
    times = data["scale"]
    supply = data["rstn"].max()
    half = 0.5 * supply
    start = crossing(times, data["rstn"], half, "rise")
    done = crossing(times, data["done"], half, "rise")
    if start is None or done is None:
        raise Missing(f"{path}: RSTN or DONE never rises")
    code = sum((data[f"code{bit}"] > half) * (1 << bit) for bit in range(6))
    window = (times >= start - 0.3e-6) & (times <= done + 0.7e-6)
    micro = (times[window] - start) * 1e6

    fig = Figure(figsize=(6.4, 6.4))
    axes = fig.subplots(4, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2, 2, 2]})
    axes[0].plot(micro, data["a"][window], color="tab:blue", linewidth=0.8, label="node A")
    axes[0].plot(micro, data["vtgt"][window], color="black", linestyle=":", label="VTGT")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right", ncol=2)
    axes[1].plot(micro, data["tf"][window], color="tab:purple", linewidth=0.8)
    axes[1].set_ylabel("Filter (V)")
    axes[2].step(micro, code[window], where="post", color="tab:green")
    axes[2].set_ylabel("Code")
    axes[2].set_ylim(-2, 66)
    axes[2].set_yticks([0, 16, 32, 48, 63])
    axes[3].plot(micro, data["cal"][window], color="tab:orange", label="CAL")
    axes[3].plot(micro, data["done"][window], color="tab:red", label="DONE")
    axes[3].set_ylabel("V")
    axes[3].legend(loc="center", ncol=2)
    axes[3].set_xlabel("Time from RSTN rising (µs)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    save(fig, out, "calibration.png")


# overload recovery

def plot_recovery(roots, out):
    run = corner_folder(roots, "recovery", "tt")
    alone = wrdata(run / "recovery_alone.txt", ["tot"])
    supply = vdd(run)
    tried = [name for name in figures(run, "command.log") if re.fullmatch(r"pulses_at_\d+ns", name)]
    if not tried:
        raise Missing(f"{run / 'command.log'} prints no pulses_at_NNNns")
    runs = sorted((int(name[10:-2]), run / f"recovery_{name[10:]}.txt") for name in tried)

    fig = Figure(figsize=(6.4, 1.2 + 0.75 * (len(runs) + 1)))
    axis = fig.subplots()
    ticks = []
    offset = 0.0
    traces = [("4000 PE alone", None, alone)]
    traces += [(f"1 PE {delay / 1000:g} µs later", delay,
                wrdata(path, ["tot"])) for delay, path in runs]
    for label, delay, data in reversed(traces):
        axis.plot(data["scale"] * 1e6, data["tot"] / supply + offset, color="tab:blue",
                  linewidth=0.9)
        if delay is not None:
            # The 1 PE pulse leaves the anode 50 ns plus its delay after the
            # start, and the bench counts TOT's pulses from 0.1 to 0.6 us later.
            sent = (50 + delay) * 1e-3
            axis.plot([sent], [offset + 1.1], "v", color="tab:orange")
            axis.plot([sent + 0.1, sent + 0.6], [offset - 0.15] * 2, color="tab:orange",
                      linewidth=3, solid_capstyle="butt")
        ticks.append((offset + 0.5, label))
        offset += 1.5
    axis.plot([], [], "v", color="tab:orange", label="1 PE pulse leaves the anode")
    axis.plot([], [], color="tab:orange", linewidth=3, label="pulses counted")
    axis.legend(loc="upper right", ncol=2)
    axis.set_ylim(-0.4, offset + 0.6)
    axis.set_ylabel("TOT, 0 to VDD")
    axis.set_yticks([tick for tick, _ in ticks])
    axis.set_yticklabels([label for _, label in ticks])
    axis.set_xlabel("Time (µs), 4000 PE pulse leaving the anode at 0.05 µs")
    axis.set_xlim(0, max(data["scale"][-1] for _, _, data in traces) * 1e6)
    axis.grid(True, axis="x", alpha=0.3)
    fig.tight_layout()
    save(fig, out, "recovery.png")


def main():
    parser = argparse.ArgumentParser(description="Curves of the datasheet from run folders.")
    parser.add_argument("runs", nargs="*", default=["build/signoff/channel"])
    parser.add_argument("--model", default="build/records/tot_curve.csv",
                        help="the model's TOT width record (pe, width in ns)")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners of the DAC and delay plots")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    roots = [Path(run) for run in arguments.runs]
    corners = arguments.corners.split(",")
    for corner in corners:
        if corner not in COLOURS:
            parser.error(f"corner {corner} is not one of {', '.join(CORNERS)}")
    if "tt" not in corners:
        parser.error("the corners must include tt")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        plot_tot(roots, out, Path(arguments.model))
        plot_dac(roots, out, corners)
        plot_delay(roots, out, corners)
        plot_noise(roots, out)
        plot_calibration(roots, out)
        plot_recovery(roots, out)
    except Missing as error:
        sys.exit(f"plots: {error}")
    for fig, path in drawn:
        fig.savefig(path, dpi=DPI, metadata={"Description": "generated by doc/plots.py"})
        print(f"{path}: {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
