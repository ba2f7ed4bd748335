#!/usr/bin/env python3
"""Period model bench"""

import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import pitcap  # noqa: E402

SENSOR_F = 10e-12
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.M)


def figures(text, names):
    """{name: value} for each name, printed exactly once as a finite number."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(value)
    result = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise pitcap.BadFigure(f"{name} is printed {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise pitcap.BadFigure(f"{name} = {values[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise pitcap.BadFigure(f"{name} = {value} is not finite")
        result[name] = value
    return result


def listed_cells():
    """The blocks that the sign-off netlist carries."""
    with open(ROOT / "signoff" / "pitcap.toml", "rb") as file:
        return set(tomllib.load(file)["library"]["cells"])


def cell_file(name):
    """A file under cells/, empty where the sign-off netlist carries its block."""
    path = ROOT / "cells" / name
    return "" if path.stem in listed_cells() else path.read_text()


def top_level():
    """The pitcap subcircuit, with the files that it includes and the sign-off netlist lacks."""
    out = []
    for line in (ROOT / "cells" / "pitcap.spice").read_text().splitlines():
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        out.append(cell_file(include.group(1)) if include else line)
    return "\n".join(out)


def deck(bench, header, netlist, params=None):
    """A bench deck on the sign-off's header and netlist, with its own copies of cells dropped."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include and include.group(1) == "../cells/pitcap.spice":
            out.append(top_level())
        elif include and include.group(1).startswith("../cells/"):
            out.append(cell_file(include.group(1).removeprefix("../cells/")))
        elif include:
            out.append((ROOT / "benches" / include.group(1)).read_text())
        else:
            out.append(line)
    text = "\n".join(out) + "\n"
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(^\.param .*\b{name}=)\S+", rf"\g<1>{value:.6g}", text, flags=re.M)
        if count != 1:
            raise pitcap.BadFigure(f"parameter {name} is set {count} times in {bench}")
    return text


