#!/usr/bin/env python3
"""Datasheet plots from sign-off logs."""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import results_table  # noqa: E402

WAVEFORMS = ("time", "v(pd)", "v(out)", "v(sense)", "v(xdut.x)", "v(xdut.vl)", "v(xdut.vh)")


BadRun = results_table.BadRun


def judged_values(folder):
    """{row: {where: value}} from the values.csv of a sign-off folder."""
    values = {}
    for row, where, value in results_table.judged_values(folder / "values.csv"):
        values.setdefault(row, {})[where] = value
    return values


def corners_of(values, row):
    """Corners at which a row was judged without further conditions."""
    if row not in values:
        raise BadRun(f"values.csv has no {row} row")
    return [where for where in values[row] if " " not in where and "," not in where]


def agree(found, judged, row, corner):
    """Refuse a log whose figure differs from what the sign-off judged."""
    if not math.isclose(found, judged, rel_tol=1e-3, abs_tol=1e-4):
        raise BadRun(f"{row} at {corner}: the log gives {found:.6g}, values.csv {judged:.6g}")


def read_log(folder, bench, corner):
    path = folder / bench / corner / "run.log"
    if not path.is_file():
        raise BadRun(f"{path} is missing")
    print(f"reading {path}")
    return path.read_text()


def inl_curves(folder, values):
    """{corner: {C in pF: period in us}} from the inl bench, checked against the inl row."""
    curves = {}
    for corner in corners_of(values, "inl"):
        text = read_log(folder, "inl", corner)
        points = measure.periods(text, {c: f"period_{c}p_us" for c in measure.SENSOR_PF})
        agree(measure.endpoint_inl(points)[0], values["inl"][corner], "inl", corner)
        curves[corner] = points
    if not curves:
        raise BadRun("values.csv holds the inl row at no corner")
    return curves


def supply_curves(folder, values):
    """{corner: {VDD: period in us}} from the supply bench, checked against the supply row."""
    curves = {}
    for corner in corners_of(values, "supply"):
        text = read_log(folder, "supply", corner)
        points = measure.periods(text, {v: f"period_1v{round(10 * v) - 10}_us" for v in measure.SUPPLY_V})
        agree(measure.supply_shift(points), values["supply"][corner], "supply", corner)
        curves[corner] = points
    if not curves:
        raise BadRun("values.csv holds the supply row at no corner")
    return curves


def rising_crossing(times, signal, level, after):
    """First time after a given time at which a signal rises through a level, interpolated."""
    for index in range(1, len(times)):
        if times[index] > after and signal[index - 1] < level <= signal[index]:
            step = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return times[index - 1] + step * (times[index] - times[index - 1])
    raise BadRun(f"the signal never rises through {level} after {after}")


