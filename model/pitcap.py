"""pitcap period model"""

import math
from dataclasses import dataclass, replace


class BadFigure(ValueError):
    """A block figure that is missing, not a number or out of its range."""


@dataclass(frozen=True)
class Blocks:
    """Block figures at one corner, in SI units."""

    vdd: float
    y: float
    vl: float
    vh: float
    x_offset: float
    rx: float
    zp_vl: float
    zp_vh: float
    zn_vl: float
    zn_vh: float
    ix: float
    offset_lo: float
    offset_hi: float
    td_lo: float
    td_hi: float
    cp: float
    switched_up: float = 1.0
    switched_down: float = 1.0

    def __post_init__(self):
        for name, value in vars(self).items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BadFigure(f"{name} = {value!r} is not a finite number")
        positive = ("vdd", "y", "vl", "vh", "rx", "zp_vl", "zp_vh", "zn_vl", "zn_vh", "ix")
        for name in positive:
            if getattr(self, name) <= 0:
                raise BadFigure(f"{name} = {getattr(self, name)} must be positive")
        for name in ("switched_up", "switched_down"):
            if not 0.5 < getattr(self, name) < 2:
                raise BadFigure(f"{name} = {getattr(self, name)} is not a plausible current ratio")
        for name in ("td_lo", "td_hi", "cp"):
            if getattr(self, name) < 0:
                raise BadFigure(f"{name} = {getattr(self, name)} must not be negative")
        if not self.y < self.vl < self.vh < self.vdd:
            raise BadFigure(f"taps out of order: Y {self.y}, VL {self.vl}, VH {self.vh}, VDD {self.vdd}")


@dataclass(frozen=True)
class Sensor:
    """The sensor as the bench drives it."""

    c: float
    r_series: float = 1e3
    r_leak: float = 1e9


def ideal(vdd, rx):
    """Block figures of a conveyor, taps and comparators with no error at all."""
    return Blocks(vdd=vdd, y=0.15 * vdd, vl=0.5 * vdd, vh=0.75 * vdd, x_offset=0.0, rx=rx,
                  zp_vl=0.15 * vdd / rx, zp_vh=0.15 * vdd / rx, zn_vl=0.15 * vdd / rx, zn_vh=0.15 * vdd / rx,
                  ix=0.15 * vdd / rx, offset_lo=0.0, offset_hi=0.0, td_lo=0.0, td_hi=0.0, cp=0.0)


def delays_from_trip(td_lo_tap, td_hi_tap, offset_lo, offset_hi, slope_lo, slope_hi):
    """Decision delays from each trip point, out of delays timed from the tap on ramps of the given slopes."""
    if slope_lo <= 0 or slope_hi <= 0:
        raise BadFigure(f"ramp slopes {slope_lo} and {slope_hi} V/s must be positive")

    # a falling ramp reaches VL + offset before VL, a rising one reaches VH + offset after VH
    return td_lo_tap + offset_lo / slope_lo, td_hi_tap - offset_hi / slope_hi


def line(v, v1, i1, v2, i2):
    """Current at v on the straight line through (v1, i1) and (v2, i2)."""
    return i1 + (i2 - i1) * (v - v1) / (v2 - v1)


def ramp_time(c, v_from, v_to, i_from, i_to):
    """Time for a current that is linear in voltage to move c from v_from to v_to."""
    if i_from <= 0 or i_to <= 0:
        raise BadFigure(f"the ramp current must stay positive, not {i_from} and {i_to}")
    if math.isclose(i_from, i_to, rel_tol=1e-12):
        return c * (v_to - v_from) / i_from
    return c * (v_to - v_from) * math.log(i_to / i_from) / (i_to - i_from)


