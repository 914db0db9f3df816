"""Electrical table and results table of the datasheet from one whole signoff run.

usage: python3 doc/results.py BUILD_DIR REVISION > doc/results.rst

BUILD_DIR is the run's build/signoff/channel folder. Rows come from the run's
values.csv, other figures from the benches' logs at each corner; a figure
that the run did not make is an error.
"""

import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", re.M)

# label, source, format, limit; source is row:NAME or BENCH.FIGURE
TABLE = [
    ("Calibration time, clocks", "row:calibration_cycles", "{:.0f}", "128"),
    ("Searched code", "channel.code", "{:.0f}", ""),
    ("Pulses for 1 PE", "row:fires_1pe", "{:.0f}", "1"),
    ("Pulses for 0.3 PE", "row:quiet_0p3pe", "{:.0f}", "0"),
    ("Other pulses after DONE", "row:quiet_after_done", "{:.0f}", "0"),
    ("Pulses before DONE", "channel.pulses_before_done", "{:.0f}", ""),
    ("Supply power after calibration, mW", "channel.power_mw", "{:.2f}", "2.5 at tt"),
    ("Delay, 1 PE, ns", "row:delay", "{:.2f}", "5"),
    ("Delay share, INP to DIN, ns", "delay.front_ns", "{:.2f}", ""),
    ("Delay share, node A, ns", "delay.node_a_ns", "{:.2f}", ""),
    ("Delay share, driver, ns", "delay.driver_ns", "{:.2f}", ""),
    ("Input noise, % of the 1 PE peak", "row:noise", "{:.3f}", "10"),
    ("Node A noise with CAL high, LSB rms", "row:cal_noise", "{:.3f}", "0.25"),
    ("TOT width 1 PE, 180 ns after PRE falls, ns", "tot.width_1pe_ns", "{:.1f}", ""),
    ("TOT width 200 PE, ns", "tot.width_200pe_ns", "{:.0f}", ""),
    ("Output pulses at 4000 PE", "tot.pulses_4000pe", "{:.0f}", "1"),
    ("Overload recovery after 4000 PE, us", "row:overload_recovery", "{:.2f}", "1"),
    ("Least INP at 4000 PE, V", "tot.inp_min_v", "{:.3f}", "0"),
    ("Clamp current at 4000 PE, mA", "tot.clamp_ma_4000pe", "{:.2f}", ""),
    ("Least phase margin, degrees", "row:stability", "{:.1f}", "60"),
    ("Bias start-up from 0 V, us", "row:startup", "{:.1f}", "20"),
    ("Threshold after trim, no mismatch, PE", "trim.threshold_pe", "{:.3f}", "0.475 to 0.525"),
]


# label, source, format, limit, bench; minimum and maximum over the corners
# that the bench runs without mismatch, typical at tt
ELECTRICAL = [
    ("Supply power after calibration, mW", "channel.power_mw", "{:.2f}", "2.5 at tt", "channel"),
    ("1 PE peak at INP, mV", "channel.peak_1pe_mv", "{:.3f}", "", "channel"),
    ("Front-end gain, uA at DIN per PE", "trim.nominal_gain_ua_per_pe", "{:.2f}", "", "trim"),
    ("DAC LSB, nA", "model.lsb_na", "{:.0f}", "", "model"),
    ("Threshold after trim, PE", "trim.threshold_pe", "{:.3f}", "0.475 to 0.525", "trim"),
    ("Searched code", "channel.code", "{:.0f}", "", "channel"),
    ("Calibration time, clocks", "row:calibration_cycles", "{:.0f}", "128", "channel"),
    ("Delay at 1 PE, ns", "row:delay", "{:.2f}", "5", "delay"),
    ("Input noise, uV rms at INP", "noise.noise_uv_rms", "{:.0f}", "", "noise"),
    ("Input noise, % of the 1 PE peak", "row:noise", "{:.3f}", "10", "noise"),
    ("Node A noise with CAL high, LSB rms", "row:cal_noise", "{:.3f}", "0.25", "noise"),
    ("Calibration filter band, kHz", "noise.cal_band_hz/1000", "{:.0f}", "", "noise"),
    ("TOT width at 1 PE, 180 ns after PRE, ns", "tot.width_1pe_ns", "{:.1f}", "", "tot"),
    ("TOT width at 200 PE, ns", "tot.width_200pe_ns", "{:.0f}", "", "tot"),
    ("TOT width at 4000 PE, ns", "tot.width_4000pe_ns", "{:.0f}", "", "tot"),
    ("Least INP at 4000 PE, V", "tot.inp_min_v", "{:.3f}", "0", "tot"),
    ("Overload recovery after 4000 PE, us", "row:overload_recovery", "{:.2f}", "1", "recovery"),
    ("Phase margin, degrees", "row:stability", "{:.1f}", "60", "stability"),
    ("Bias start-up from 0 V, us", "row:startup", "{:.1f}", "20", "startup"),
    ("Model threshold against transistors, %", "row:model_agreement", "{:.3f}", "3", "model"),
]


