"""Tests of the period jitter split by noise source."""

import math
import struct
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "benches"))

import jitter_sources as js  # noqa: E402

CHARGE_E = 1.602176634e-19
CURRENT = 1.1e-6
CHARGE = 3e-12
RAMP = CHARGE / CURRENT


def grid(low=10.0, high=1e8, per_decade=20):
    count = round(per_decade * math.log10(high / low))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def ramp_ppm(variance):
    return 1e6 * math.sqrt(variance) / (2 * CHARGE)


def log_integral(function, low, high, per_decade=4000):
    """Midpoint sum on a fine log grid, independent of the split's own weights."""
    count = round(per_decade * math.log10(high / low))
    edges = [low * 10 ** (k / per_decade) for k in range(count + 1)]
    return sum(function(math.sqrt(a * b)) * (b - a) for a, b in zip(edges, edges[1:]))


# ramp weighting

def test_white_current_on_each_ramp_gives_the_shot_floor():
    # 2qI on each ramp, uncorrelated: sqrt(q / 2Q), about 163 ppm for 3 pC
    frequencies = grid()
    weights = js.ramp_weights(frequencies, RAMP, 10)
    shot = [2 * CHARGE_E * CURRENT] * len(frequencies)
    unchopped, chopped, _ = js.ramp_variances(shot, shot, [2 * p for p in shot], weights)
    floor = 1e6 * math.sqrt(CHARGE_E / (2 * CHARGE))
    assert ramp_ppm(unchopped) == pytest.approx(floor, rel=0.02)
    assert ramp_ppm(chopped) == pytest.approx(floor, rel=0.02)


def test_white_noise_common_to_both_ramps_is_not_moved_by_the_chopper():
    frequencies = grid()
    weights = js.ramp_weights(frequencies, RAMP, 10)
    shot = [2 * CHARGE_E * CURRENT] * len(frequencies)
    unchopped, chopped, _ = js.ramp_variances(shot, shot, [4 * p for p in shot], weights)
    assert ramp_ppm(unchopped) == pytest.approx(1e6 * math.sqrt(CHARGE_E / (2 * CHARGE)), rel=0.02)
    assert chopped == pytest.approx(unchopped, rel=0.03)


def test_flicker_common_to_both_ramps_cancels_when_chopped():
    # K/f on both ramps in phase: one 2 tau window unchopped, 4 sin^4 of the ramp window chopped
    level = 1e-22
    frequencies = grid()
    weights = js.ramp_weights(frequencies, RAMP, 10)
    flicker = [level / f for f in frequencies]
    unchopped, chopped, _ = js.ramp_variances(flicker, flicker, [4 * p for p in flicker], weights)
    whole = log_integral(lambda f: level / f * (math.sin(2 * math.pi * f * RAMP) / (math.pi * f)) ** 2, 10, 1e8)
    split = log_integral(lambda f: level / f * 4 * math.sin(math.pi * f * RAMP) ** 4 / (math.pi * f) ** 2, 10, 1e8)
    assert unchopped == pytest.approx(whole, rel=0.02)
    assert chopped == pytest.approx(split, rel=0.02)
    assert chopped < 0.1 * unchopped


def test_flicker_in_opposite_phase_swaps_the_columns():
    level = 1e-22
    frequencies = grid()
    weights = js.ramp_weights(frequencies, RAMP, 10)
    flicker = [level / f for f in frequencies]
    same = js.ramp_variances(flicker, flicker, [4 * p for p in flicker], weights)
    opposite = js.ramp_variances(flicker, flicker, [0.0] * len(flicker), weights)
    assert opposite[0] == pytest.approx(same[1], rel=1e-9)
    assert opposite[1] == pytest.approx(same[0], rel=1e-9)


def test_noise_below_the_lower_limit_is_left_out():
    frequencies = grid(1, 1e8)
    shot = [2 * CHARGE_E * CURRENT if f < 9 else 0.0 for f in frequencies]
    unchopped, _, _ = js.ramp_variances(shot, shot, [2 * p for p in shot], js.ramp_weights(frequencies, RAMP, 10))
    assert unchopped == 0


# trip weighting

def band_edge(frequencies, top=1e6):
    """Width of a flat density that ends at top, falling linearly to the next grid point."""
    above = next(f for f in frequencies if f > top * (1 + 1e-9))
    return (top + above) / 2