def simulate(folder, name, text):
    """Run one deck in the folder and return its log; a failed run stops the bench."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"model: running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*Error", log, re.M | re.I):
        raise pitcap.BadFigure(f"ngspice failed on {name}, see {name}.log")
    return log


def blocks_from(conveyor, comparator, sense, vdd):
    """Block figures in SI units from the three block logs."""
    c = figures(conveyor, ["model_y_v", "model_vl_v", "model_vh_v", "model_x_offset_mv", "model_rx_ohm",
                           "model_ix_ua", "model_zp_vl_ua", "model_zp_vh_ua", "model_zn_vl_ua", "model_zn_vh_ua"])
    k = figures(comparator, ["model_offset_lo_mv", "model_offset_hi_mv", "model_td_lo_ns", "model_td_hi_ns"])
    s = figures(sense, ["model_cp_pf"])
    return pitcap.Blocks(
        vdd=vdd, y=c["model_y_v"], vl=c["model_vl_v"], vh=c["model_vh_v"], x_offset=c["model_x_offset_mv"] * 1e-3,
        rx=c["model_rx_ohm"], ix=c["model_ix_ua"] * 1e-6,
        zp_vl=c["model_zp_vl_ua"] * 1e-6, zp_vh=c["model_zp_vh_ua"] * 1e-6,
        zn_vl=c["model_zn_vl_ua"] * 1e-6, zn_vh=c["model_zn_vh_ua"] * 1e-6,
        offset_lo=k["model_offset_lo_mv"] * 1e-3, offset_hi=k["model_offset_hi_mv"] * 1e-3,
        td_lo=k["model_td_lo_ns"] * 1e-9, td_hi=k["model_td_hi_ns"] * 1e-9, cp=s["model_cp_pf"] * 1e-12)


def block_runs(folder, header, netlist):
    """Logs of the decks that do not depend on the sensor."""
    conveyor = simulate(folder, "conveyor", deck("model_conveyor.sp", header, netlist))
    sense = simulate(folder, "sense", deck("model_sense.sp", header, netlist))
    return conveyor, sense


def model_at(folder, header, netlist, vdd, sensor, conveyor, sense, tag=""):
    """Block figures for one sensor, with its own comparator and switching runs."""
    partial = figures(conveyor, ["model_zp_vh_ua", "model_zn_vl_ua"])
    cp = figures(sense, ["model_cp_pf"])["model_cp_pf"] * 1e-12

    # comparators on the ramps that the conveyor gives
    slopes = {"slopelo": partial["model_zn_vl_ua"] * 1e-6 / (sensor.c + cp),
              "slopehi": partial["model_zp_vh_ua"] * 1e-6 / (sensor.c + cp)}
    comparator = simulate(folder, f"comparator{tag}", deck("model_comparator.sp", header, netlist, slopes))
    blocks = blocks_from(conveyor, comparator, sense, vdd)
    td_lo, td_hi = pitcap.delays_from_trip(blocks.td_lo, blocks.td_hi, blocks.offset_lo, blocks.offset_hi,
                                           slopes["slopelo"], slopes["slopehi"])
    blocks = replace(blocks, td_lo=td_lo, td_hi=td_hi)

    # conveyor currents as the switching sees them, along the swing that the DC figures predict
    _, first = pitcap.period(blocks, sensor)
    bottom, top = first["swing_bottom_v"], first["swing_top_v"]
    ramps = {"rampup": first["c_f"] * (top - bottom) / first["charging_a"],
             "rampdown": first["c_f"] * (top - bottom) / first["discharging_a"], "bottom": bottom, "top": top}
    switching = simulate(folder, f"switching{tag}", deck("model_switching.sp", header, netlist, ramps))
    charges = figures(switching, ["model_charge_up_c", "model_charge_down_c"])
    blocks = replace(
        blocks,
        switched_up=pitcap.switched_ratio(blocks, charges["model_charge_up_c"], ramps["rampup"], bottom, top, "up"),
        switched_down=pitcap.switched_ratio(blocks, charges["model_charge_down_c"], ramps["rampdown"], bottom, top, "down"))
    return blocks


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    sensor = pitcap.Sensor(c=SENSOR_F)

    # block figures
    conveyor, sense = block_runs(folder, header, netlist)
    blocks = model_at(folder, header, netlist, vdd, sensor, conveyor, sense)

    # model period, its error terms and its jitter
    model_s, used = pitcap.period(blocks, sensor)
    ideal_s, terms = pitcap.error_terms(blocks, sensor)
    spectra = [measure.spectrum((folder / f"noise_{side}.txt").read_text()) for side in ("zp", "zn")]
    if spectra[0][0] != spectra[1][0]:
        raise pitcap.BadFigure("the two noise spectra have different frequencies")
    densities = [[volts / 1e3 for volts in density] for _, density in spectra]
    jitter = measure.period_jitter_ppm(spectra[0][0], densities, used["charging_a"], used["c_f"], used["window_v"])

    # whole oscillator at 10 pF in the same run
    osc = simulate(folder, "osc", deck("osc.sp", header, netlist))
    osc_s = figures(osc, ["period_us"])["period_us"] * 1e-6
    if osc_s <= 0:
        raise pitcap.BadFigure(f"the oscillator period {osc_s} is not positive")

    print(f"model_period_us = {model_s * 1e6:.6g}")
    print(f"osc_period_us = {osc_s * 1e6:.6g}")
    print(f"period_error_pct = {100 * abs(model_s - osc_s) / osc_s:.6g}")
    print(f"ideal_period_us = {ideal_s * 1e6:.6g}")
    for term, value in terms.items():
        print(f"term_{term}_pct = {value:.6g}")
    print(f"model_jitter_ppm = {jitter:.6g}")
    for name in ("ratio_zp", "ratio_zn", "window_v"):
        print(f"model_{name} = {used[name]:.6g}")
    print(f"model_switched_up = {blocks.switched_up:.6g}")
    print(f"model_switched_down = {blocks.switched_down:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, pitcap.BadFigure, measure.BadLog) as error:
        print(f"error: model bench: {error}", file=sys.stderr)
        sys.exit(1)
