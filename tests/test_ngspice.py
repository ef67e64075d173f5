"""ngspice runner tests"""

import pytest

from piecewise_band_sizer import ngspice

WARNING = "Warning: singular matrix:  check node n.xdut.xrc2_6.nr1#i2"


def test_singular_matrix_with_completed_gmin_stepping_is_recovered():
    log = f"Note: Dynamic gmin stepping completed\n{WARNING}\n\nNote: Starting dynamic gmin stepping\n" \
          "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 3614\n"
    assert ngspice.singular_without_recovery(log) is None


def test_singular_matrix_without_a_retry_fails():
    log = f"{WARNING}\nNo. of Data Rows : 3614\n"
    assert ngspice.singular_without_recovery(log) == WARNING


def test_singular_matrix_with_a_retry_that_does_not_complete_fails():
    log = f"{WARNING}\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
          "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
    assert ngspice.singular_without_recovery(log) == WARNING


def test_singular_matrix_completed_only_long_after_fails():
    filler = "\n".join(f"line {index}" for index in range(ngspice.RECOVERY_LINES))
    log = f"{WARNING}\n{filler}\nNote: Starting source stepping\nNote: Source stepping completed\n"
    assert ngspice.singular_without_recovery(log) == WARNING


def test_second_warning_without_recovery_fails():
    log = f"{WARNING}\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" \
          f"Warning: singular matrix:  check node other\nNo. of Data Rows : 10\n"
    assert ngspice.singular_without_recovery(log) == "Warning: singular matrix:  check node other"


def test_log_without_warning_passes():
    assert ngspice.singular_without_recovery("No. of Data Rows : 10\n") is None


@pytest.mark.parametrize("text, name", [("x = 1.5\n", "x"), ("x = 1.5\ny = 2\n", "y")])
def test_figures_are_read(text, name):
    assert name in ngspice.parse_figures(text, [name])