@pytest.mark.parametrize("upper, factor", [(False, 2.0), (True, math.sqrt(2))])
def test_trip_noise_counts_twice_at_the_lower_tap_and_at_both_ends_at_the_upper(upper, factor):
    # white 100 nV/rtHz up to 1 MHz, about 100 uV rms; the lower trip turns both ramps
    frequencies = grid()
    weights = js.trip_weights(frequencies, 2 * RAMP, 10)
    density = [1e-14 if f <= 1e6 * (1 + 1e-9) else 0.0 for f in frequencies]
    rms = math.sqrt(js.trip_variance(density, weights, upper))
    assert rms == pytest.approx(factor * math.sqrt(1e-14 * band_edge(frequencies)), rel=0.02)


def test_slow_drift_of_the_upper_tap_widens_the_window_at_both_ends():
    frequencies = grid()
    weights = js.trip_weights(frequencies, 2 * RAMP, 10)
    density = [1e-14 if f <= 100 else 0.0 for f in frequencies]
    upper = js.trip_variance(density, weights, upper=True)
    lower = js.trip_variance(density, weights, upper=False)
    assert upper == pytest.approx(lower, rel=1e-3)


@pytest.mark.parametrize("pair, comparators", [(300.0, 500.0), (500.0, 300.0)])
def test_largest_group_is_found_in_either_order(pair, comparators):
    figures = {"pair_chopped_ppm": pair, "comparators_chopped_ppm": comparators, "rx_chopped_ppm": 80.0,
               "total_chopped_ppm": 600.0}
    assert js.largest(figures) == ("pair" if pair > comparators else "comparators")


# raw files

def raw_text(names, rows):
    header = "".join(f"\t{k}\t{name}\tvoltage-density\n" for k, name in enumerate(names))
    return (f"Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n{header}")


def write_binary_raw(path, names, rows):
    values = [value for row in rows for value in row]
    path.write_bytes((raw_text(names, rows) + "Binary:\n").encode() + struct.pack(f"<{len(values)}d", *values))


def write_ascii_raw(path, names, rows):
    body = "".join(f" {k}\t" + "\n\t".join(f"{v:.15e}" for v in row) + "\n" for k, row in enumerate(rows))
    path.write_text(raw_text(names, rows) + "Values:\n" + body)


@pytest.mark.parametrize("writer", [write_binary_raw, write_ascii_raw])
def test_raw_file_reads_back_in_both_formats(tmp_path, writer):
    rows = [[10.0 * (k + 1), 2.0 * k, -1.5] for k in range(4)]
    writer(tmp_path / "a.raw", ["frequency", "onoise_spectrum", "x"], rows)
    names, columns = js.read_raw(tmp_path / "a.raw")
    assert names == ["frequency", "onoise_spectrum", "x"]
    assert columns["onoise_spectrum"] == [0.0, 2.0, 4.0, 6.0]
    assert columns["x"] == [-1.5] * 4


@pytest.mark.parametrize("damage", ["cut", "no section", "header", "nan", "word", "index"])
def test_damaged_raw_file_fails(tmp_path, damage):
    rows = [[10.0 * (k + 1), 1.0] for k in range(4)]
    path = tmp_path / "a.raw"
    if damage in ("cut", "nan"):
        if damage == "nan":
            rows[2][1] = float("nan")
        write_binary_raw(path, ["frequency", "onoise_spectrum"], rows)
        if damage == "cut":
            path.write_bytes(path.read_bytes()[:-9])
    else:
        write_ascii_raw(path, ["frequency", "onoise_spectrum"], rows)
        text = path.read_text()
        text = {"no section": text.replace("Values:", "Data:"),
                "header": text.replace("No. Points: 4", "No. Points: four"),
                "word": text.replace("1.000000000000000e+00", "garbled", 1),
                "index": text.replace(" 2\t", " 5\t")}[damage]
        path.write_text(text)
    with pytest.raises(js.BadRun):
        js.read_raw(path)


def test_generators_must_add_up_to_the_total(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_r.xrx.xr1.rbody", "onoise_r.xrx.xr1.rbody_thermal",
             "onoise_r.xrx.xr1.rbody_1overf"]
    frequencies = grid()
    full = [[f, 5.0, 5.0, 3.0, 4.0] for f in frequencies]
    js.generators(names, dict(zip(names, map(list, zip(*full)))), "full")
    missing = [[f, 5.0, 5.0, 3.0, 0.0] for f in frequencies]
    with pytest.raises(js.BadRun):
        js.generators(names, dict(zip(names, map(list, zip(*missing)))), "missing")


