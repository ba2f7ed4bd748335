"""Tests of the datasheet plot inputs and the results table."""

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "doc"))

import plot_datasheet  # noqa: E402
import results_table  # noqa: E402

SENSOR_PF = (2, 3, 5, 8, 12, 16, 20)
HEADER = " ".join(plot_datasheet.WAVEFORMS)


def period(c, bow=0.0):
    return 0.6 * c + 0.4 + (bow if c == 8 else 0.0)


def write_run(folder, inl_judged=None, edge_us=10.0, logged_edge_us=10.0, header=HEADER):
    """A spec folder with inl and supply logs at two corners and a wakeup waveform at typical."""
    bows = {"typical": 0.054, "slow": 0.027}
    shifts = {"typical": (6.06, 6.03, 6.00), "slow": (7.00, 7.07, 7.01)}
    rows = ["row,where,value,unit,netlist"]
    for corner, bow in bows.items():
        inl = 100 * bow / (0.6 * 18)
        rows.append(f"inl,{corner},{inl if inl_judged is None else inl_judged},% of span,schematic")
        log = folder / "inl" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("".join(f"period_{c}p_us = {period(c, bow)}\n" for c in SENSOR_PF))
        low, nominal, high = shifts[corner]
        shift = 100 * (max(shifts[corner]) - min(shifts[corner])) / nominal
        rows.append(f"supply,{corner},{shift},%,schematic")
        log = folder / "supply" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"period_1v1_us = {low}\nperiod_1v2_us = {nominal}\nperiod_1v3_us = {high}\n")
    rows.append("phase_margin,typical csense=2p,65,deg,schematic")
    (folder / "values.csv").write_text("\n".join(rows) + "\n")

    # OUT rises edge_us after a release at 5 us, then toggles every 3 us
    wakeup = folder / "wakeup" / "typical"
    wakeup.mkdir(parents=True)
    (wakeup / "run.log").write_text(f"release             =   5.00000e-06\nfirst_edge_us       =  {logged_edge_us:.5e}\n")
    lines = [header]
    for step in range(4001):
        time = step * 10e-9
        edges = (time - 5e-6 - edge_us * 1e-6) // 3e-6
        out = 1.2 if time >= 5e-6 + edge_us * 1e-6 and edges % 2 == 0 else 0.0
        pd = 1.2 if time < 5e-6 else 0.0
        lines.append(f"{time:.6e} {pd} {out} 0.7 0.18 0.6 0.9")
    (wakeup / "wakeup.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_curves_come_from_each_corner_log(tmp_path):
    folder = write_run(tmp_path)
    values = plot_datasheet.judged_values(folder)
    curves = plot_datasheet.inl_curves(folder, values)
    assert sorted(curves) == ["slow", "typical"]
    assert curves["typical"][8] == pytest.approx(period(8, 0.054))
    supply = plot_datasheet.supply_curves(folder, values)
    assert supply["slow"] == {1.1: 7.00, 1.2: 7.07, 1.3: 7.01}


def test_wakeup_edge_is_found_in_the_waveform(tmp_path):
    folder = write_run(tmp_path, edge_us=12.0, logged_edge_us=12.0)
    columns, release, first_edge = plot_datasheet.wakeup_waveforms(folder, "typical")
    assert release == pytest.approx(5e-6)
    assert first_edge == pytest.approx(12.0)
    assert len(columns["v(out)"]) == 4001


@pytest.mark.parametrize("judged", [2 * 100 * 0.054 / 10.8, 0.5 * 100 * 0.054 / 10.8])
def test_log_that_disagrees_with_the_judged_inl_fails(tmp_path, judged):
    folder = write_run(tmp_path, inl_judged=judged)
    with pytest.raises(plot_datasheet.BadRun):
        plot_datasheet.inl_curves(folder, plot_datasheet.judged_values(folder))


@pytest.mark.parametrize("edge_us, logged_edge_us", [(10.0, 13.0), (13.0, 10.0)])
def test_waveform_that_disagrees_with_the_first_edge_fails(tmp_path, edge_us, logged_edge_us):
    folder = write_run(tmp_path, edge_us=edge_us, logged_edge_us=logged_edge_us)
    with pytest.raises(plot_datasheet.BadRun):
        plot_datasheet.wakeup_waveforms(folder, "typical")


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "values.csv").unlink(),
    lambda folder: (folder / "values.csv").write_text("row,where\ninl,typical\n"),
    lambda folder: (folder / "values.csv").write_text("row,where,value\ninl,typical,failed\n"),
    lambda folder: (folder / "inl" / "slow" / "run.log").unlink(),
    lambda folder: (folder / "inl" / "slow" / "run.log").write_text("period_2p_us = 1.6\n"),
    lambda folder: (folder / "supply" / "typical" / "run.log").write_text("period_1v2_us = failed\n"),
    lambda folder: (folder / "wakeup" / "typical" / "wakeup.txt").unlink(),
    lambda folder: (folder / "wakeup" / "typical" / "wakeup.txt").write_text(HEADER + "\n0 1.2 0\n"),
    lambda folder: (folder / "wakeup" / "typical" / "run.log").write_text("release = 5e-6\n"),
])
def test_missing_or_garbled_input_fails_and_draws_nothing(tmp_path, damage):
    folder = write_run(tmp_path / "spec")
    damage(folder)
    output = tmp_path / "plots"
    output.mkdir()
    assert plot_datasheet.main(["plot", str(folder), "--run", "test", "--out", str(output)]) == 1
    assert list(output.iterdir()) == []