def wakeup_waveforms(folder, corner):
    """({column: samples}, release in s, first edge in us) from the wakeup bench at one corner."""
    text = read_log(folder, "wakeup", corner)
    release = measure.figure(text, "release")
    first_edge = measure.figure(text, "first_edge_us")

    # read the waveform table
    path = folder / "wakeup" / corner / "wakeup.txt"
    if not path.is_file():
        raise BadRun(f"{path} is missing")
    print(f"reading {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if tuple(header) != WAVEFORMS:
        raise BadRun(f"{path} has columns {header}, not {list(WAVEFORMS)}")
    columns = {name: [] for name in WAVEFORMS}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise BadRun(f"{path} line {number} is not numbers: {line[:60]!r}") from None
        if len(row) != len(WAVEFORMS) or not all(map(math.isfinite, row)):
            raise BadRun(f"{path} line {number} does not hold {len(WAVEFORMS)} finite numbers")
        if columns["time"] and row[0] <= columns["time"][-1]:
            raise BadRun(f"{path} line {number}: time does not rise")
        for name, value in zip(WAVEFORMS, row):
            columns[name].append(value)
    if len(columns["time"]) < 100 or columns["time"][-1] < release + 1e-6 * first_edge:
        raise BadRun(f"{path} ends before the first output edge")

    # check the waveform against the figure that the bench measured
    supply = columns["v(pd)"][0]
    edge = rising_crossing(columns["time"], columns["v(out)"], supply / 2, release)
    agree((edge - release) * 1e6, first_edge, "first_edge_us", corner)
    return columns, release, first_edge


def draw_period(curves, label, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, points in curves.items():
        caps = sorted(points)
        inl, gain = measure.endpoint_inl(points)
        span = points[caps[-1]] - points[caps[0]]
        errors = [100 * (points[c] - points[caps[0]] - gain * (c - caps[0])) / span for c in caps]
        left.plot(caps, [points[c] for c in caps], "o-", markersize=3, label=f"{corner}, {gain:.3f} us/pF")
        right.plot(caps, errors, "o-", markersize=3, label=f"{corner}, INL {inl:.2f}%")
    left.set(xlabel="sensor capacitance (pF)", ylabel="settled period (us)")
    right.set(xlabel="sensor capacitance (pF)", ylabel="error from endpoint line (% of span)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(f"Period over sensor capacitance, conveyor extracted, other blocks schematic, {label}", fontsize=9)
    save(figure, output)


def draw_supply(curves, label, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, points in curves.items():
        supplies = sorted(points)
        nominal = points[measure.NOMINAL_V]
        shift = measure.supply_shift(points)
        left.plot(supplies, [points[v] for v in supplies], "o-", markersize=3, label=corner)
        right.plot(supplies, [100 * (points[v] / nominal - 1) for v in supplies], "o-", markersize=3,
                   label=f"{corner}, shift {shift:.2f}%")
    left.set(xlabel="VDD (V)", ylabel="settled period at 10 pF (us)")
    right.set(xlabel="VDD (V)", ylabel="change from 1.2 V (%)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(f"Period over supply, conveyor extracted, other blocks schematic, {label}", fontsize=9)
    save(figure, output)


def draw_wakeup(columns, release, first_edge, corner, label, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # show the release, the first edge and three periods after it
    stop = release + 1e-6 * (first_edge + 20)
    keep = [index for index, time in enumerate(columns["time"]) if time <= stop]
    time_us = [1e6 * columns["time"][index] for index in keep]

    def trace(name):
        return [columns[name][index] for index in keep]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 4.2), sharex=True, height_ratios=(1, 2))
    upper.plot(time_us, trace("v(pd)"), label="PD", color="tab:gray")
    upper.plot(time_us, trace("v(out)"), label="OUT", color="tab:blue")
    upper.set(ylabel="V")
    lower.plot(time_us, trace("v(sense)"), label="SENSE", color="tab:orange")
    lower.plot(time_us, trace("v(xdut.vh)"), "--", label="VH", color="tab:red", linewidth=0.8)
    lower.plot(time_us, trace("v(xdut.vl)"), "--", label="VL", color="tab:green", linewidth=0.8)
    lower.plot(time_us, trace("v(xdut.x)"), label="X", color="tab:purple")
    lower.set(xlabel="time (us)", ylabel="V")
    for axes in (upper, lower):
        axes.axvline(1e6 * release + first_edge, color="black", linewidth=0.6, linestyle=":")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="upper right", ncol=4)
    figure.suptitle(f"Wake-up at 10 pF, {corner}, first edge {first_edge:.2f} us after release\n"
                    f"conveyor extracted, other blocks schematic, {label}", fontsize=9)
    save(figure, output)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output} ({output.stat().st_size // 1024} kB)")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="spec folder of a whole-oscillator sign-off run")
    parser.add_argument("--run", required=True, help="the run that made the logs, for the titles")
    parser.add_argument("--wakeup", type=Path, help="spec folder that holds the wakeup waveforms, if another")
    parser.add_argument("--wakeup-run", help="the run that made the wakeup waveforms, if another")
    parser.add_argument("--corner", default="typical", help="corner of the wakeup plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv[1:])

    # read every input before drawing anything
    try:
        values = judged_values(arguments.folder)
        period = inl_curves(arguments.folder, values)
        supply = supply_curves(arguments.folder, values)
        wakeup = wakeup_waveforms(arguments.wakeup or arguments.folder, arguments.corner)
    except (OSError, BadRun, measure.BadLog) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # draw the plots
    draw_period(period, arguments.run, arguments.out / "period.png")
    draw_supply(supply, arguments.run, arguments.out / "supply.png")
    draw_wakeup(*wakeup, arguments.corner, arguments.wakeup_run or arguments.run, arguments.out / "wakeup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