def read_values(folder):
    rows = {}
    with open(folder / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return rows


def bench_figure(folder, bench, name, corner):
    run = folder / "spec" / bench / corner
    logs = sorted(run.glob("*.log")) if run.is_dir() else []
    for log in logs:
        for key, value in LINE.findall(log.read_text(errors="replace")):
            if key == name:
                return float(value)
    return None


def figure(folder, rows, source, corner):
    if "/" in source:
        source, divisor = source.split("/")
        value = figure(folder, rows, source, corner)
        return None if value is None else value / float(divisor)
    if source.startswith("row:"):
        for where, value in rows.get(source[4:], []):
            if where == corner:
                return value
        return None
    bench, name = source.split(".", 1)
    return bench_figure(folder, bench, name, corner)


def samples(rows, name):
    return [value for where, value in rows.get(name, []) if "sample" in where]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: results.py BUILD_DIR REVISION")
    folder = Path(sys.argv[1])
    revision = sys.argv[2]
    rows = read_values(folder)

    missing = []
    electrical = []
    for label, source, style, limit, bench in ELECTRICAL:
        values = {}
        for corner in CORNERS:
            value = figure(folder, rows, source, corner)
            if value is not None:
                values[corner] = value
            elif not (source.startswith("trim.") and corner == "ss_cold"):
                missing.append(f"{source} at {corner}")
        if not values:
            continue
        least = style.format(min(values.values()))
        most = style.format(max(values.values()))
        typical = style.format(values["tt"]) if "tt" in values else ""
        electrical.append((label, least, typical, most, limit, bench))

    lines = []
    for label, source, style, limit in TABLE:
        cells = []
        for corner in CORNERS:
            value = figure(folder, rows, source, corner)
            if value is None:
                cells.append("")
                if not (source.startswith("trim.") and corner == "ss_cold"):
                    missing.append(f"{source} at {corner}")
            else:
                cells.append(style.format(value))
        lines.append((label, *cells, limit))

    thresholds = samples(rows, "threshold_trimmed_worst")
    gains = samples(rows, "front_end_gain_low_seed")
    dnl = samples(rows, "dac_dnl")
    inl = samples(rows, "dac_inl")
    if not (thresholds and gains and dnl and inl):
        missing.append("seeded rows")
    if missing:
        sys.exit("results: the run has no " + ", ".join(missing))
    inside = sum(1 for value in thresholds if abs(value / 0.5 - 1) <= 0.05)
    lines.append(("Threshold after trim, 40 seeds, PE", "",
                  f"{min(thresholds):.3f} to {max(thresholds):.3f}", "", "0.475 to 0.525"))
    lines.append(("Seeds within 5% of 0.5 PE", "", f"{inside} of {len(thresholds)}", "",
                  "39 of 40"))
    lines.append(("Least seed's front-end gain / nominal", "", f"{min(gains):.3f}", "", "0.85"))
    lines.append(("DAC worst abs DNL / INL, LSB", "", f"{max(dnl):.3f} / {max(inl):.3f}", "",
                  "0.5 / 0.25"))

    print(f".. generated by doc/results.py from the whole signoff run of revision {revision}")
    print()
    print("Electrical characteristics")
    print("~~~~~~~~~~~~~~~~~~~~~~~~~~")
    print()
    table(ELECTRICAL_HEAD, electrical)
    print()
    print("Figures at each corner")
    print("~~~~~~~~~~~~~~~~~~~~~~")
    print()
    table(HEAD, lines)


def table(head, lines):
    widths = [max(len(line[column]) for line in lines + [head]) for column in range(len(head))]
    rule = " ".join("=" * width for width in widths)
    print(rule)
    print(" ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip())
    print(rule)
    for line in lines:
        print(" ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    print(rule)


HEAD = ("Figure", "tt", "ss_cold", "ff_hot", "Limit")
ELECTRICAL_HEAD = ("Parameter", "Min", "Typ", "Max", "Limit", "Bench")

if __name__ == "__main__":
    main()
