"""Period model tests"""

import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import pitcap  # noqa: E402

RX = 166e3
C = 10e-12
BARE = pitcap.Sensor(c=C, r_series=0.0, r_leak=math.inf)


def model(blocks, sensor=BARE):
    return pitcap.period(blocks, sensor)[0]


# known answers

def test_ideal_blocks_give_ten_thirds_rx_c():
    for vdd in (1.1, 1.2, 1.3):
        assert model(pitcap.ideal(vdd, RX)) == pytest.approx(10 / 3 * RX * C, rel=1e-12)


def test_each_delay_counts_twice():
    base = pitcap.ideal(1.2, RX)
    delayed = replace(base, td_lo=100e-9, td_hi=50e-9)
    assert model(delayed) - model(base) == pytest.approx(300e-9, rel=1e-9)


def test_fixed_capacitance_adds_in_proportion():
    base = pitcap.ideal(1.2, RX)
    assert model(replace(base, cp=1e-12)) / model(base) == pytest.approx(1.1, rel=1e-12)


def test_ramp_time_matches_numeric_integral():
    steps = 20000
    v = [0.6 + 0.3 * k / steps for k in range(steps + 1)]
    current = [1.1e-6 - 0.05e-6 * (x - 0.6) / 0.3 for x in v]
    numeric = sum(C * (v2 - v1) * (1 / i1 + 1 / i2) / 2 for v1, v2, i1, i2 in zip(v, v[1:], current, current[1:]))
    assert pitcap.ramp_time(C, 0.6, 0.9, 1.1e-6, 1.05e-6) == pytest.approx(numeric, rel=1e-8)
    assert pitcap.ramp_time(C, 0.6, 0.9, 1e-6, 1e-6) == pytest.approx(3e-6, rel=1e-12)


def test_switched_ratio_of_a_plain_ramp_is_one():
    base = pitcap.ideal(1.2, RX)
    charge = base.zp_vl * 3e-6
    assert pitcap.switched_ratio(base, charge, 3e-6, 0.6, 0.9, "up") == pytest.approx(1, rel=1e-12)
    assert pitcap.switched_ratio(base, -charge / 2, 3e-6, 0.6, 0.9, "down") == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(pitcap.BadFigure):
        pitcap.switched_ratio(base, charge, 3e-6, 0.6, 0.9, "sideways")


# signs

def test_conveyor_offset_moves_the_period_the_right_way():
    base = pitcap.ideal(1.2, RX)
    higher = model(replace(base, x_offset=+1e-3))
    lower = model(replace(base, x_offset=-1e-3))
    assert higher < model(base) < lower
    assert model(base) / higher - 1 == pytest.approx(1e-3 / 0.18, rel=1e-6)


def test_window_offsets_move_the_period_the_right_way():
    base = pitcap.ideal(1.2, RX)
    assert model(replace(base, offset_hi=+2e-3)) > model(base) > model(replace(base, offset_hi=-2e-3))
    assert model(replace(base, offset_lo=+2e-3)) < model(base) < model(replace(base, offset_lo=-2e-3))
    assert model(replace(base, offset_hi=+2e-3)) / model(base) - 1 == pytest.approx(2e-3 / 0.3, rel=1e-9)


def test_series_resistance_shortens_and_output_resistance_lengthens():
    base = pitcap.ideal(1.2, RX)
    assert model(base, pitcap.Sensor(C, 10e3, math.inf)) < model(base)
    sagging = replace(base, zp_vl=base.zp_vl * 1.01, zp_vh=base.zp_vh * 0.99)
    assert model(sagging) > model(base)


def test_switched_currents_scale_their_own_ramp():
    base = pitcap.ideal(1.2, RX)
    slower_up = model(replace(base, switched_up=0.9))
    slower_down = model(replace(base, switched_down=0.9))
    assert slower_up == pytest.approx(slower_down, rel=1e-12)
    assert slower_up - model(base) == pytest.approx(model(base) / 2 * (1 / 0.9 - 1), rel=1e-9)


