"""Tests of the period figures taken from bench logs."""

import math
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "benches"))

import measure  # noqa: E402


def log_of(points, name="period_{}p_us"):
    return "".join(f"{name.format(key)} = {value}\n" for key, value in points.items())


def straight(c):
    return 0.6 * c + 0.4


def test_straight_line_has_no_inl_and_its_slope_as_gain():
    text = log_of({c: straight(c) for c in measure.SENSOR_PF})
    found = measure.inl_figures(text)
    assert found["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert found["gain_us_per_pf"] == pytest.approx(0.6)


def test_bow_at_one_point_gives_its_share_of_span():
    points = {c: straight(c) for c in measure.SENSOR_PF}
    points[8] += 0.054
    found = measure.inl_figures(log_of(points))
    assert found["inl_pct"] == pytest.approx(100 * 0.054 / (0.6 * 18))
    assert found["gain_us_per_pf"] == pytest.approx(0.6)


@pytest.mark.parametrize("first, second", [(0.03, -0.05), (-0.05, 0.03)])
def test_worst_deviation_is_taken_in_either_order(first, second):
    points = {c: straight(c) for c in measure.SENSOR_PF}
    points[5] += first
    points[12] += second
    inl, _ = measure.endpoint_inl(points)
    assert inl == pytest.approx(100 * 0.05 / (0.6 * 18))


def test_falling_period_is_refused():
    points = {c: 20 - straight(c) for c in measure.SENSOR_PF}
    with pytest.raises(measure.BadLog):
        measure.inl_figures(log_of(points))


@pytest.mark.parametrize("periods, shift", [
    ({"1": 6.00, "2": 6.03, "3": 6.06}, 100 * 0.06 / 6.03),
    ({"1": 6.06, "2": 6.03, "3": 6.00}, 100 * 0.06 / 6.03),
    ({"1": 6.00, "2": 6.06, "3": 6.03}, 100 * 0.06 / 6.06),
])
def test_supply_shift_spans_largest_to_smallest_over_nominal(periods, shift):
    found = measure.supply_figures(log_of(periods, "period_1v{}_us"))
    assert found["period_shift_pct"] == pytest.approx(shift)


def test_bench_log_case_gives_known_figures():
    text = (HERE / "cases" / "inl_run.log").read_text()
    found = measure.inl_figures(text)
    assert found["inl_pct"] == pytest.approx(100 * 0.02 / (0.6 * 18), rel=1e-4)
    assert found["gain_us_per_pf"] == pytest.approx(0.6, rel=1e-4)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("period_8p_us = 5.2\n", ""),
    lambda text: text.replace("period_8p_us = 5.2", "period_8p_us = failed"),
    lambda text: text.replace("period_8p_us = 5.2", "period_8p_us = 5.2.1"),
    lambda text: text.replace("period_8p_us = 5.2", "period_8p_us = -5.2"),
    lambda text: text.replace("period_8p_us = 5.2", "period_8p_us = nan"),
    lambda text: text + "period_3p_us = 2.2\n",
    lambda text: "",
])
def test_missing_or_garbled_point_fails(damage):
    text = log_of({c: straight(c) for c in measure.SENSOR_PF})
    assert "period_8p_us = 5.2\n" in text
    with pytest.raises(measure.BadLog):
        measure.inl_figures(damage(text))


def test_supply_sweep_without_nominal_fails():
    with pytest.raises(measure.BadLog):
        measure.supply_figures(log_of({"1": 6.0, "3": 6.1}, "period_1v{}_us"))


def test_command_fails_on_a_missing_log(tmp_path, capsys):
    assert measure.main(["measure.py", "inl", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_of({"1": 6.00, "2": 6.03, "3": 6.06}, "period_1v{}_us"))
    assert measure.main(["measure.py", "supply", str(tmp_path)]) == 0
    assert capsys.readouterr().out == f"period_shift_pct = {100 * 0.06 / 6.03:.6g}\n"


def log_grid(low=1.0, high=1e10, per_decade=200):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def test_white_current_on_a_ramp_gives_shot_noise_charge():
    # 2qI integrated for tau has variance q I tau, the charge of the ramp times q
    charge, current = 3e-12, 1.1e-6
    tau = charge / current
    frequencies = log_grid()
    density = [math.sqrt(2 * 1.602e-19 * current)] * len(frequencies)
    sigma = measure.ramp_charge_sigma(frequencies, density, tau)
    assert sigma == pytest.approx(math.sqrt(1.602e-19 * charge), rel=0.02)


def test_shot_noise_period_jitter_matches_the_floor():
    # one weak-inversion device on each ramp of 3 pC: sqrt(q/Q)/sqrt(2), about 163 ppm
    current = 1.1e-6
    frequencies = log_grid()
    density = [math.sqrt(2 * 1.602e-19 * current)] * len(frequencies)
    ppm = measure.period_jitter_ppm(frequencies, [density, density], current, 10e-12, 0.3)
    assert ppm == pytest.approx(1e6 * math.sqrt(1.602e-19 / 3e-12) / math.sqrt(2), rel=0.02)


@pytest.mark.parametrize("louder", [0, 1])
def test_either_ramp_may_carry_the_larger_noise(louder):
    current = 1.1e-6
    frequencies = log_grid()
    quiet = [1e-13] * len(frequencies)
    loud = [3e-13] * len(frequencies)
    densities = [quiet, quiet]
    densities[louder] = loud
    ppm = measure.period_jitter_ppm(frequencies, densities, current, 10e-12, 0.3)
    alone = measure.period_jitter_ppm(frequencies, [loud, [0.0] * len(frequencies)], current, 10e-12, 0.3)
    assert ppm == pytest.approx(alone * math.sqrt(10) / 3, rel=1e-6)


def write_jitter_case(folder, densities=(1e-9, 2e-9), log=None):
    folder.mkdir(exist_ok=True)
    frequencies = log_grid(10, 1e8, 20)
    for output, volts in zip(("zp", "zn"), densities):
        (folder / f"noise_{output}.txt").write_text("".join(f" {f:.8e}  {volts:.8e}\n" for f in frequencies))
    (folder / "run.log").write_text(log if log is not None else
                                    "jitter_current_ua = 1.1\njitter_load_ohm = 10000\njitter_supply_v = 1.2\n")


def test_jitter_figure_from_a_run_folder(tmp_path):
    write_jitter_case(tmp_path)
    found = measure.jitter_figures(tmp_path)
    # white current densities of 1e-13 and 2e-13 A/rtHz, 3 pC ramps at 1.1 uA
    tau = 3e-12 / 1.1e-6
    expected = 1e6 * math.sqrt((1e-26 + 4e-26) * tau / 2) / 6e-12
    assert found["jitter_ppm"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("damage", ["no log line", "garbled spectrum", "short spectrum", "missing spectrum"])
def test_jitter_refuses_a_damaged_run_folder(tmp_path, damage):
    write_jitter_case(tmp_path, log="jitter_current_ua = 1.1\njitter_supply_v = 1.2\n" if damage == "no log line" else None)
    spectrum = tmp_path / "noise_zn.txt"
    if damage == "garbled spectrum":
        spectrum.write_text(spectrum.read_text().replace("e+03", "e+0x", 1))
    elif damage == "short spectrum":
        spectrum.write_text("".join(spectrum.read_text().splitlines(True)[:5]))
    elif damage == "missing spectrum":
        spectrum.unlink()
    with pytest.raises((measure.BadLog, OSError)):
        measure.jitter_figures(tmp_path)
