#!/usr/bin/env python3
"""Period figures from a bench log: endpoint INL, gain, supply shift and period jitter."""

import math
import os
import re
import sys
from pathlib import Path

SENSOR_PF = (2, 3, 5, 8, 12, 16, 20)
SUPPLY_V = (1.1, 1.2, 1.3)
NOMINAL_V = 1.2

LINE = re.compile(r"^\s*(period_[0-9a-z]+_us)\s*=\s*(.*?)\s*$", re.M)


class BadLog(ValueError):
    """A bench log that lacks a point, or holds one that is not a period."""


def periods(text, names):
    """{key: period in us} for each {key: figure name}; every name must appear once, positive and finite."""
    found = {}
    for name, value in LINE.findall(text):
        if name in found:
            raise BadLog(f"{name} is printed twice")
        found[name] = value
    result = {}
    for key, name in names.items():
        if name not in found:
            raise BadLog(f"{name} is missing")
        try:
            value = float(found[name])
        except ValueError:
            raise BadLog(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise BadLog(f"{name} = {value} is not a period")
        result[key] = value
    return result


def endpoint_inl(points):
    """(INL in % of span, gain in us/pF) of {C in pF: T in us}, against the line through the end points."""
    if len(points) < 3:
        raise BadLog("an endpoint fit needs at least three points")
    caps = sorted(points)
    low, high = caps[0], caps[-1]
    span = points[high] - points[low]
    if span <= 0:
        raise BadLog(f"the period does not grow from {low} pF to {high} pF")
    gain = span / (high - low)
    worst = max(abs(points[c] - points[low] - gain * (c - low)) for c in caps)
    return 100 * worst / span, gain


def supply_shift(points, nominal=NOMINAL_V):
    """Largest minus smallest period over {VDD: T}, in % of the period at the nominal supply."""
    if nominal not in points or len(points) < 2:
        raise BadLog(f"the supply sweep needs {nominal} V and at least one other point")
    return 100 * (max(points.values()) - min(points.values())) / points[nominal]


def inl_figures(text):
    points = periods(text, {c: f"period_{c}p_us" for c in SENSOR_PF})
    inl, gain = endpoint_inl(points)
    return {"inl_pct": inl, "gain_us_per_pf": gain}


def supply_figures(text):
    points = periods(text, {v: f"period_1v{round(10 * v) - 10}_us" for v in SUPPLY_V})
    return {"period_shift_pct": supply_shift(points)}


def spectrum(text):
    """(frequencies in Hz, densities) of a two-column wrdata file, rising in frequency."""
    rows = []
    for number, line in enumerate(text.strip().split("\n"), 1):
        try:
            frequency, density = map(float, line.split())
        except ValueError:
            raise BadLog(f"line {number} of the noise spectrum is not two numbers: {line!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(density)) or density < 0 or rows and frequency <= rows[-1][0]:
            raise BadLog(f"line {number} of the noise spectrum is out of order or not a density: {line!r}")
        rows.append((frequency, density))
    if len(rows) < 10:
        raise BadLog(f"the noise spectrum has {len(rows)} points, too few to integrate")
    return [row[0] for row in rows], [row[1] for row in rows]


def ramp_charge_sigma(frequencies, current_density, ramp_s):
    """Rms charge error of a current integrated on a capacitor for ramp_s, from its one-sided density in A/rtHz."""
    def weighted(f, density):
        window = ramp_s if f * ramp_s < 1e-6 else math.sin(math.pi * f * ramp_s) / (math.pi * f)
        return density ** 2 * window ** 2

    points = [weighted(f, d) for f, d in zip(frequencies, current_density)]
    area = sum((f2 - f1) * (p1 + p2) / 2 for f1, f2, p1, p2 in zip(frequencies, frequencies[1:], points, points[1:]))
    return math.sqrt(area)


def period_jitter_ppm(frequencies, densities, current_a, sensor_f, window_v):
    """Rms period jitter in ppm from the noise densities (A/rtHz) of the charging and the discharging current."""
    charge = sensor_f * window_v
    ramp_s = charge / current_a
    sigmas = [ramp_charge_sigma(frequencies, density, ramp_s) for density in densities]
    return 1e6 * math.hypot(*sigmas) / (2 * charge)


def figure(text, name):
    """The one positive value printed as 'name = number'."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BadLog(f"{name} is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BadLog(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BadLog(f"{name} = {value} is out of range")
    return value


def jitter_figures(folder):
    """Period jitter at 10 pF from the output noise of Z+ and Z- across the bench's noiseless load."""
    text = (folder / "run.log").read_text()
    current = figure(text, "jitter_current_ua") * 1e-6
    load = figure(text, "jitter_load_ohm")
    supply = figure(text, "jitter_supply_v")
    spectra = [spectrum((folder / f"noise_{output}.txt").read_text()) for output in ("zp", "zn")]
    if spectra[0][0] != spectra[1][0]:
        raise BadLog("the two noise spectra have different frequencies")
    densities = [[volts / load for volts in spectrum_volts] for _, spectrum_volts in spectra]
    return {"jitter_ppm": period_jitter_ppm(spectra[0][0], densities, current, 10e-12, 0.25 * supply)}


FIGURES = {"inl": inl_figures, "supply": supply_figures}
FOLDER_FIGURES = {"jitter": jitter_figures}


def main(argv):
    kinds = {**FIGURES, **FOLDER_FIGURES}
    if len(argv) not in (2, 3) or argv[1] not in kinds:
        print(f"usage: {argv[0]} {'|'.join(kinds)} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] in FIGURES:
            found = FIGURES[argv[1]]((folder / "run.log").read_text())
        else:
            found = FOLDER_FIGURES[argv[1]](folder)
    except (OSError, BadLog) as error:
        print(f"error: {argv[1]} figures from {folder}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
