#!/usr/bin/env python3
"""Supply shift over mismatch dies"""
import math
import sys
from pathlib import Path

from measure import BadLog, figure

FIGURE = "period_shift_pct"
LIMIT_PCT = 1.0


class BadRun(Exception):
    pass


def shift_of(log_text, name):
    """The one period_shift_pct that a die's post log prints."""
    try:
        return figure(log_text, FIGURE)
    except BadLog as error:
        raise BadRun(f"{name}: {error}") from None


def dies(folder):
    """{corner: {die: shift}} from the sample folders of one supply run."""
    folder = Path(folder)
    found = {}
    for die in sorted(folder.glob("*_sample_*")):
        corner = die.name.rsplit("_sample_", 1)[0]
        log = die / "post.log"
        if not log.is_file():
            raise BadRun(f"{die.name}: no post.log")
        found.setdefault(corner, {})[die.name] = shift_of(log.read_text(), die.name)
    if not found:
        raise BadRun(f"{folder}: no mismatch samples")
    return found


def summary(shifts):
    """Count, mean, sample sigma, mean plus three sigma, worst die and dies over the limit."""
    if len(shifts) < 2:
        raise BadRun("fewer than two dies")
    values = list(shifts.values())
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(shifts, key=shifts.get)
    return {"dies": len(values), "mean": mean, "sigma": sigma, "mean_3sigma": mean + 3 * sigma,
            "worst_die": worst, "worst": shifts[worst], "over": sum(value > LIMIT_PCT for value in values)}


def main(argv):
    if len(argv) < 2:
        print(f"usage: {argv[0]} SUPPLY_RUN_FOLDER...", file=sys.stderr)
        return 2
    try:
        for folder in argv[1:]:
            print(f"reading {folder}")
            for corner, shifts in dies(folder).items():
                result = summary(shifts)
                print(f"{corner}: {result['dies']} dies, mean {result['mean']:.3f}%, sigma {result['sigma']:.3f}%, "
                      f"mean plus 3 sigma {result['mean_3sigma']:.3f}%, worst {result['worst']:.3f}% "
                      f"({result['worst_die']}), {result['over']} over {LIMIT_PCT}%")
    except (OSError, BadRun) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
