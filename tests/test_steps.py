import pytest

from breadthband import steps


@pytest.mark.parametrize("name, first, second, met", [
    ("gain_db", 17.125, 17.091, True),
    ("gain_db", 17.226, 17.125, False),
    ("p1db_in_dbm", -17.645, -17.582, True),
    ("startup_ns", 384.53, 386.6, False),
    ("sleep_current_ua", 0.0044, 0.0018, True),
    ("power_mw", 14.58, 14.56, True),
    ("rfout_before_sleep_mv", 71.722, 71.0, False),
])
def test_each_figure_is_judged_by_its_unit(name, first, second, met):
    assert (steps.distance(name, first, second) <= steps.bound(name)[1]) is met


def test_a_figure_without_a_unit_has_no_bound():
    with pytest.raises(ValueError):
        steps.bound("trim_slope")


def test_compare_names_the_half_step_and_the_old_bench():
    results = {("function", 1.0): {"gain_db": 17.125, "startup_ns": 384.5, "trim_code": 6},
               ("function", 0.5): {"gain_db": 17.02, "startup_ns": 384.5, "trim_code": 6},
               ("function", 2.0): {"gain_db": 17.226, "startup_ns": 390.0, "trim_code": 6}}
    rows = {row[1]: row[-1] for row in steps.compare(results, [("function", "5 ps", 2.0, True)])}
    assert rows == {"gain_db": ["half step"], "startup_ns": ["old bench"]}
