#!/usr/bin/env python3
"""Plot the settled period and its INL over sensor capacitance from inl bench logs."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CORNERS = ("typical", "slow", "fast")


def main(argv):
    runs = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/pitcap/spec/inl"
    label = argv[2] if len(argv) > 2 else "signoff run signoff/pitcap.toml"
    output = ROOT / "doc/period.png"

    # read the seven settled periods of each corner
    curves = {}
    for corner in CORNERS:
        log = runs / corner / "run.log"
        print(f"reading {log}")
        curves[corner] = measure.periods(log.read_text(), {c: f"period_{c}p_us" for c in measure.SENSOR_PF})

    # plot period and endpoint-fit error side by side
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, points in curves.items():
        caps = sorted(points)
        inl, gain = measure.endpoint_inl(points)
        line = [points[caps[0]] + gain * (c - caps[0]) for c in caps]
        span = points[caps[-1]] - points[caps[0]]
        left.plot(caps, [points[c] for c in caps], "o-", label=f"{corner}, {gain:.3f} us/pF")
        right.plot(caps, [100 * (points[c] - fit) / span for c, fit in zip(caps, line)], "o-",
                   label=f"{corner}, INL {inl:.2f}%")
    left.set(xlabel="sensor capacitance (pF)", ylabel="period (us)")
    right.set(xlabel="sensor capacitance (pF)", ylabel="error from endpoint line (% of span)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(f"pitcap period, schematic, from {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
