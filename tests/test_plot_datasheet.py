# -----------------------------------------------------------------------------
# test_plot_datasheet.py    Response axis of the datasheet curves
# -----------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "scripts" / "plot_datasheet.py")
plot_datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_datasheet)


def test_floor_reaches_the_notch():
    shallow = np.array([34.0, 20.0, -12.5, 30.0])
    deep = np.array([34.0, -73.2, 33.0])
    assert plot_datasheet.axis_floor_db([shallow, deep]) == -80
    assert plot_datasheet.axis_floor_db([deep, shallow]) == -80
    assert plot_datasheet.axis_floor_db([shallow]) == -20


def test_floor_on_a_grid_line_stays():
    assert plot_datasheet.axis_floor_db([np.array([10.0, -40.0])]) == -40


@pytest.mark.parametrize("curves", [[], [np.array([])], [np.array([30.0, -np.inf])], [np.array([np.nan])]])
def test_floor_of_a_bad_curve_fails(curves):
    with pytest.raises(plot_datasheet.measure.MeasureError):
        plot_datasheet.axis_floor_db(curves)