def test_waveform_with_other_columns_fails(tmp_path):
    folder = write_run(tmp_path, header=HEADER.replace("v(xdut.x)", "v(xdut.y)"))
    with pytest.raises(plot_datasheet.BadRun):
        plot_datasheet.wakeup_waveforms(folder, "typical")


ROWS = [
    {"name": "period", "min": 4.5, "max": 7.5, "unit": "us", "about": "settled period"},
    {"name": "phase_margin", "min": 55, "unit": "deg", "about": "conveyor loop"},
    {"name": "supply_mismatch", "max": 1.0, "unit": "%", "about": "supply under mismatch"},
    {"name": "model", "max": 2.0, "unit": "%", "about": "model against transistors"},
]
CORNERS = ["typical", "slow"]
STATUS = {"period": "met", "phase_margin": "met", "supply_mismatch": "missed", "model": "not measured"}


def test_table_has_a_line_for_each_row_and_condition():
    values = [("period", "typical", 6.13), ("period", "slow", 6.88),
              ("phase_margin", "typical csense=2p", 65.16), ("phase_margin", "slow csense=2p", 63.44),
              ("phase_margin", "typical csense=20p", 62.09)]
    lines = results_table.table_lines(CORNERS, ROWS, values, STATUS)
    assert lines[0] == "| Row | Condition | Limit | typical | slow | Status |"
    assert lines[2] == "| period |  | 4.5 to 7.5 us | 6.13 | 6.88 | met |"
    assert lines[3] == "| phase_margin | csense=2p | at least 55 deg | 65.2 | 63.4 | met |"
    assert lines[4] == "| phase_margin | csense=20p | at least 55 deg | 62.1 |  | met |"
    assert lines[6] == "| model |  | at most 2 % |  |  | not measured |"


@pytest.mark.parametrize("samples", [(0.13, 1.26, 0.5), (1.26, 0.5, 0.13)])
def test_samples_give_their_range_in_either_order(samples):
    values = [("supply_mismatch", f"typical sample {n}", value) for n, value in enumerate(samples, 1)]
    lines = results_table.table_lines(CORNERS, ROWS, values, STATUS)
    assert lines[4] == "| supply_mismatch | every sample | at most 1 % | 0.130 to 1.26 (3) |  | missed |"


@pytest.mark.parametrize("values", [
    [("unknown_row", "typical", 1.0)],
    [("period", "nowhere", 6.0)],
])
def test_value_outside_the_configuration_fails(values):
    with pytest.raises(results_table.BadRun):
        results_table.table_lines(CORNERS, ROWS, values, STATUS)


def status_table(path, lines):
    header = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    path.write_text("\n".join(header + [f"| {about} | {limit} | w | u | x | a | b | {status} |"
                                         for about, limit, status in lines]) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_rows_with_one_text_are_told_apart_by_their_limit(tmp_path, order):
    rows = [{"name": "inl", "max": 1.0, "about": "period INL"},
            {"name": "inl_fine", "max": 0.3, "about": "period INL", "stretch": True}]
    lines = [("period INL", "at most 1", "met on the schematic"),
             ("period INL", "at most 0.3", "missed on the schematic (stretch)")][::order]
    found = results_table.statuses(status_table(tmp_path / "table.md", lines), rows)
    assert found == {"inl": "met", "inl_fine": "missed (stretch)"}


@pytest.mark.parametrize("lines", [
    [("settled period", "at most 7.5", "met")],
    [("unknown row", "at least 4.5, at most 7.5", "met")],
    [("settled period", "at least 4.5, at most 7.5", "met")] * 2,
])
def test_status_line_that_matches_no_single_row_fails(tmp_path, lines):
    with pytest.raises(results_table.BadRun):
        results_table.statuses(status_table(tmp_path / "table.md", lines), ROWS)


def test_value_of_a_row_that_no_run_judged_fails():
    status = {"period": "met"}
    with pytest.raises(results_table.BadRun):
        results_table.table_lines(CORNERS, ROWS, [("power", "typical", 9.4)], status)
    lines = results_table.table_lines(CORNERS, ROWS, [("period", "typical", 6.14)], status)
    assert lines == ["| Row | Limit | typical | slow | Status |", "|---|---|---|---|---|",
                     "| period | 4.5 to 7.5 us | 6.14 |  | met |"]


@pytest.mark.parametrize("text", [
    "row,where,value\nperiod,typical,six\n",
    "row,where,value\nperiod,typical,nan\n",
    "row,value\nperiod,6.1\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(results_table.BadRun):
        results_table.judged_values(path)


def test_table_replaces_only_what_lies_between_its_markers():
    document = "head\n<!-- results table begins -->\nold\n<!-- results table ends -->\ntail\n"
    new = results_table.splice(document, ["| a |"], "run X")
    assert new.startswith("head\n") and new.endswith("tail\n")
    assert "old" not in new and "| a |" in new and "run X" in new
    with pytest.raises(results_table.BadRun):
        results_table.splice("no markers\n", ["| a |"], "run X")
