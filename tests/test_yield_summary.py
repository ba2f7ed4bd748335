import math
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import yield_summary as ys  # noqa: E402


def write_die(folder, name, text):
    die = folder / name
    die.mkdir(parents=True)
    (die / "post.log").write_text(text)


# known answer

def test_summary_of_known_dies():
    result = ys.summary({"a": 0.2, "b": 0.4, "c": 0.6})
    assert result["mean"] == pytest.approx(0.4)
    assert result["sigma"] == pytest.approx(0.2)
    assert result["mean_3sigma"] == pytest.approx(1.0)
    assert result["over"] == 0


def test_worst_die_in_both_orders():
    assert ys.summary({"a": 1.3, "b": 0.2})["worst_die"] == "a"
    assert ys.summary({"a": 0.2, "b": 1.3})["worst_die"] == "b"
    assert ys.summary({"a": 0.2, "b": 1.3})["over"] == 1


def test_dies_are_read_per_corner(tmp_path):
    write_die(tmp_path, "typical_sample_1", "period_shift_pct = 0.5\n")
    write_die(tmp_path, "typical_sample_2", "period_shift_pct = 0.7\n")
    write_die(tmp_path, "slow_sample_1", "period_shift_pct = 0.9\n")
    write_die(tmp_path, "typical", "period_shift_pct = 9\n")
    found = ys.dies(tmp_path)
    assert found == {"typical": {"typical_sample_1": 0.5, "typical_sample_2": 0.7}, "slow": {"slow_sample_1": 0.9}}


# missing or garbled input

def test_missing_log_fails(tmp_path):
    (tmp_path / "typical_sample_1").mkdir()
    with pytest.raises(ys.BadRun):
        ys.dies(tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(ys.BadRun):
        ys.dies(tmp_path)


@pytest.mark.parametrize("text", ["period_shift_pct = failed\n", "", "period_shift_pct = 1\nperiod_shift_pct = 2\n",
                                  "period_shift_pct = nan\n", "period_shift_pct = -0.1\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(ys.BadRun):
        ys.shift_of(text, "die")


def test_one_die_is_not_a_spread():
    with pytest.raises(ys.BadRun):
        ys.summary({"a": 0.3})


def test_main_fails_on_a_bad_folder(tmp_path):
    assert ys.main(["yield_summary.py", str(tmp_path)]) == 1