def test_device_paths_keep_cell_and_element():
    assert js.instance_of(js.device_path("onoise.m.xccii.x12.msky130_fd_pr__pfet_01v8_lvt")) == "xccii.x12"
    assert js.instance_of(js.device_path("onoise_r.xccii.x18.x0.rbody")) == "xccii.x18"
    assert js.instance_of(js.device_path("i(@m.xbias.xcopy1.msky130_fd_pr__nfet_01v8[id])")) == "xbias.xcopy1"
    assert js.instance_of(js.device_path("onoise_rib")) == "rib"


# netlist matching

SCHEMATIC = """* ccii
.subckt ccii VDD VSS IBC Y X
XM1 D1 IBC VSS Y sky130_fd_pr__nfet_01v8 w=20 l=20
XM2 D2 IBC VSS X sky130_fd_pr__nfet_01v8 w=20 l=20
XRS3 VDD D1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRS4 VDD D2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XM21 X D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XCC D2 X sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
"""

EXTRACTED = """* ccii, extracted
.subckt ccii VDD VSS IBC Y X
X0 d1 IBC VSS Y sky130_fd_pr__nfet_01v8 w=10 l=20
X1 d1 IBC VSS Y sky130_fd_pr__nfet_01v8 w=10 l=20
X2 VSS IBC d2 X sky130_fd_pr__nfet_01v8 w=20 l=20
X3 net_1 VDD VSS sky130_fd_pr__res_high_po_0p35 l=500
X4 d1 net_1 VSS sky130_fd_pr__res_high_po_0p35 l=500
X5 d2 VDD VSS sky130_fd_pr__res_high_po_0p35 l=1000
X6 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=500
X7 X d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
X8 d2 X sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw0 net_1 VSS 1e-16
.ends
"""

SMALL_GROUPS = {"pair": ("conveyor pair", "XM1 XM2"), "loads": ("loads", "XRS3 XRS4"),
                "outputs": ("outputs", "XM21 XCC"), "rx": ("RX", ""), "bias": ("bias", ""),
                "aid": ("other", ""), "taps": ("taps", ""), "comparators": ("comparators", "")}


def test_extracted_devices_map_to_their_schematic_names():
    found = js.match_devices(js.elements(SCHEMATIC, "ccii"), js.elements(EXTRACTED, "ccii"))
    assert found == {"x0": ["xm1"], "x1": ["xm1"], "x2": ["xm2"], "x3": ["xrs3"], "x4": ["xrs3"],
                     "x5": ["xrs4"], "x6": [], "x7": ["xm21"]}


def test_an_extracted_device_with_no_schematic_match_fails():
    extra = EXTRACTED.replace(".ends", "X9 d1 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends")
    with pytest.raises(js.BadRun):
        js.match_devices(js.elements(SCHEMATIC, "ccii"), js.elements(extra, "ccii"))


def test_a_schematic_device_in_no_group_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    groups = dict(SMALL_GROUPS, loads=("loads", "XRS3"))
    with pytest.raises(js.BadRun):
        js.device_map(tmp_path, SCHEMATIC, groups)


def test_the_real_conveyor_has_every_device_in_a_group():
    schematic = js.elements((HERE.parent / "cells" / "ccii.spice").read_text(), "ccii")
    places = {name: js.group_of_cell(name, js.GROUPS) for name, _, _, _ in schematic}
    assert places["xm1"] == ("pair", False)
    assert places["xmr"] == ("pair", False)
    assert places["xm9"] == ("second", True)
    assert places["xm7"] == ("second", True)
    assert places["xm12"] == ("second", False)
    assert places["xm11"] == ("second", False)
    assert places["xm21"] == ("outputs", False)
    assert places["xsq9a"] == ("aid", False)


# whole run folder