def period(blocks, sensor):
    """Settled period in seconds, and the figures it was built from."""
    b = blocks
    mid = 0.625 * b.vdd

    # conveyor output currents from Y, the X offset, RX and the Z ratios
    ix = (b.y + b.x_offset) / b.rx
    ratio_zp = line(mid, b.vl, b.zp_vl, b.vh, b.zp_vh) / b.ix
    ratio_zn = line(mid, b.vl, b.zn_vl, b.vh, b.zn_vh) / b.ix

    # finite output resistance over the window, the conveyor's response to the switching, and leakage
    def charging(v):
        dc = ix * ratio_zp + line(v, b.vl, b.zp_vl, b.vh, b.zp_vh) - line(mid, b.vl, b.zp_vl, b.vh, b.zp_vh)
        return b.switched_up * dc - v / sensor.r_leak

    def discharging(v):
        dc = ix * ratio_zn + line(v, b.vl, b.zn_vl, b.vh, b.zn_vh) - line(mid, b.vl, b.zn_vl, b.vh, b.zn_vh)
        return b.switched_down * dc + v / sensor.r_leak

    # window at the trip points, narrowed on the capacitor by the series drop
    low = b.vl + b.offset_lo
    high = b.vh + b.offset_hi
    c = sensor.c + b.cp
    drop = (charging(high) + discharging(low)) * sensor.r_series
    bottom = low + drop / 2
    top = high - drop / 2
    if top <= bottom:
        raise BadFigure(f"the window closes: {low} to {high} V with {drop} V of series drop")

    # two ramps, and each decision delay counted on both ramps it stretches
    up = ramp_time(c, bottom, top, charging(bottom), charging(top))
    down = ramp_time(c, bottom, top, discharging(bottom), discharging(top))
    decide_high = b.td_hi * (1 + charging(top) / discharging(top))
    decide_low = b.td_lo * (1 + discharging(bottom) / charging(bottom))
    total = up + down + decide_high + decide_low
    figures = {"ratio_zp": ratio_zp, "ratio_zn": ratio_zn, "window_v": top - bottom,
               "charging_a": charging(mid), "discharging_a": discharging(mid), "c_f": c,
               "swing_bottom_v": bottom - b.td_lo * discharging(bottom) / c,
               "swing_top_v": top + b.td_hi * charging(top) / c}
    return total, figures


def switched_ratio(blocks, charge, ramp, bottom, top, side):
    """Average current of a switched ramp over the DC current along the same swing."""
    if ramp <= 0 or not bottom < top:
        raise BadFigure(f"a switched ramp of {ramp} s from {bottom} to {top} V is not a ramp")
    if side not in ("up", "down"):
        raise BadFigure(f"a switched ramp goes up or down, not {side!r}")
    at_vl, at_vh = (blocks.zp_vl, blocks.zp_vh) if side == "up" else (blocks.zn_vl, blocks.zn_vh)
    dc = (line(bottom, blocks.vl, at_vl, blocks.vh, at_vh) + line(top, blocks.vl, at_vl, blocks.vh, at_vh)) / 2
    return abs(charge) / ramp / dc


def error_terms(blocks, sensor):
    """The ideal (10/3) RX C, and each error of the untrimmed period alone in % of it."""
    base = ideal(blocks.vdd, blocks.rx)
    bare = Sensor(c=sensor.c, r_series=0.0, r_leak=math.inf)
    reference, _ = period(base, bare)
    mid = 0.625 * blocks.vdd
    mid_p = line(mid, blocks.vl, blocks.zp_vl, blocks.vh, blocks.zp_vh)
    mid_n = line(mid, blocks.vl, blocks.zn_vl, blocks.vh, blocks.zn_vh)

    # one error at a time on the ideal blocks
    changes = {
        "taps": (replace(base, y=blocks.y, vl=blocks.vl, vh=blocks.vh), bare),
        "conveyor_offset": (replace(base, x_offset=blocks.x_offset), bare),
        "z_ratios": (replace(base, zp_vl=base.ix * mid_p / blocks.ix, zp_vh=base.ix * mid_p / blocks.ix,
                             zn_vl=base.ix * mid_n / blocks.ix, zn_vh=base.ix * mid_n / blocks.ix), bare),
        "output_resistance": (replace(base, zp_vl=base.ix * blocks.zp_vl / mid_p, zp_vh=base.ix * blocks.zp_vh / mid_p,
                                      zn_vl=base.ix * blocks.zn_vl / mid_n, zn_vh=base.ix * blocks.zn_vh / mid_n), bare),
        "comparator_offsets": (replace(base, offset_lo=blocks.offset_lo, offset_hi=blocks.offset_hi), bare),
        "delays": (replace(base, td_lo=blocks.td_lo, td_hi=blocks.td_hi), bare),
        "fixed_capacitance": (replace(base, cp=blocks.cp), bare),
        "switching": (replace(base, switched_up=blocks.switched_up, switched_down=blocks.switched_down), bare),
        "series_resistance": (base, Sensor(sensor.c, sensor.r_series, math.inf)),
        "leakage": (base, Sensor(sensor.c, 0.0, sensor.r_leak)),
    }
    terms = {term: 100 * (period(b, s)[0] - reference) / reference for term, (b, s) in changes.items()}
    return reference, terms