def test_error_terms_start_from_the_ideal_period():
    base = replace(pitcap.ideal(1.2, RX), td_lo=80e-9, cp=0.2e-12)
    ideal, terms = pitcap.error_terms(base, pitcap.Sensor(C))
    assert ideal == pytest.approx(10 / 3 * RX * C, rel=1e-12)
    assert terms["delays"] > 0 and terms["fixed_capacitance"] == pytest.approx(2.0, rel=1e-9)
    assert terms["taps"] == 0 and terms["series_resistance"] < 0


# bad figures

@pytest.mark.parametrize("change", [{"rx": -1.0}, {"cp": -1e-13}, {"td_lo": math.nan}, {"vh": 0.5},
                                    {"switched_up": 3.0}, {"zp_vl": 0.0}])
def test_block_figures_out_of_range_fail(change):
    with pytest.raises(pitcap.BadFigure):
        replace(pitcap.ideal(1.2, RX), **change)


def test_closed_window_fails():
    with pytest.raises(pitcap.BadFigure):
        model(pitcap.ideal(1.2, RX), pitcap.Sensor(C, r_series=1e6))


def test_figures_read_once_and_fail_on_missing_doubled_or_garbled():
    log = "model_y_v = 1.8e-01\nmodel_td_lo_ns =  1.003390e+02 from= 1e-6\n"
    assert bench.figures(log, ["model_y_v", "model_td_lo_ns"]) == {"model_y_v": 0.18, "model_td_lo_ns": 100.339}
    with pytest.raises(pitcap.BadFigure, match="0 times"):
        bench.figures(log, ["model_vl_v"])
    with pytest.raises(pitcap.BadFigure, match="2 times"):
        bench.figures(log + "model_y_v = 0.2\n", ["model_y_v"])
    with pytest.raises(pitcap.BadFigure, match="not a number"):
        bench.figures("model_y_v = fail\n", ["model_y_v"])
    with pytest.raises(pitcap.BadFigure, match="not finite"):
        bench.figures("model_y_v = nan\n", ["model_y_v"])


def test_deck_drops_cells_and_sets_parameters():
    text = bench.deck("model_comparator.sp", "HEADER", "NETLIST", {"slopelo": 1.5e5, "slopehi": 2e5})
    assert ".include HEADER" in text and ".include NETLIST" in text
    assert "../cells/" not in text
    assert ".param slopelo=150000 slopehi=200000" in text
    with pytest.raises(pitcap.BadFigure):
        bench.deck("model_comparator.sp", "HEADER", "NETLIST", {"nosuch": 1})


def test_deck_inlines_the_top_level_and_the_fixture():
    text = bench.deck("osc.sp", "HEADER", "NETLIST")
    assert ".subckt pitcap" in text and "xdut vdd 0 ib pd sense out pitcap" in text
    assert ".option reltol=1e-4" in text


def test_deck_keeps_the_well_junctions_that_no_listed_cell_carries():
    for name in ("osc.sp", "model_conveyor.sp", "model_switching.sp"):
        text = bench.deck(name, "HEADER", "NETLIST")
        assert text.count(".subckt ccii_wells") == 1 and text.count(".subckt pitcap_pw2dn_rs0") == 1
        assert ".subckt ccii " not in text and ".subckt bias " not in text


def test_delays_from_trip_points_undo_the_offsets():
    slope = 0.1e6
    assert pitcap.delays_from_trip(100e-9, 80e-9, 0.0, 0.0, slope, slope) == (100e-9, 80e-9)
    low, high = pitcap.delays_from_trip(100e-9, 80e-9, 1e-3, 1e-3, slope, 2 * slope)
    assert low == pytest.approx(110e-9, rel=1e-12) and high == pytest.approx(75e-9, rel=1e-12)
    with pytest.raises(pitcap.BadFigure):
        pitcap.delays_from_trip(100e-9, 80e-9, 0.0, 0.0, 0.0, slope)


def test_offsets_leave_the_period_alone_once_the_delays_carry_them():
    base = replace(pitcap.ideal(1.2, RX), td_lo=100e-9, td_hi=80e-9)
    slope = base.zp_vl / C
    td_lo, td_hi = pitcap.delays_from_trip(100e-9, 80e-9, 2e-3, -3e-3, slope, slope)
    shifted = replace(base, offset_lo=2e-3, offset_hi=-3e-3, td_lo=td_lo, td_hi=td_hi)
    assert model(shifted) == pytest.approx(model(base), rel=1e-9)
