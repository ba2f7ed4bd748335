#!/usr/bin/env python3
"""Period model over the sensor range"""

import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import bench
import measure
import pitcap

CAPACITANCES_PF = range(2, 21)


def period_at(job):
    """Model period in us at one capacitance, from the block runs of a finished model bench."""
    run, out, c_pf = job
    conveyor = (run / "conveyor.log").read_text()
    sense = (run / "sense.log").read_text()
    vdd = vdd_of(run)
    sensor = pitcap.Sensor(c=c_pf * 1e-12)
    blocks = bench.model_at(out, str(run / "header.spice"), str(run / "cells.spice"), vdd, sensor, conveyor, sense,
                            tag=f"_{c_pf}p")
    return c_pf, pitcap.period(blocks, sensor)[0] * 1e6


def vdd_of(run):
    """The supply that the run's header sets."""
    for line in (run / "header.spice").read_text().splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise pitcap.BadFigure(f"{run / 'header.spice'} sets no vdd")


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} MODEL_RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    run, out = Path(argv[1]).resolve(), Path(argv[2]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(bench.SPICEINIT)

    # one comparator run and one switching run at each capacitance
    jobs = [(run, out, c) for c in CAPACITANCES_PF]
    with ProcessPoolExecutor(max_workers=6) as pool:
        points = dict(pool.map(period_at, jobs))

    # endpoint INL over the whole range
    inl, gain = measure.endpoint_inl(points)
    for c_pf in CAPACITANCES_PF:
        print(f"period_{c_pf}p_us = {points[c_pf]:.6g}")
    print(f"inl_pct = {inl:.6g}")
    print(f"gain_us_per_pf = {gain:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, pitcap.BadFigure, measure.BadLog) as error:
        print(f"error: model sweep: {error}", file=sys.stderr)
        sys.exit(1)
