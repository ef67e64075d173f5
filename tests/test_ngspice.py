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


def test_singular_matrix_inside_a_completed_gmin_stepping_is_recovered():
    # Sparse at 125 C: the warning comes at one step of a stepping that then completes
    log = f"Note: Starting dynamic gmin stepping\n{WARNING}\n\n\nThe temperature limiting function received NaN.\n" \
          "Please check your power dissipation\nThis message will be shown only once.\n" \
          "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 1\n"
    assert ngspice.singular_without_recovery(log) is None


def test_singular_matrix_retried_after_the_thermal_notice_is_recovered():
    log = f"{WARNING}\n\nNote: Starting dynamic gmin stepping\n\n\nThe temperature limiting function received NaN.\n" \
          "Please check your power dissipation and improve your heat sink Rth!\n" \
          "    This message will be shown only once.\n\nNote: Dynamic gmin stepping completed\n"
    assert ngspice.singular_without_recovery(log) is None
    assert ngspice.singular_without_recovery(log.replace("completed", "failed")) == WARNING


def test_singular_matrix_inside_a_failed_gmin_stepping_fails():
    log = f"Note: Starting dynamic gmin stepping\n{WARNING}\nline a\nline b\nline c\nline d\n" \
          "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n" \
          "Note: True gmin stepping completed\n"
    assert ngspice.singular_without_recovery(log) == WARNING


def test_singular_matrix_after_a_completed_stepping_fails():
    log = f"Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n{WARNING}\n" \
          "No. of Data Rows : 1\n"
    assert ngspice.singular_without_recovery(log) == WARNING


def test_singular_matrix_between_unlike_steppings_fails():
    log = f"Note: Starting source stepping\n{WARNING}\nline a\nline b\nline c\nline d\n" \
          "Note: Dynamic gmin stepping completed\n"
    assert ngspice.singular_without_recovery(log) == WARNING


def test_log_without_warning_passes():
    assert ngspice.singular_without_recovery("No. of Data Rows : 10\n") is None


@pytest.mark.parametrize("text, name", [("x = 1.5\n", "x"), ("x = 1.5\ny = 2\n", "y")])
def test_figures_are_read(text, name):
    assert name in ngspice.parse_figures(text, [name])


def test_linear_solvers_are_read_from_each_analysis():
    log = "Using KLU as Direct Linear Solver\nNo. of Data Rows : 3\nUsing SPARSE 1.3 as Direct Linear Solver\n"
    assert ngspice.linear_solvers(log) == ["KLU", "SPARSE 1.3"]


def test_log_on_klu_alone_passes():
    assert ngspice.solver_fault("Using KLU as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n") is None


def test_log_with_one_analysis_on_sparse_fails():
    log = "Using KLU as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n"
    assert "SPARSE 1.3" in ngspice.solver_fault(log)


def test_log_naming_no_solver_fails():
    assert "no linear solver" in ngspice.solver_fault("No. of Data Rows : 1\n")


def test_runner_selects_klu(tmp_path):
    deck = "klu\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\nlet va = v(a)\nprint va\n.endc\n.end\n"
    result = ngspice.run(deck, tmp_path, ["va"])
    circuit = (tmp_path / "deck.sp").read_text().split(".control")[0]
    assert "klu" in circuit.split(".options", 1)[1].split()
    assert ngspice.linear_solvers(result.log) == ["KLU"]


def test_log_on_sparse_where_sparse_is_expected_passes():
    log = "Using SPARSE 1.3 as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n"
    assert ngspice.solver_fault(log, ngspice.SPARSE) is None
    assert "KLU" in ngspice.solver_fault("Using KLU as Direct Linear Solver\n" + log, ngspice.SPARSE)


def test_runner_leaves_the_solver_to_a_bench_that_expects_sparse(tmp_path):
    deck = "sparse\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\nlet va = v(a)\nprint va\n.endc\n.end\n"
    result = ngspice.run(deck, tmp_path / "sparse", ["va"], solver=ngspice.SPARSE)
    circuit = (tmp_path / "sparse" / "deck.sp").read_text().split(".control")[0]
    assert "klu" not in circuit.split(".options", 1)[1].split()
    assert ngspice.linear_solvers(result.log) == ["SPARSE 1.3"]

    # a bench that selects KLU where Sparse is expected is refused
    chosen = deck.replace(".control\n", ".control\noption klu\n")
    with pytest.raises(ngspice.NgspiceError, match="KLU where SPARSE 1.3 was selected"):
        ngspice.run(chosen, tmp_path / "klu", ["va"], solver=ngspice.SPARSE)
