import pytest

from breadthband import datasheet

SPEC_MIN = {"name": "s21", "figure": "sparam.s21_min_db", "min": 8, "unit": "dB"}
SPEC_MAX = {"name": "s11", "figure": "sparam.s11_max_db", "max": -8, "unit": "dB"}
SPEC_BOTH = {"name": "model_agreement", "figure": "model.s21_delta_db", "min": -1, "max": 1}


def entries(*pairs):
    return [{"row": "x", "where": where, "value": str(value), "unit": "dB", "netlist": "configured"}
            for where, value in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_limit_is_the_lowest(order):
    rows = entries(("tt", 10.5), ("ss_hot", 9.19), ("ff_cold", 12.6))[::order]
    assert datasheet.worst(SPEC_MIN, rows)["where"] == "ss_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_limit_is_the_highest(order):
    rows = entries(("tt", -11.9), ("ss_hot", -11.1), ("ff_cold", -12.5))[::order]
    assert datasheet.worst(SPEC_MAX, rows)["where"] == "ss_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_two_sided_limit_is_nearest_either_end(order):
    rows = entries(("tt", -0.06), ("ss_hot", 0.7), ("ss_cold", -0.8))[::order]
    assert datasheet.worst(SPEC_BOTH, rows)["where"] == "ss_cold"


def test_values_file_must_exist(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_values_file_must_have_its_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ns21,10.5\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_limits_follow_the_include(tmp_path, monkeypatch):
    (tmp_path / "locked.toml").write_text('[[spec]]\nname = "s21"\nfigure = "sparam.s21_min_db"\nmin = 8\n')
    (tmp_path / "own.toml").write_text(
        'include = "locked.toml"\n[[spec]]\nname = "own"\nfigure = "sparam.x"\nmax = 1\n')
    monkeypatch.chdir(tmp_path)
    assert sorted(datasheet.limits("own.toml")) == ["own", "s21"]


def test_margin_is_negative_past_the_limit():
    assert datasheet.margin(SPEC_MAX, entries(("x", -7.5))[0]) == pytest.approx(-0.5)
    assert datasheet.margin(SPEC_MIN, entries(("x", 8.25))[0]) == pytest.approx(0.25)


def test_figures_of_a_run_folder(tmp_path):
    (tmp_path / "run.log").write_text("Note: no ground\ntrim_code = 7\nibias_pin_v = 0.869723\n")
    (tmp_path / "post.log").write_text("s21_min_db = 11.3\n")
    figures = datasheet.figures_of(tmp_path)
    assert figures == {"trim_code": 7, "ibias_pin_v": 0.869723, "s21_min_db": 11.3}
    assert datasheet.figure(figures, "ibias_pin_v", tmp_path) == pytest.approx(0.869723)


@pytest.mark.parametrize("text", ["trim_code = 7\n", "ibias_pin_v = nan\n"])
def test_a_missing_figure_is_an_error(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="ibias_pin_v"):
        datasheet.figure(datasheet.figures_of(tmp_path), "ibias_pin_v", tmp_path)


def test_a_garbled_figure_is_an_error(tmp_path):
    (tmp_path / "post.log").write_text("startup_ns = 3x7\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.figures_of(tmp_path)
