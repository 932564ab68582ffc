import pytest

from goplex import results_table


def test_worst_against_max_in_both_orders():
    spec = {"name": "enc", "max": 1500}
    assert results_table.worst(spec, [1178.0, 1786.0]) == 1786.0
    assert results_table.worst(spec, [1786.0, 1178.0]) == 1786.0


def test_worst_against_min_in_both_orders():
    spec = {"name": "stability", "min": 45}
    assert results_table.worst(spec, [49.0, 128.8]) == 49.0
    assert results_table.worst(spec, [128.8, 49.0]) == 49.0


def test_worst_of_a_band_is_farthest_from_its_middle():
    spec = {"name": "peaking", "min": 42.5, "max": 57.5}
    assert results_table.worst(spec, [48.0, 56.0]) == 56.0
    assert results_table.worst(spec, [56.0, 48.0]) == 56.0
    assert results_table.worst(spec, [43.0, 52.0]) == 43.0


def test_status_names_the_missed_corners():
    spec = {"name": "function", "min": 4, "max": 4}
    worsts = {"tt": 4, "ss_hot": 3, "ff_cold": 4, "ss_cold": 2}
    assert results_table.status(spec, worsts) == "missed at ss_hot, ss_cold"
    assert results_table.status(spec, {"tt": 4, "ss_hot": 4, "ff_cold": 4, "ss_cold": 4}) == "met"


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nenc,tt,lots,e,schematic\n")
    with pytest.raises(results_table.TableError, match="not a number"):
        results_table.load_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.load_values(tmp_path / "none.csv")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nenc,1\n")
    with pytest.raises(results_table.TableError, match="no column where"):
        results_table.load_values(path)