def write_run(folder, log=None, pair_density=1e-12, comparator_density=1e-7):
    """A run with white noise from M1 on both ramps, from RX on Z+ only, and from one comparator device."""
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    (folder / "run.log").write_text(log if log is not None else
                                    "sources_current_ua = 1.1\nsources_window_v = 0.3\nsources_load_ohm = 10000\n"
                                    "sources_sense_pf = 10\n")
    frequencies = grid(1, 1e8)
    load = 1e4
    pair = "onoise.m.xccii.x0.msky130_fd_pr__nfet_01v8"
    rx = "onoise_r.xrx.xr1.rbody"
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", pair, pair + ".id", rx, rx + "_thermal"]
    for run, (m1, r1) in {"zp": (1, 1), "zn": (1, 0), "sum": (2, 1)}.items():
        rows = []
        for f in frequencies:
            a, b = m1 * pair_density * load, r1 * 1e-13 * load
            rows.append([f, 1.0, math.hypot(a, b), a, a, b, b])
        write_binary_raw(folder / f"noise_{run}.raw", names, rows)
    comparator = "onoise.m.xcomplo.xp1.msky130_fd_pr__nfet_01v8_lvt"
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", comparator, comparator + ".id"]
    for run in ("lo", "hi"):
        gain = 1000.0
        rows = []
        for f in frequencies:
            density = comparator_density * gain if f <= 1e6 * (1 + 1e-9) and run == "lo" else 1e-3 * comparator_density
            rows.append([f, density / gain, density, density, density])
        write_binary_raw(folder / f"noise_{run}.raw", names, rows)
    current_names = ["i(@m.xccii.x0.msky130_fd_pr__nfet_01v8[id])", "i(@m.xccii.x1.msky130_fd_pr__nfet_01v8[id])",
                     "i(@r.xrx.xr1.rbody[i])"]
    write_binary_raw(folder / "op.raw", current_names, [[1e-7, 1e-7, -1.1e-6]])


def test_run_folder_gives_known_group_figures(tmp_path):
    write_run(tmp_path)
    result = js.split(tmp_path, SCHEMATIC, SMALL_GROUPS)
    figures = js.summary(result)
    charge = 10e-12 * 0.3
    ramp = charge / 1.1e-6
    # white 1 pA/rtHz on both ramps is 1e-24 * tau each; RX is 0.1 pA/rtHz on one ramp
    pair = 1e6 * math.sqrt(2 * 1e-24 * ramp / 2) / (2 * charge)
    rx = 1e6 * math.sqrt(1e-26 * ramp / 2) / (2 * charge)
    # 100 nV/rtHz to 1 MHz at the lower trip, counted twice, over twice the window
    trip = math.sqrt(1e-14 * band_edge(grid(1, 1e8)))
    comparators = 1e6 * 2 * trip / (2 * 0.3)
    assert figures["pair_unchopped_ppm"] == pytest.approx(pair, rel=0.03)
    assert figures["pair_chopped_ppm"] == pytest.approx(pair, rel=0.03)
    assert figures["rx_unchopped_ppm"] == pytest.approx(rx, rel=0.03)
    assert figures["comparators_unchopped_ppm"] == pytest.approx(comparators, rel=0.03)
    assert figures["trip_lo_uv"] == pytest.approx(1e6 * trip, rel=0.02)
    assert figures["trip_lo_bandwidth_mhz"] == pytest.approx(100, rel=0.01)
    assert result["currents"]["pair"] == pytest.approx(2e-7)
    assert result["currents"]["rx"] == pytest.approx(1.1e-6)
    assert js.largest(figures) == "comparators"


def test_run_folder_table_names_every_group(tmp_path):
    write_run(tmp_path)
    text = js.table(js.split(tmp_path, SCHEMATIC, SMALL_GROUPS))
    for title, _ in SMALL_GROUPS.values():
        assert f"| {title} |" in text


@pytest.mark.parametrize("damage", ["no current", "garbled window", "missing raw", "missing netlist",
                                    "foreign device", "flat comparator"])
def test_damaged_run_folder_fails(tmp_path, damage):
    log = None
    if damage == "no current":
        log = "sources_window_v = 0.3\nsources_load_ohm = 10000\nsources_sense_pf = 10\n"
    elif damage == "garbled window":
        log = "sources_current_ua = 1.1\nsources_window_v = 0.3.1\nsources_load_ohm = 10000\nsources_sense_pf = 10\n"
    write_run(tmp_path, log=log)
    if damage == "missing raw":
        (tmp_path / "noise_sum.raw").unlink()
    elif damage == "missing netlist":
        (tmp_path / "cells.spice").unlink()
    elif damage == "foreign device":
        (tmp_path / "cells.spice").write_text(EXTRACTED.replace("X7 X d2", "X7 X d1"))
    elif damage == "flat comparator":
        names, columns = js.read_raw(tmp_path / "noise_hi.raw")
        rows = [list(row) for row in zip(*(columns[name] for name in names))]
        for row in rows:
            row[1] = row[2]
        write_binary_raw(tmp_path / "noise_hi.raw", names, rows)
    with pytest.raises((js.BadRun, OSError)):
        js.split(tmp_path, SCHEMATIC, SMALL_GROUPS)


def test_command_fails_on_an_empty_folder(tmp_path, capsys):
    assert js.main(["jitter_sources.py", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err
